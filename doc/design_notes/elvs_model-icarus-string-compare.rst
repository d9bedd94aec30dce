.. ------------------------------------------------------------------------
.. elvs_model-icarus-string-compare.rst   noise switch refused a matching value
.. ------------------------------------------------------------------------

Noise switch compare
====================

1 Symptom
---------

The column testbench around the model stopped with "+noise=0, but this bench runs with
noise 0".

2 Cause
-------

Icarus 13 gives the wrong result for a string compared with a ternary of two string
literals, so the check in set_noise was always true.

3 Fix
-----

set_noise compares the plusarg with its own literal in each branch.
