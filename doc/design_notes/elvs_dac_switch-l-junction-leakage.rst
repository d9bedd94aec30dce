.. ------------------------------------------------------------------------
.. elvs_dac_switch-l-junction-leakage.rst   l leakage of the drawn l reset
.. ------------------------------------------------------------------------

Leakage of l with the switch cell drawn
=======================================

1 Symptom
---------

With elvs_dac_switch and elvs_sample extracted, the droop bench at fast_hot gave 11.1 pA of
leakage on l in window 6, against 6.4 pA with the schematic and a budget of 10 pA
(``signoff sim signoff/elvsarcolumn.toml droop --corner fast_hot``). In window 0 it fell from
6.7 to 1.6 pA. The droop referred to the input stayed at 0.04 LSB in window 6 and 0.14 LSB in
window 0.

2 Cause
-------

The l side of the reset stack is the drain of a 0.15 um device. Its diffusion must widen to
hold a contact, and Magic extracts a drain of 0.1005 um2 and 1.34 um of perimeter, where the
kit's model assumes 0.051 um2 and 0.98 um for a schematic device of that width. In window 6, l
sits 50 mV above vcm, so the drain junction and the subthreshold current of the stack both pull
l down. In window 0, l sits below vcm, and the two currents partly cancel.

3 Fix
-----

None yet. The contacted drain is close to the smallest that the rules allow, and the droop that
the budget protects stays at 0.04 LSB in that window. The figure stays listed in
``signoff/pending`` (leak_l_fast_hot) until the l reset is redrawn or the budget is shown to be
the wrong bound.
