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
1.08 V (8.8 pA) is the figure nearest its budget. Passives against transistors (resistor and capacitor corners
opposite to the MOS corner) were not run; that case stays in ``signoff/pending``.
