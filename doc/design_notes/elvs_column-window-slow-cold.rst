.. ------------------------------------------------------------------------
.. elvs_column-window-slow-cold.rst   window testbench stops at slow_cold
.. ------------------------------------------------------------------------

Window testbench at slow_cold
=============================

1 Symptom
---------

With elvs_dac_array extracted, the window testbench stopped with 'timestep too small' on node
vin at slow_cold, in the SAR phase of one of its six frames (7.44 us into the frame in the first
run). The testbench went on with the cut vectors and printed an error of 0.12 LSB for that
window, which signoff voided because of the error in the log.

2 Cause
-------

Not found. The same testbench ran at tt, at fast_hot and at ss_passives_bcs (ss MOS at 1.08 V
and -40 C with bcs resistors and capacitors) on the same array. The column testbench showed the
same kind of stop at slow_cold with largest steps of 50, 20 and 10 ns, during the StrongARM's
regeneration.

3 Fix
-----

The testbench now checks that every transient reaches its end time and stops with an error
otherwise, so a cut frame can no longer give a figure. Three attempts (largest step 50 ns,
25 ns, and 100 Newton iterations a step) all stopped, so the slow_cold case stays listed in
``signoff/pending`` (window_slow_cold).
