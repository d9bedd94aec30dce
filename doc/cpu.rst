.. ------------------------------------------------------------------------
.. cpu.rst   CPU time of the sign-off, before and after the cuts
.. ------------------------------------------------------------------------

CPU record
==========

1 Budget
--------

CI may run on a machine of 2 cores with 120 minutes for a run, so the sign-off is budgeted in
CPU time: 12,000 core-seconds or less for the whole of .ci/run, measured with /usr/bin/time on a
clean clone, and 30 minutes or less of wall time on 8 cores. The plan splits the budget as
below.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Part
     - Budget (core-s)
     - Share
   * - column, three corners
     - 6,000
     - 60 s a frame at most
   * - block-parameter deck
     - 2,100
     - 40 s a run
   * - model runs in Icarus
     - 900
     - 18 s a run
   * - block benches and the array configuration
     - 1,500
     - no bench over 150 s a corner
   * - faults, logic and flow
     - 1,400
     - every fault aimed at the shortest row that catches it

2 Before the cuts
-----------------

The clean-clone CI run of commit d0835d8 took about 19,000 core-seconds and 56 minutes on
8 cores, 2,127 s of it in the column's spec check and 1,225 s in the planted faults, two
simulations at a time. The parts below were measured on commit 9172bc1, whose benches are those
of d0835d8, each on a machine shared with about six other ngspice runs.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Part
     - CPU
     - Run
   * - column frame (frame_cpu_s)
     - 137.7 s at tt, 137.4 s at slow_cold, 105.3 s at fast_hot
     - ``signoff sim signoff/elvsarcolumn.toml column --corner CORNER``
   * - column, every run of a corner
     - 3,780, 3,847 and 3,109 core-s, 10,736 in all
     - the same runs
   * - block-parameter deck, one run
     - 189.9, 188.0 and 188.4 s (mismatch sample 1 at tt, slow_cold, fast_hot)
     - the deck of 9172bc1 on the netlists of sample 1
   * - model in Icarus, one run
     - 17.8 s (trim readings), 2.3 s (placing), 17.7 s (linearity ramp)
     - sample 2 at tt, under /usr/bin/time
   * - planted half-bridge fault
     - 10 decks and their model runs
     - aimed at the trim row over 10 samples

With 33 decks in the spec check (3 in the column, 10 in the model bench, 10 in the trim bench and
10 in the half-bridge fault), the deck alone cost about 6,300 core-seconds and the column about
10,700.

3 After the cuts
----------------

The column frame takes about 57 s of CPU at every corner (Column testbench, sections 4 and 5),
the block-parameter deck 21 to 34 s a run at every corner and sample (Block-parameter deck,
section 5), and the longest model run in Icarus 8 s (Model linearity, section 4). The
half-bridge fault is aimed at the boundary step row of the DAC step testbench, a run of a few
seconds a corner, in place of the ten-sample trim row. The table below is written from the run
folders of the clean-clone CI run named in it.

.. include:: cpu_table.rst
