.. ------------------------------------------------------------------------
.. mismatch.rst   fixed-seed mismatch runs of the blocks and the column
.. ------------------------------------------------------------------------

Mismatch runs
=============

1 Runs
------

These runs are too long for CI and are made by ``make mismatch`` (targets mismatch-blocks,
mismatch-array and mismatch-column). Each uses the kit's mismatch models with the fixed seeds
that signoff supplies (sample n has seed n), so a rerun gives the same draw. Transistor and
MIM mismatch are both drawn. The cells are schematics and elvs_dac_array is its extracted
layout. Every run that failed is listed with the figures.

2 Coarse comparator
-------------------

The sscmp testbench ran over 30 samples at tt
(``signoff sim signoff/elvsarcolumn.toml sscmp --corner tt --samples 30``). The coarse trip
error at the two ends of the input range is given below.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - Least
     - Greatest
     - Sigma
   * - trip error at 0.205 V (mV)
     - 2.28
     - 4.03
     - 0.42
   * - trip error at 0.995 V (mV)
     - 1.66
     - 3.43
     - 0.44
   * - delay at 0.6 V (ns)
     - 15.3
     - 26.3
     - 2.7
   * - supply current in auto-zero (uA)
     - 0.91
     - 1.03
     - 0.03

The worst trip error (4.0 mV) is well inside the coarse-side budget of 10 mV. The testbench's
start-up figure az_settle_mv compares each instance's input with a second instance that is
held in auto-zero, and under mismatch the two instances settle to trip points of their own,
1.4 to 11.9 mV apart. That spread is the mismatch between instances, not a settling error, so
the start-up row is judged on the nominal circuit only, as the configuration does.

3 StrongARM offset
------------------

The StrongARM's offset was measured directly in each sample by one slow input ramp
(``signoff sim signoff/elvsarcolumn.toml sacmp_offset --corner tt,fast_hot --samples 30``). The
difference x - xr rises from -5 mV to +5 mV over 50 clock cycles and falls back, the comparator
clocked at 3.2 MHz through a kit buffer, and the offset is the mean of the levels at which the
latch first flips on the way up and on the way down (0.2 mV a cycle, so 0.1 mV of resolution).
The table compares the spread with the sacmp testbench's estimate from threshold sensitivities.

.. list-table::
   :header-rows: 1
   :widths: 16 16 20 24 24

   * - Corner
     - Samples run
     - Sigma (mV)
     - Range (mV)
     - Estimate, sacmp testbench (mV)
   * - tt
     - 27 of 30
     - 0.97
     - -1.8 .. 2.0
     - 0.80
   * - fast_hot
     - 16 of 30
     - 1.17
     - -2.0 .. 1.4
     - 0.95

The measured sigma lies 20 % above the estimate at both corners. The estimate counts threshold
mismatch alone, and the kit's mismatch model draws more than that. Both lie within
the budget of 1.2 mV sigma, the fast_hot figure by a small margin and from 16 samples only.
The other samples stopped with 'timestep too small' on the internal node of the kit's clock
buffer, 3 at tt and 14 at fast_hot, with clock edges of 1 ns and a largest step of 0.5 ns.

The clock drive was varied in two more attempts over all 30 samples on commit 9172bc1 (design
note "elvs_sacmp: offset ramp stops in the clock buffer"). With the column's sg13g2_buf_1 on
vdda about half of the samples stopped at both corners, and the run was cut after 10 samples at
tt and 20 at fast_hot. With 5 fF of wire on the clock net 19 samples ran at tt, with a sigma
of 1.01 mV (-1.8 .. 2.0 mV), and 18 at fast_hot, with 1.21 mV (-1.8 .. 2.2 mV, above the budget), the standard
deviation with n - 1. Neither change mends the stop, the testbench keeps its clock drive,
and the failed samples stay listed in ``signoff/pending``.

4 Sub-DAC boundary step against trim code
-----------------------------------------

The array testbench ran over 10 samples at each corner
(``signoff sim signoff/elvs_dac_array.toml array --corner CORNER --samples 10``). It steps the
extracted array, loaded by elvs_dac_switch and elvs_sample, through the boundary at every trim
code. The table gives the range of the step in LSB over the samples.

.. list-table::
   :header-rows: 1
   :widths: 16 28 28 28

   * - Trim code
     - tt
     - slow_cold
     - fast_hot
   * - 2
     - 1.460 .. 1.540
     - 1.461 .. 1.542
     - 1.461 .. 1.542
   * - 3
     - 0.925 .. 1.004
     - 0.935 .. 1.015
     - 0.917 .. 0.996
   * - 4
     - 0.496 .. 0.579
     - 0.506 .. 0.589
     - 0.488 .. 0.571
   * - best code, error
     - 3 in every sample, 0.004 .. 0.075
     - 3 in every sample, 0.003 .. 0.065
     - 3 in every sample, 0.004 .. 0.083

The step's sigma is 0.025 LSB at every code, against 0.43 to 0.54 LSB a trim step, so the
three trim bits cover the spread with a wide margin and the best code is the same at every
corner.
