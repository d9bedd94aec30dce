.. ------------------------------------------------------------------------
.. elvs_sscmp-drawn-trip-delay.rst   wiring of the drawn comparator
.. ------------------------------------------------------------------------

elvs_sscmp: late trips of the drawn cell
========================================

1 Symptom
---------

The first drawn comparator (commit 88536ce) tripped much later on the ramp
than its schematic. The table below compares the sscmp bench on the
schematic without wire loads with the extracted layout
(``signoff sim signoff/elvsarcolumn.toml sscmp --corner CORNER``, with and
without ``--schematic``, no mismatch).

============  ==========  ==========  ==============  ==============
Corner        Delay, sch  Delay, ext  Trip err., sch  Trip err., ext
============  ==========  ==========  ==============  ==============
tt            17.1 ns     53.7 ns     2.7 mV          8.6 mV
slow_cold     33.4 ns     81.7 ns     5.3 mV          13.1 mV
fast_hot      20.2 ns     58.7 ns     3.2 mV          9.4 mV
============  ==========  ==========  ==============  ==============

The trip errors are those at 0.6 V (trip_err_mid_mv). Auto-zero settling
and the loop's phase margin hardly moved.

2 Cause
-------

The extracted netlist puts 6.9 fF of wiring on inv_in and 2.8 fF on inv_out,
against the 2 fF and 0.5 fF that the schematic estimated. Copies of the
extracted netlist with groups of coupling capacitors removed, run in the
same bench at tt, located the delay. With every wire capacitor of inv_in
and inv_out removed the delay was 15.6 ns, so the devices as drawn are not
the cause. Two parts dominated.

- Coupling from az and sel_b onto inv_in (0.25 fF and 0.10 fF). Both fall
  at the end of auto-zero, after the switch has opened, so their charge
  shifts inv_in and with it the trip point. 1 mV at inv_in is 2 mV at the
  ramp, or 12 ns of delay. The az spine of the auto-zero switch ran beside
  its inv_in column, and the sel_b track ran next to the inv_in link.
- The load on inv_out, whose lag the bench prints as inv_out_lag_ns (8.4 ns
  on the schematic, 23.5 ns extracted at tt). inv_out crosses the channel
  twice, as the inverter's drain column and as the gate spine of the NOR's
  first pair.

The 4.5 fF from inv_in to vss only adds to the divider. Removing it changed
the delay by 0.1 ns.

3 Fix and what remains
----------------------

The auto-zero switch takes its gate contact on the side of the vss rail, and
az reaches it along a track above the row, which cut the az coupling to
0.067 fF (commit 870f16d). The sel_b and sel_ramp tracks moved below the
static en and en_b tracks, which cut the sel_b coupling to 0.028 fF and left
0.057 fF from sel_ramp, whose rise partly cancels the other two (commit
8b5c106). The extracted cell of commit 8b5c106 gives the figures below in the
same bench.

============  ==========  ==============  ==============
Corner        Delay       Trip err. mid   inv_out lag
============  ==========  ==============  ==============
tt            29.5 ns     4.7 mV          24.2 ns
slow_cold     65.4 ns     10.5 mV         50.3 ns
fast_hot      27.3 ns     4.4 mV          14.3 ns
============  ==========  ==============  ==============

A drawing that moved the auto-zero switch left of the inverter and fed the
NOR's first pair from inv_out at each row, so that no inv_out spine crossed
the channel, read 36.4 ns and 69.0 ns at tt and slow_cold and was not kept.
The inv_out load stays open. At slow_cold the coarse trip at 0.6 V is 10.5
mV late, against 5.3 mV on the schematic and the 10 mV coarse-side budget.
