.. ------------------------------------------------------------------------
.. elvs_sacmp-pair-width.rst   input pair width against the leakage of x
.. ------------------------------------------------------------------------

elvs_sacmp: input pair width and the leakage of x
=================================================

1 Symptom
---------

Once the l reset no longer leaked, the droop bench still showed x losing 14.7 pA at
fast_hot when x was held 73 mV above vcm (window 6 at midcode, with vin at vcm), against
the 10 pA budget of x (schematic,
``signoff sim signoff/elvsarcolumn.toml droop --corner fast_hot``).

2 Cause
-------

An operating point at fast_hot with x forced to 0.448 V put 11.9 pA into the gate of the
inp device and 2 pA out of the two on trim switches into x. In reset the drains of the pair
sit at vss, so the gate-drain overlap carries the gate voltage, and its tunnelling current
grows with the width of the device and steeply with x. The pair was 12 um by 1.5 um.

3 Fix
-----

The pair is 6 um by 2 um (12 um2). The same operating point then gives 5.7 pA on the gate
of inp, and the droop bench reads 7.8 pA on x in window 6 and 8.5 pA in window 0. The
smaller pair raises the noise and the offset. The table below gives the sacmp bench
figures (schematic, ``signoff sim signoff/elvsarcolumn.toml sacmp --corner CORNER``). The
noise of the earlier pair is that of the last recorded sign-off run.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Figure
     - tt
     - slow_cold
     - fast_hot
   * - noise_uv, 12 x 1.5 um
     - 113.3
     - 81.2
     - 148.7
   * - noise_uv, 6 x 2 um
     - 136.9
     - 98.1
     - 180.8
   * - offset_sigma_mv, 6 x 2 um
     - 0.80
     - 0.75
     - 0.95
   * - t_decide_ns, 6 x 2 um
     - 55.9
     - 94.2
     - 44.1

The noise stays under the specification's 400 uV and the architecture's 200 uV, and the
offset under the 1.2 mV budget. At the converter's input the noise bench now reads 0.757,
0.551 and 0.98 LSB rms at tt, slow_cold and fast_hot
(``signoff sim signoff/elvsarcolumn.toml noise --corner CORNER``, schematic), against 0.641,
0.470 and 0.834 LSB with the earlier pair in the last recorded sign-off run. The limit is 1.5 LSB. The stretch goal of 0.8 LSB
is still met at tt and slow_cold and was already missed at fast_hot.
