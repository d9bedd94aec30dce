.. ------------------------------------------------------------------------
.. crossings.rst   block benches at the crossings of the ranges
.. ------------------------------------------------------------------------

Block benches at the range crossings
====================================

1 Runs
------

Each block's shortest bench was run once outside CI, on the schematic, at the two crossings
that the specification's ranges allow beyond the three corners: fast and hot at the low supply
(``signoff sim signoff/elvsarcolumn.toml BENCH --corner fast_hot --at vdd=1.08``) and slow and
cold at the high supply (``--corner slow_cold --at vdd=1.32``). The table gives the figures that
bear on each block's budget.

.. list-table::
   :header-rows: 1
   :widths: 16 36 24 24

   * - Bench
     - Figure
     - fast_hot, 1.08 V
     - slow_cold, 1.32 V
   * - sample
     - tracking error of a full-scale step at 600 ns (budget 0.1 LSB)
     - 0.049 LSB
     - 0.0009 LSB
   * - mux_ron
     - TG resistance on vrl and vrh, window 8 (budget 3 kOhm)
     - 166 and 169 Ohm
     - 124 and 479 Ohm
   * - dac_step
     - boundary step at trim code 3 (1 LSB ideal)
     - 0.894 LSB
     - 0.905 LSB
   * - sscmp
     - auto-zero settling, coarse trip error (budgets 2 mV, 10 mV)
     - 0 mV, 2.5 mV
     - 0 mV, 3.7 mV

   * - sacmp
     - noise, offset sigma, decision time, gate leakage (limits and budgets 400 uV, 1.2 mV,
       156 ns, 10 pA)
     - 146 uV, 0.74 mV, 55.7 ns, 8.8 pA
     - 91 uV, 0.62 mV, 45.4 ns, 1.2 pA

No block stopped working at these crossings. The StrongARM's gate leakage at fast_hot and
1.08 V (8.8 pA) is the figure nearest its budget. These runs were made on the first StrongARM
pair and the first multiplexer, before the changes for the window error and the leakage.

2 Passives against transistors
------------------------------

The shortest bench of each block was then run at the two corners that put the kit's resistor
and capacitor corners against the MOS corner, as ``make crossings`` does
(``signoff sim sweeps/crossings.toml BENCH --corner ss_passives_bcs,ff_passives_wcs``). The
corner ss_passives_bcs is ss MOS at 1.08 V and -40 C with bcs resistors and capacitors, and
ff_passives_wcs is ff MOS at 1.32 V and 125 C with wcs resistors and capacitors. The cells are
schematics and elvs_dac_array is its extracted layout. The figures are given below.

.. list-table::
   :header-rows: 1
   :widths: 16 36 24 24

   * - Bench
     - Figure
     - ss_passives_bcs
     - ff_passives_wcs
   * - sample
     - tracking error of a full-scale step at 600 ns (budget 0.1 LSB)
     - 0.0004 LSB
     - 0.097 LSB
   * - mux_ron
     - largest TG resistance over the windows (budget 3 kOhm)
     - 2443 Ohm, window 5
     - 1019 Ohm, window 13
   * - dac_step
     - boundary step at trim code 3 (1 LSB ideal)
     - 0.968 LSB
     - 0.990 LSB
   * - window
     - largest code difference between windows for one input
     - 0.014 LSB
     - 0.112 LSB
   * - droop
     - leakage on x, xr and l; droop between x and xr over 9 us (budgets 10 pA)
     - 0.09, 0.12, 0.19 pA; 0.002 LSB
     - 6.6, 4.9, 5.1 pA; 0.12 LSB
   * - sscmp
     - auto-zero settling, coarse trip error, delay, phase margin (limits and budgets 2 mV,
       10 mV, 60 deg)
     - 0 mV, 5.6 mV, 39.7 ns, 96.0 deg
     - 0 mV, 3.3 mV, 20.0 ns, 91.7 deg
   * - sacmp
     - noise, offset sigma estimate, decision time (limits and budgets 400 uV, 1.2 mV, 156 ns)
     - 106 uV, 0.75 mV, 81.2 ns
     - 170 uV, 0.95 mV, 49.6 ns

Every block works at both crossings and meets its rows and budgets. The tracking error of the
falling step at ff_passives_wcs (0.097 LSB) is the figure nearest its budget.
