.. ------------------------------------------------------------------------
.. elvs_model-ramp-slope-first-step.rst   coarse trip slope at a frame's first rise
.. ------------------------------------------------------------------------

Coarse trip slope at the first rise of a frame
==============================================

1 Symptom
---------

A reading of the coarse comparator's model found that the first rise of the ramp in every
frame set the slope to about a sixth of the real one, so the trip level at the first sampled
edge (ramp at 0.25 V) sat about 2 mV low, by the delay of about 15 ns times the missing slope.

2 Cause
-------

The model reads the slope from the ramp's own steps. The driver moves the ramp once a clock,
and its first rise of a frame follows the ramp's return in the idle cycles of the frame before,
so the interval of that rise spans about six clocks instead of one.

3 Fix
-----

The slope is taken only from two rising steps in a row, and the first rise of a frame keeps
the slope of the frame before. The model's codes on the 12 static inputs and on 41 inputs from
0.240 to 0.260 V at tt (block parameters of the column bench at tt on commit 6b20ca3, noise off,
trim code 3) are the same with and without the fix, because the window's redundancy takes up
a trip error of 2 mV. The offset frame forces its coarse bin, so the first frame after reset,
where no slope has been read yet, decides nothing on the ramp.
