.. ------------------------------------------------------------------------
.. elvs_ctrl-logic-bench-exit.rst   planted logic fault read as a crash
.. ------------------------------------------------------------------------

Logic bench exit status
=======================

1 Symptom
---------

In the clean-clone CI run the planted correction-constant fault was not counted as caught.
The logic bench printed failures = 2, but the sign-off took no value from it.

2 Cause
-------

The bench script exited with status 1 whenever a testbench found failures, as make test wants.
The sign-off reads a non-zero exit as a crash and voids the bench's figures, and a crash is no
catch. With that fixed, the second CI run still voided the figure, because the testbench ended
with $fatal after printing failures = 2, and the sign-off reads a FATAL line the same way.

3 Fix
-----

In its sign-off modes the script exits 0 once every testbench has printed its figure, so the
row judges failures, and the column and reset testbenches end with $finish after their
figures. A testbench that does not finish or prints no figure still exits 1, and
make test still fails on any failure.
