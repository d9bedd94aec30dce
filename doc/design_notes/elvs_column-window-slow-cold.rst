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
window, which signoff voided because of the error in the log. Three attempts (largest step
50 ns, 25 ns, and 100 Newton iterations a step) all stopped.

2 Cause
-------

7.44 us is the evaluating edge of cycle 23.5, so the stop fell where the StrongARM begins to
integrate. The testbench runs with a largest step of 50 ns, and the column testbench at
slow_cold showed that a step of several nanoseconds across the StrongARM's integration lets
one step span the start of its regeneration, where Newton fails or the hold latch flips (design
note "Column time step while the StrongARM evaluates"). The old stop was most likely the same,
with vin only the node that ngspice named when Newton gave up, but it could not be rerun.

On the netlist of commit 9172bc1, with elvs_dac_switch and elvs_sample extracted as well, the
stop no longer occurs. The testbench of that commit, run by hand with signoff's slow_cold
header and netlist, went through all six frames and gave window_err_lsb = 0.0270.

3 Fix
-----

The testbench carries the column's step limit: a sine of 78 ns on an isolated capacitor, gated
by vdda - v(xsa.rst), holds the step near 1 ns from each evaluating edge to the self-timed
reset. The same run by hand then gave window_err_lsb = 0.0268, and every window's error
moved by 0.0002 LSB or less. The figures of the testbench through signoff at every corner are
in the window record, section 7. The testbench also still checks that every transient reaches
its end time, so a cut frame can no longer give a figure.
