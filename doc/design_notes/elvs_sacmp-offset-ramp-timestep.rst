.. ------------------------------------------------------------------------
.. elvs_sacmp-offset-ramp-timestep.rst   offset ramp stops in the clock buffer
.. ------------------------------------------------------------------------

elvs_sacmp: offset ramp stops in the clock buffer
=================================================

1 Symptom
---------

The offset ramp testbench (``sacmp_offset``) stopped with 'timestep too small' on the internal
node of its kit clock buffer (xbclk.net1) in 10 of 30 mismatch samples at tt and 14 of 30 at
fast_hot, with clock edges of 200 ps and a largest step of 0.5 ns. With clock edges of 1 ns
3 of 30 stopped at tt and 14 of 30 at fast_hot. The nominal run at tt went through at 0.5 ns,
and had stopped the same way at 1 ns.

2 Cause
-------

Samples 1 and 2 at fast_hot (``signoff sim signoff/elvsarcolumn.toml sacmp_offset --corner
fast_hot --samples 2``, commit 9172bc1) both stopped on xbclk.net1, at 5.511 us and 2.386 us,
which is 42.6 ns after a rising clock edge in both. Sample 1 was run again by hand with every
node saved from 5.40 us. At the stop the StrongARM had decided (sn at 0.70 V, sp at 7 mV) and
doneb had fallen to 1.13 V, so the hold latch was about to flip and start the self-timed
reset, while clk stayed at 1.32 V. The node ngspice names is net1 of xbclk, the
sg13g2_buf_2 on vddd that drives the StrongARM's clock pin, between its input inverter (XN0,
XP0) and its output stage. Its clock net carries nothing but that buffer's output and the four
clock gates of the StrongARM's hold and reset NANDs (XMg1, XMg3, XMr1, XMr3), whose drains
switch next. In the column the same pin is driven by an sg13g2_buf_1 on vdda
(xdsaclk). In sample 1, run to 5.52 us only, the stop went away with either change alone: a
wire load of 5 fF or 20 fF on the clock net, or the column's sg13g2_buf_1 on vdda in place of
the sg13g2_buf_2. Over 30 samples neither held (section 3), so these changes only move the
stop to other samples and other times. Why Newton fails on that node was not found.

3 Fix
-----

None. Four attempts were run over the 30 samples, each with signoff's fixed seeds
(``signoff sim signoff/elvsarcolumn.toml sacmp_offset --corner CORNER --samples 30``), and the
stops counted are all on xbclk.net1. They are listed below.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Clock drive
     - Stopped at tt
     - Stopped at fast_hot
   * - sg13g2_buf_2 on vddd, edges 200 ps
     - 10 of 30
     - 14 of 30
   * - sg13g2_buf_2 on vddd, edges 1 ns (the testbench as it stands)
     - 3 of 30
     - 14 of 30
   * - sg13g2_buf_1 on vdda, edges 1 ns
     - 5 of the first 10, run cut
     - 9 of the first 20, run cut
   * - sg13g2_buf_2 on vddd, edges 1 ns, 5 fF on the clock net
     - 11 of 30
     - 12 of 30

The last two were run on commit 9172bc1 and were not kept, so the testbench is that of the
second row and the failed samples stay listed in ``signoff/pending`` (offset_samples). The
best figures are those of the second row, 0.97 mV sigma over 27 samples at tt and 1.17 mV
over 16 at fast_hot (mismatch record, section 3).
