.. ------------------------------------------------------------------------
.. elvs_dac-floating-trim-plate.rst   off trim units tied to vcm
.. ------------------------------------------------------------------------

Floating plate of an off trim unit
==================================

1 Symptom
---------

At fast_hot the column converted 0.298 V to 251 with the nominal ramp and to 249 with the ramp
40 mV high, a change of 2 LSB against a limit of 1. The coarse decision moved from window 2 to
window 1 as intended, and the SAR settled on its own threshold in both, so the two windows
disagreed by 2 LSB.

2 Cause
-------

The x-side plate of an off trim unit (t2 at trim code 3) floated. It followed node l through the
trim capacitors, about 0.2 V down in the low windows, so its off switch saw 0.2 V from x and
leaked x's charge into the plate for the whole SAR phase at 125 C. The charge lost depends on
the window, so it showed as a window-to-window step.

3 Fix
-----

Each trim plate has a 1 um NMOS to vcm, driven by the complement of its trim bit. An off unit
is then a capacitor from l to vcm, and its series switch sees vcm on both sides. With the fix
the same inputs read 252 and 251 at fast_hot. The boundary step at trim code 3 moved from 0.79
to 0.90 LSB at tt (dac_step bench, schematic).
