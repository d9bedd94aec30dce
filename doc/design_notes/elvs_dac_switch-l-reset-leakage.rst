.. ------------------------------------------------------------------------
.. elvs_dac_switch-l-reset-leakage.rst   subthreshold leak of the l reset
.. ------------------------------------------------------------------------

Leakage of the l reset switch
=============================

1 Symptom
---------

The droop bench at fast_hot (window 0 at midcode for 8.4 us) showed node l rising by
1.7 mV, about 225 pA on its 1.1 pF, against a budget of 10 pA. Through the bridge the same
drift moved x by about 30 uV, so x appeared to leak 19.2 pA, and most of the x budget was
spent by l. The figures come from the schematic
(``signoff sim signoff/elvsarcolumn.toml droop --corner fast_hot``).

2 Cause
-------

The l reset was one NMOS of 2 um by 0.13 um from l to vcm. In window 0 node l sits near
0.14 V, so the switch has its source at l, a gate-source voltage of only -0.14 V and 0.24 V
across it. At fast_hot its subthreshold current was about 250 pA. A longer device does not
help in this kit: an operating point at fast_hot gave 35 pA for 0.15 by 0.13 um, 150 pA for
0.15 by 0.26 um and 260 pA for 0.3 by 1 um at the same bias, because the halo implant raises
the threshold of the shortest channels most. A switch of 0.3 by 1 um was tried in the droop
bench and read 280 pA.

3 Fix
-----

The reset is four minimum NMOS (0.15 by 0.13 um) in series, all driven by s_xrst. The inner
nodes of the off stack rise above l, so every device sees a negative gate-source voltage.
The stack has 125 kOhm at slow_cold, a time constant of about 140 ns on l. That is enough,
because at the start of tracking l returns to within a few mV of vcm by charge conservation
when the DAC plates go back to tap5, and the reset only removes that remainder in the
781 ns of tracking.

With the stack the droop bench read leak_l_pa = 6.7 and leak_x_pa = 5.5 in window 0 at
fast_hot (schematic, same command). With the narrower StrongARM pair that followed, the
figures are 6.7 pA on l and 8.5 pA on x.
