.. ------------------------------------------------------------------------
.. elvs_core-port-labels.rst   ports of the assembly left unlabelled
.. ------------------------------------------------------------------------

Ports of the assembly left unlabelled
=====================================

1 Symptom
---------

The first elvs_core passed DRC, but its LVS reported that no port had a label on a drawn
shape of the top cell, and the GDS of the top cell held only its boundary.

2 Cause
-------

The placement script looked up each port's label in its leaf with Magic's findlabel, which
leaves the box unchanged when no box has been set yet, so every port was painted and labelled
at an empty box.

3 Fix
-----

The script sets a box before each findlabel and stops with an error when the box has not
moved, so a label that a leaf lacks fails the build instead of leaving a port out.
