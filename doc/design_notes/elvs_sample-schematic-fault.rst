.. ------------------------------------------------------------------------
.. elvs_sample-schematic-fault.rst   Cs fault after the cell was drawn
.. ------------------------------------------------------------------------

Planted Cs fault of the drawn sampling cell
===========================================

1 Symptom
---------

In the clean-clone CI run of the commit that first drew elvs_sample, the planted fault that
gives Cs 8 units instead of 32 in the schematic was no longer caught. The noise row read 0.753,
0.548 and 0.990 LSB rms with and without it.

2 Cause
-------

Once a cell is drawn, every bench of the column simulates its extracted layout. A slip in the
schematic alone no longer reaches any simulation and shows only as an LVS mismatch.

3 Fix
-----

The fault stays planted against the noise row and is listed in ``signoff/pending`` as a miss.
The same patch is also planted in the array configuration, whose LVS compares elvs_sample with
its schematic. A second fault, sample_cs_drawn_units, draws Cs as 8 units in the layout and
the schematic together, so that LVS passes. It gave 1.942 LSB rms at tt against the limit of
1.5 (`signoff sim signoff/elvsarcolumn.toml noise --corner tt` on the patched copy).
