.. ------------------------------------------------------------------------
.. elvs_model-params-strongarm-cycles.rst   StrongARM offset ramp too long
.. ------------------------------------------------------------------------

StrongARM offset ramp of the parameter deck
===========================================

1 Symptom
---------

The StrongARM's part of the block-parameter deck took 142 s of CPU at tt, more than half of
the deck's 245 s, for a ramp of 65 clocks at a largest step of 0.2 ns. Its offset was quantised
to the ramp's 0.25 mV step and its hysteresis always read exactly one step. A largest step of
0.5 ns stopped with 'timestep too small' at the rising clock edge of cycle 7 at tt without
mismatch. A clock of 125 ns (45 ns low) halved the time a cycle but moved the decision times
near the crossing by up to 1.2 ns against the column's 312.5 ns clock.

2 Cause
-------

A cycle at 0.2 ns costs about 1.3 s whatever the input does, and the frozen noise copy shared
the transient and nearly doubled that. A fixed ramp over the whole span of +-4 mV spends most of
its cycles far from the crossing. The decision itself carries no more than its sign. The
shorter clock shortens the reset, and the latch then keeps more of its last decision.

3 Fix
-----

The noise copy is a circuit of its own. The StrongARM keeps the column's clock and the 0.2 ns
step, and its input follows a staircase that the control lines choose as the transient runs:
2 mV steps up to the first high decision, then 0.25 mV steps down through the down crossing and
up through the up crossing. Each crossing is interpolated from sp - sn of its two cycles read
at the same time after their clock edges, and the coarse pair places the fine steps. At tt, mismatch
sample 1, the part ran 8 cycles in 8.2 s, and without mismatch the offset reads -0.005 mV with
a hysteresis of 0.006 mV.
A DC balance of the frozen copy was tried as a first estimate of the offset and had the wrong
sign in mismatch samples 2 and 3 (-0.83 and -0.49 mV against +0.71 and +1.74 mV from the
staircase), so it is not used.
