.. ------------------------------------------------------------------------
.. elvs_model-params-ac-operating-point.rst   gmin stepping in every weight analysis
.. ------------------------------------------------------------------------

Operating points of the weight analyses
=======================================

1 Symptom
---------

With the DAC weights taken from AC analyses, the block-parameter deck took 43.9 s of CPU in
mismatch sample 1 of the model bench at slow_cold and 35.2 s in sample 2, against 27 to 35 s at
tt, over the budget of 40 s a run. Every one of the 89 operating points of sample 1 started
dynamic gmin stepping, and the weight part alone took 14.2 s.

2 Cause
-------

The StrongARM on x sits in reset for the weights. Its tail node and the midpoints of its two
stacked set gates are then held by leakage alone, which is smallest at -40 C, and xr had no
path at all once its reset was released. Newton did not converge from the supplies and fell
back to gmin stepping at each analysis.

3 Fix
-----

xr gets the same 1 MOhm to vcm (1e18 Ohm in AC) as x and l, and the deck gives .nodeset guesses
for the tail (0.45 V) and the set gates' midpoints (0.2 V), and the latch outputs. In sample 1
the weight part then took 3.5 s with no gmin stepping and the same weights. The bias resistors
are opened for the injection transient, where x and xr start in reset, because 1 MOhm on x
relaxed its charge by 2 % in the 90 ns to the reading, which had made the injection read 8.0 uV
instead of 1.9 uV at tt.
