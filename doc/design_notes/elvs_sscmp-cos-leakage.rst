.. ------------------------------------------------------------------------
.. elvs_sscmp-cos-leakage.rst   gate tunnelling onto the offset capacitor
.. ------------------------------------------------------------------------

elvs_sscmp: charge loss on Cos at fast_hot
==========================================

1 Symptom
---------

In the sscmp bench at fast_hot, inv_in drifted upwards while the ramp was
held at 0.20 V with vin at 0.995 V. With the first inverter (PMOS 1 x 6 um,
NMOS 0.3 x 8 um) the drift over 4.7 us was 13.6 mV referred to the ramp,
about 390 pA on the 270 fF of inv_in. The budget is 40 pA. The figures come
from the schematic, in the sscmp bench run with ``signoff sim`` at fast_hot.

2 Cause
-------

An operating point at fast_hot with inv_in forced to 0.17 V put 390 pA into
the inverter gates and 27 pA through the NMOS auto-zero switch. Before the
trip the inverter PMOS is fully on, with about 1.1 V across its thin oxide,
so gate tunnelling over its 6 um2 dominates. The switch leaks little because
its gate sits below both of its terminals.

3 Fix and what remains
----------------------

The PMOS was cut to 0.4 x 2 um (0.8 um2) and the NMOS to 0.15 x 3 um. The
drift fell to 7.8 mV at fast_hot (about 160 pA on 200 fF), 1.6 mV at tt and 0.3 mV
at slow_cold. It stays above the 40 pA budget, and an L of 2 um or more
allows no smaller PMOS gate than 0.3 um2.

The drift raises inv_in, so it makes the comparator trip early. It grows
with the input because a high input holds inv_in low for longer. At
fast_hot the trip error is 3.6 mV at 0.205 V and 0.7 mV at 0.995 V, so the
leakage moves the trip by about 3 mV at most. This case stays open against
the 40 pA budget.
