.. ------------------------------------------------------------------------
.. elvs_mux-tap-leakage.rst   off-switch leakage through the tap bus
.. ------------------------------------------------------------------------

Leakage of the window switches at fast_hot
==========================================

1 Symptom
---------

At fast_hot the column read an input near a coarse boundary lower in its own window than
in both neighbouring windows. The window bench showed the same pattern on the schematic:
the input 0.298 V converted 0.089 LSB lower in window 1 than in window 0 and 0.133 LSB lower
than in window 2, while tt and slow_cold rose smoothly by about 0.01 LSB a window
(``signoff sim ... window``, schematic, before the fix). The same held for windows 4 to 6
and 0.498 V, with window 5 the low one.

2 Cause
-------

Every off switch of the multiplexer leaks into vrl or vrh at fast_hot. The PMOS drains leak
to their well at vdda (about 2 nA for 20 um), and an NMOS with one terminal near 0.125 V
conducts under threshold (3.7 nA for 20 um). With fifteen off TGs of 20 um on each line,
about 30 nA flowed out of the selected tap through its 1 kOhm of tap bus. An operating point
of the multiplexer alone showed the selected taps 30 to 113 uV high.

Most of that error is common to all windows and cancels. Node tap5 is different, because
it is also vcm and vref0: during tracking the multiplexer holds window 5, so tap5 carries
the leakage of vrl while the input is sampled. In windows 1 (tap5 is vrh) and 5 (tap5 is
vrl) it carries the same current during the conversion, and elsewhere it does not, so
vref0 differs from its sampled level by about 28 uV in every window except 1 and 5. Those
two windows therefore read about 0.07 LSB lower than their neighbours. The rest of the
pattern comes from vrl in the lowest windows (113 uV in window 0 against 61 uV in
window 1).

The same runs showed that the first multiplexer did not meet its own resistance budget:
tap9 (0.575 V) had 4.96 kOhm at slow_cold 1.08 V, where neither side of a 20 um TG
conducts well. The earlier bench read only windows 8 and 12.

3 Fix
-----

Each side of each TG is sized for the tap it passes, and a device is left out where it
cannot conduct: no NMOS above 0.6 V and no PMOS below 0.5 V. The widths are below
(NMOS / PMOS in um, 0 for none).

========== ===== ===== ====== ====== ======= ======= ====== ====== ======= ========
Tap        0-3   4-5   6      7      8       9       10     11     12      13-19
========== ===== ===== ====== ====== ======= ======= ====== ====== ======= ========
Width      2/0   3/0   6/0    12/0   30/10   20/50   0/30   0/10   0/6     0/4
========== ===== ===== ====== ====== ======= ======= ====== ====== ======= ========

The total width on each line fell from 640 um to about 200 um. In the operating point at
fast_hot the error of tap5 in window 5 fell from 31.7 to 11.4 uV and that of vrl in
window 0 from 113 to 46 uV. The mux_ron bench now reads every window, and the worst TG is
2.44 kOhm at slow_cold (window 5, vrh on tap9), against 4.96 kOhm before. The
complement inverters of sel0 to sel3 were removed, because those selects drive no PMOS.

With the new multiplexer, the l reset of the DAC switch cell and the narrower StrongARM
pair, the window bench reads the same input 0.064 LSB lower in window 1 than in windows 0
and 2 at fast_hot, and window_err_lsb fell from 0.133 to 0.065. The part that remains comes
from tap5 doubling as vref0 and from the tap bus impedance, which lie outside the
multiplexer, and from the PMOS of the DAC switches, which must pass every window.
