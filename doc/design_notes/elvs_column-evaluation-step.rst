.. ------------------------------------------------------------------------
.. elvs_column-evaluation-step.rst   time step while the StrongARM evaluates
.. ------------------------------------------------------------------------

Column time step while the StrongARM evaluates
==============================================

1 Symptom
---------

With a largest step of 50, 20 or 10 ns the column testbench stopped with 'timestep too small'
at slow_cold in the SAR phase (design note "Column time step", section 4). On the netlist of
commit 9172bc1 (elvs_dac_array, elvs_dac_switch and elvs_sample extracted) the same settings
no longer stopped in the runs that were made, but converted wrongly. Run01 of the slow_cold
corner (offset frame, then 0.487, 0.553, 0.627 and 0.685 V) was taken by hand with signoff's
slow_cold header and netlist. The runs are listed below.

.. list-table::
   :header-rows: 1
   :widths: 34 16 25 25

   * - Largest step, clock edges
     - Code of 0.487 V
     - Charge of the offset frame against 1 ns
     - Charge of the 0.487 V frame against 1 ns
   * - 1 ns, 1 ns (the deck of commit 9172bc1)
     - 735
     - reference
     - reference
   * - 1 ns, 100 ps
     - 735
     - -0.001 %
     - +0.004 %
   * - 5 ns, 1 ns
     - 735
     - -0.22 %
     - -0.22 %
   * - 50 ns, 1 ns
     - 735
     - -4.2 %
     - -0.19 %
   * - 50 ns, 100 ps
     - 720
     - -0.23 %
     - -6.7 %

The 50 ns run with 100 ps edges went through all five frames and read 720 in place of 735,
with the frame of 0.627 V 6.1 % low in charge. No error was printed, so the bench would have
taken the wrong code.

2 Cause
-------

At slow_cold the StrongARM integrates for 70 to 90 ns before it regenerates. The integration
is smooth, so the step control lets the step grow, and in cycle 23 of the 0.487 V frame it grew
to 10.2 ns (179.9 to 190.1 ns after the rising edge, residue -2.9 mV). In the next step of
0.34 ns, where the regeneration began, the hold latch of the StrongARM (node xcol.xsacmp.hold,
devices XMh1 to XMh4 and XMg1 to XMg4) flipped: hold rose from 0 to 0.99 V and holdb fell to
0.12 V while doneb stayed at 1.08 V. rst rose and reset the StrongARM with sp and sn still
at -5 mV, so the output latch kept the previous decision and the SAR went on from a wrong bit.
In the offset frame of the 50 ns run with 1 ns edges the same early reset cut the evaluation
of cycle 23, which drew 53 % less charge. With a step that spans the start of regeneration
Newton either fails, which gave the earlier stops, or lands on the other state of the latch.
The same StrongARM at tt and fast_hot integrates for 40 ns or less, so the step stays short.

3 Fix
-----

The column deck holds the step near 1 ns while the StrongARM evaluates and leaves 50 ns for
the rest. A behavioural source drives a sine of 78 ns period onto an isolated 1 pF capacitor,
with its amplitude gated by vdda - v(xcol.xsacmp.rst), so it is active from each evaluating
edge to the self-timed reset and silent otherwise. Its capacitor's charge enters the step
control like any other, which gives about one point a nanosecond in that window and none
elsewhere, and it loads no node of the circuit. With this step limit, 50 ns and 100 ps edges
the same two frames read 735 with the charges 0.057 % and 0.052 % below the 1 ns run, while a
largest step of 5 ns without it had read them 0.22 % low. The window testbench carries the
same step limit. The full comparison at every corner is in the column testbench record,
sections 4 and 5.

The vdda charge is still the trapezoidal sum ``integ i(vdda)`` over each frame. A 1 pF
capacitor integrating a copy of i(vdda) was tried in its place and read 0.11 % above the 1 ns
run at tt, most likely because its error bound is relative to the charge of the whole run, so it was not
kept.
