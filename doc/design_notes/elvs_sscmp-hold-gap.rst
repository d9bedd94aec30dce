.. ------------------------------------------------------------------------
.. elvs_sscmp-hold-gap.rst   second stage held through the half clock
.. ------------------------------------------------------------------------

elvs_sscmp: second stage released too early
===========================================

1 Symptom
---------

With the NOR second stage held by ``az``, ss_out rose to 1.05 V as soon as
``az`` fell and stayed at a middle level until ``sel_ramp`` rose half a clock
later (0.55 V at tt, 0.65 V at slow_cold, 0.27 V at fast_hot). For those
156 ns the NOR drew 4.4 uA at tt and 14 uA at fast_hot. The figures come from
the schematic, in the sscmp bench run with ``signoff sim`` at each corner.

2 Cause
-------

Turning the NMOS auto-zero switch off kicks inv_out about 80 mV down through
its overlap capacitance. The inverter then settles at its trip point plus
about 45 mV, which is what the injected charge on inv_in leaves. That level
lies within 35 mV of the NOR threshold, so the NOR sits in its linear region
until the plate moves to the ramp.

3 Fix
-----

The NOR is held by ``sel_b`` instead of ``az``. It is released only when
``sel_ramp`` rises and the plate step has driven inv_out away from the
threshold. The hold still covers the whole auto-zero phase, because ``az``
falls before ``sel_ramp`` rises. The same runs show ss_out at 0 V in the gap
and no extra current.
