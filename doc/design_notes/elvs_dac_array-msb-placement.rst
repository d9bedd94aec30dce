.. ------------------------------------------------------------------------
.. elvs_dac_array-msb-placement.rst   MSB weights of the first placement
.. ------------------------------------------------------------------------

elvs_dac_array: MSB weights of the first placement
==================================================

1 Symptom
---------

With the first drawn array the window testbench read an input in its own window 0.2 LSB lower
than in both neighbouring windows, at tt (0.208 LSB) and at fast_hot (0.224 LSB), against
0.006 and 0.083 LSB with the schematic array. The pattern was the same for every input 2 mV
under a coarse boundary (``signoff sim signoff/elvsarcolumn.toml window``, extracted array).

2 Cause
-------

The three trajectories differ in the two top bits. In its own window the SAR ends near code
315 (p8 high, p7 low), one window lower near 443 (both high) and one higher near 187 (p7
only), so a bit 7 that is light by 0.15 to 0.2 LSB gives exactly that dip. The extraction
showed why. Each unit's bottom plate couples to x by about 0.45 fF in the rows next to the
dummy ring (rows 1 and 6) and by about 0.27 fF in the inner rows, and the first placement
had all eight p7 units in the inner rows, all p6 and p5 units in the outer rows and half of
the p8 units in each. Per unit, p7 had 0.26 fF against an average of 0.36 fF, so bit 7 was
0.77 fF (0.19 LSB) light.

3 Fix
-----

Each bit now has about half of its units in the outer rows, as the 15 outer x sites are of
the 31: p7 holds two point-symmetric pairs in the outer rows and two inside, p6 one pair of
each, and p5 its pair inside. The per-unit coupling to x is now 0.37 (p8), 0.37 (p7), 0.34
(p6), 0.28 (p5) and 0.39 fF (p4), at most 0.17 fF (0.04 LSB) from the average. The array
still passes DRC and LVS, the best trim code is still 3, and the window testbench reads 0.015
LSB at tt on the extracted array.
