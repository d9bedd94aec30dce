.. ------------------------------------------------------------------------
.. elvs_dac-unlabelled-gate.rst   trim2 switch with an open gate
.. ------------------------------------------------------------------------

Open gate on a trim switch
==========================

1 Symptom
---------

In the DAC boundary-step bench, trim codes 3 and 7 gave the same step (0.73 LSB at tt), so
trim2 had no effect.

2 Cause
-------

The label of trim2 stood 20 units beside the gate pin of its switch, so xschem named the gate
net1 and left it open.

3 Fix
-----

The label was moved onto the pin. The netlist rule of the Makefile now refuses any netlist
that holds an automatic net name (netN), which is how an unlabelled pin shows.
