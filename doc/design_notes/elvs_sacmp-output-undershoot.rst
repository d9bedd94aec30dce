elvs_sacmp: output nodes below vss at reset
===========================================

1 Symptom
---------

With the cross-coupled devices at 2 um x 1 um, the low output node of the
StrongARM (sp or sn) fell to 0.12 V below vss at fast_hot when the self-timed
reset arrived (schematic, design runs of bench sacmp).

2 Cause
-------

At that instant the high output is still about 0.7 V, because the reset follows
the decision within a few gate delays. The reset pulls it down in under 1 ns,
and the gate capacitance of the NMOS of the latch, which is in triode with the
low node as its drain, couples that step into the low node. Its own reset
transistor is too small to hold it.

3 Fix
-----

An equalizing NMOS of 1 um (Mreq) between sp and sn, driven by rst, shares the
high node's charge with the low node before both are pulled to vss. Wider
reset transistors alone gave only 20 mV. The low point is now about -0.07 V
at fast_hot, within the 0.1 V allowed.
