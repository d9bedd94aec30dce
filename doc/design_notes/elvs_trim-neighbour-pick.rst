.. ------------------------------------------------------------------------
.. elvs_trim-neighbour-pick.rst   trim procedure picked a neighbouring code
.. ------------------------------------------------------------------------

Trim procedure neighbour pick
=============================

1 Symptom
---------

In the trim bench at tt, sample 6 of 10 picked trim code 2 with 128 frames an input, where
code 3 gives the step nearest 1 LSB, and its boundary step error came out at 0.4927 LSB against
the 0.5 LSB limit. The code differences rose by only about 0.3 a trim step, where 0.5 had been
expected.

2 Cause
-------

Two effects add up. A trim step moves the boundary step by about 0.5 LSB, but it also scales
the LSB codes on both sides of the boundary, so the code difference over 8 LSB moves by only
about 0.27. A noise-free ramp of the model in sample 6 gives differences of 7.04 to 8.93 over
the eight trim codes. Against that, 128 frames an input left 0.1 LSB rms on each difference.
The inputs were also placed from the ideal transfer, while the model's boundary lay about
2.6 LSB higher, so the upper input sat within one LSB of the boundary.

3 Fix
-----

The procedure reads the averaged codes at the two planned inputs at the start code and moves
both inputs so that their mean code sits on the step into the boundary code. It then averages
1024 frames an input, which leaves 0.05 LSB rms on a difference. Run on the block parameters of
the ten samples at tt, it picked code 3 in every sample.
