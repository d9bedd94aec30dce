.. ------------------------------------------------------------------------
.. elvs_sscmp-drawn-gate-contacts.rst   DRC of the first drawn comparator
.. ------------------------------------------------------------------------

elvs_sscmp: Metal1 and Metal2 rules at the drawn gates
======================================================

1 Symptom
---------

The first drawing of the comparator, on the way to commit 88536ce, passed
LVS but failed DRC in ``signoff run signoff/elvs_sscmp.toml``. The violations were M2.d and M3.d (least area) at
every gate via, V1.c and V1.c1 (Metal1 enclosure of Via1) at the same vias,
NW.e at both ends of the well tap row, V2.b at the double via of the vss and
vdda channel lines, and M1.b (Metal1 space 0.18 um) beside the two contacts of
the 0.15 x 3 um inverter NMOS.

2 Cause
-------

A gate via that only joins a Metal1 link to a Metal3 track leaves a Metal2
pad of 0.2 x 0.3 um, under the kit's 0.144 um2, and a Metal1 pad no wider
than the via. The M1.b violation came from the kit's generator. On a gate of
3 um its gate contact pad is as wide as the gate and stood within 0.18 um of
the contact Metal1, once that Metal1 was grown to 0.09 um2 as on the other
narrow devices.

3 Fix
-----

Every gate via has a Metal1 pad of 0.3 x 0.3 um and a Metal2 pad of 0.28 x
0.52 um, and stands at least 0.45 um from any source or drain column. The
long-gate devices are drawn with the generator's gate_to_polycont of 0.3 um,
which moves the pad away from the diffusion. The tap row ends 0.35 um inside
the well, and the channel vias take two cuts along the line. The next run
passed DRC and LVS.
