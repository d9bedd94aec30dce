.. ------------------------------------------------------------------------
.. elvs_sscmp-ramp-delay.rst   inverter lag and NOR threshold on the ramp
.. ------------------------------------------------------------------------

elvs_sscmp: late and missing trips on the ramp
==============================================

1 Symptom
---------

In the first cut the NOR threshold lay above the inverter trip point. ss_out
went high when ``az`` fell, and the 0.205 V input gave no rising edge after
the plate moved to the ramp. Once the NOR was resized, the inverter with
gates of 0.15 x 4 um and 0.5 x 3 um delayed the trip at 0.6 V by 30 ns at tt
and 52 ns at slow_cold, a coarse error of 8.4 mV at slow_cold. The figures
come from the schematic, in the sscmp bench run with ``signoff sim``.

2 Cause
-------

inv_out follows inv_in with a lag of about Co / go. For the final sizing the
bench prints it as inv_out_lag_ns, 12 ns at tt and 24 ns at slow_cold. When
the ramp crosses vin, inv_out still sits 70 to 230 mV above the trip point
and must then fall to the NOR threshold. The long gates of the first cut
also loaded inv_in with about 70 fF, which cut the divider ratio from 0.5 to
0.37 and slowed inv_in with it.

3 Fix
-----

The inverter is 0.15 x 3 um (NMOS) and 0.4 x 2 um (PMOS). It draws 0.98 uA
at its trip point at tt, within the 1 uA limit, and its gates are small. The
divider capacitor is 90 fF, so the plate step reaches inv_in at 0.49. The
NOR input pair is 0.2 um (NMOS) and 0.3 um (PMOS), which puts the NOR
threshold within 35 mV of the trip at every corner.

The table below gives the resulting figures.

========== ========== =============== =============== ================
Corner     delay (ns) error 0.205 V   error 0.6 V     error 0.995 V
========== ========== =============== =============== ================
tt         19.3       2.9 mV          3.1 mV          2.5 mV
slow_cold  41.6       4.9 mV          6.7 mV          5.8 mV
fast_hot   21.3       3.6 mV          3.4 mV          0.7 mV
========== ========== =============== =============== ================
