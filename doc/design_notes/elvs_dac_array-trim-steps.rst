.. ------------------------------------------------------------------------
.. elvs_dac_array-trim-steps.rst   uneven trim steps of the first drawing
.. ------------------------------------------------------------------------

Uneven trim steps in the first drawing
======================================

1 Symptom
---------

In the first drawn array the eight trim codes moved the boundary step by 0.29 to 0.64 LSB from
one code to the next, where a binary trim gives equal steps. One t0 unit moved it by 0.63 LSB,
while a t1 unit moved it by 0.54 LSB and a t2 unit by 0.50 LSB (`signoff sim
signoff/elvs_dac_array.toml array --corner tt`, extracted array, 10 samples).

2 Cause
-------

The trim units had their top plates on t0 .. t2, and each TopMetal1 strap ran from the bottom
edge over the Metal3 buses of p0 .. p3 and over the bottom plate of l. An on trim net is part
of x, and a coupling from x to an LSB bus weighs 16 times more than the same coupling on l. The
strap between the edge and the units was about as long for one unit as for four, so the single
t0 unit carried the largest share of it.

3 Fix
-----

The trim units now have their top plates on l and their bottom plates on t0 .. t2, over a
Metal4 plate on vss that also shields the bridge. The straps of l enter each trim column from a
bar above the units, so a strap crosses a trim bottom plate only at its own units, and the
tracks of that column pass under the shield on Metal2. One code now moves the step by 0.43 to
0.54 LSB at tt (`signoff sim signoff/elvs_dac_array.toml array --corner tt --samples 0`,
extracted array).
