elvs_sacmp: gate tunnelling of the input pair
=============================================

1 Symptom
---------

With the StrongARM held in evaluation for the whole clock-high phase, the gate
current of the inp device at fast_hot averaged about 0.1 nA over a clock cycle,
ten times the 10 pA allowed on node x. With the tail and drains pulled to vss in
reset, a pair of 8 um x 1 um devices still drew about 15 pA each.

2 Cause
-------

After a decision every node of a PMOS-input StrongARM rises towards vdda, so the
pair sits in full inversion with 0.95 V across its oxide, which tunnels about
1 nA through 8 um2 at fast_hot. In reset the gate sits 0.375 V above source and
drain, and the overlap tunnelling then scales with the width W rather than the
area (0.9 pA per um of width and side at fast_hot).

3 Fix
-----

A self-timed reset returns the StrongARM to reset as soon as the NOR latch holds
the decision, so the pair leaves inversion within ns. The tail source supplies
only a few uA, so the tail rises little before that reset. In reset the tail
floats near 0.5 V instead of being pulled to vss, and the source overlap current
then flows opposite to the drain overlap current and cancels about half of it.
This allowed a pair of 12 um x 1.5 um for noise and offset. The bench prints the
DC tunnelling current of the inp device (the model's ige output, free of
displacement current) over a cycle with a decision, in the following reset,
and after a long reset. The worst of the three is ileak_pa, 7.3 pA at fast_hot
(schematic, run sacmp at fast_hot).
