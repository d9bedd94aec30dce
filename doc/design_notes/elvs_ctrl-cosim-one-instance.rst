.. ------------------------------------------------------------------------
.. elvs_ctrl-cosim-one-instance.rst   one Icarus instance a run
.. ------------------------------------------------------------------------

One co-simulated instance a run
===============================

1 Symptom
---------

A copy of the smoke deck with two elvs_ctrl_cosim instances warned of a duplicate
cm_irreversible() value for the second instance and ended in a segmentation fault.

2 Cause
-------

The Icarus shim passes its context to the VPI module through a static variable, and every
instance opens the same libvvp, whose simulation state is global to the process. A second
d_cosim instance of simulation "ivlng" therefore overwrites the first.

3 Fix
-----

A deck holds at most one elvs_ctrl_cosim. Columns converted side by side run in separate
ngspice runs, each with its own folder.
