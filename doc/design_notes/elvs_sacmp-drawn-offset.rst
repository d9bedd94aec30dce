.. ------------------------------------------------------------------------
.. elvs_sacmp-drawn-offset.rst   offset of the drawn StrongARM
.. ------------------------------------------------------------------------

Offset of the drawn StrongARM
=============================

1 Symptom
---------

The first drawn StrongARM that passed DRC and LVS (commit f1e9f5e) did not flip within the
5 mV span of the offset ramp at tt without mismatch
(``signoff sim signoff/elvsarcolumn.toml sacmp_offset --corner tt``, extracted cell), where its
schematic reads 0.000 mV. A transient of the first cycles showed it deciding outp every cycle,
with sp and sn still at 0.39 V and 0.06 V some 60 ns after the clock edge.

2 Cause
-------

The extracted wiring loaded sp with 35 fF and sn with 41 fF, against the 2 fF that the
schematic estimated, and was not balanced. The integration capacitors stood at the top of the
cell, so dp and dn climbed its whole height on Metal4 past every row, and the hold and reset
logic sat between the two halves of the latch rows, so that the cross-coupled gate tracks of
sp and sn ran side by side across the row. Among the largest differences were sn to setp
7.3 fF against sp to setn 0.15 fF, dn to rst 2.1 fF against dp to rst 0.33 fF, and dp to tail
2.1 fF against dn to tail 0.54 fF.

3 Fix
-----

The script was changed in four steps, each checked with DRC, LVS and the offset ramp. The
capacitors lie over the latch rows, with their top plates taken down beside the pair's drain
tracks. The hold and reset logic has rows of its own, so the set and inverter devices of both
halves meet at the axis. The nets dp, sp, tail, rst, sn and dn take tracks of their own in that
mirrored order, one empty track away from the rest, and rst and tail take their risers on the
axis before any other net. Supply terminals are tied to their guard rings on Metal1, which keeps
vdda out of the pair's drain channel. The wiring fell to 11.4 fF on dp and dn and 21.3 fF on sp
and sn, with both halves within 0.1 fF in total.

The offsets below come from the fine ramp of the cell's own configuration, a step of 40 uV a
cycle, in ``signoff run signoff/elvs_sacmp.toml`` on commit 911c0bf (extracted cell, no
mismatch). That run passed DRC and LVS, and LVS refused the planted latch fault.

.. list-table::
   :header-rows: 1

   * - Corner
     - Offset (mV)
     - Limit (mV)
   * - tt
     - 0.280
     - 0.2
   * - slow_cold
     - 0.160
     - 0.2
   * - fast_hot
     - 0.200
     - 0.2

The row stays open. On the layout of commit 5ebe9f5, which read 0.40 mV at tt on the same
ramp, replacing each coupling of the extracted netlist by the mean of itself and its mirror
image gave 0.000 mV, doing so for the couplings of dp and dn alone 0.18 mV, and for those of
sp and sn alone 0.08 mV, so what is left is the crossing of dp and dn in the pair's drain
channel and the uneven neighbours of the latch tracks.
