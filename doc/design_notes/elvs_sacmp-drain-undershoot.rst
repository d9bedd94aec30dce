elvs_sacmp: drain undershoot at the start of evaluation
=======================================================

1 Symptom
---------

When the tail switched on, the pair's drains dp and dn fell about 0.4 V below
vss at slow_cold before they began to integrate, which forward-biases the reset
transistors' drain junctions. A release delay of two inverters with long
devices was tried against it. Its long gates then kicked its own internal nodes
to 0.34 V below vss and 0.6 V above vdda at every clock edge.

2 Cause
-------

The tail was pulled to vss in reset and rose by about 0.8 V when evaluation
began. The inversion charge of the pair then formed from the drain side, and dp
and dn carried only a few fF.

3 Fix
-----

Nothing pulls the tail down in reset any more. It floats near 0.4 to 0.5 V,
where the pair's leakage into the drains balances the tail source's, so the
pair's channel is partly formed before evaluation and the tail swing is halved.
The drains also carry 135 fF of integration capacitance. The release delay was
removed, and the resets are driven by rst directly. Bench sacmp prints the
lowest voltage of dp, dn, sp, sn and tail as swing_min_v. It was between
-0.06 and -0.08 V at tt, slow_cold and fast_hot (schematic), and dp and dn
alone stay within 10 mV of vss.
