.. ------------------------------------------------------------------------
.. elvs_ctrl-meas-redirect.rst   comparisons in ngspice control lines
.. ------------------------------------------------------------------------

Comparisons in control lines
============================

1 Symptom
---------

The first check line of the smoke deck, ``let errors = errors + (abs(code_frame2 - 321) > 0.01)``,
made ngspice report ``ambiguous output redirect`` and left empty files named ``0.01)`` and
``1)`` in the folder it ran from.

2 Cause
-------

In the ngspice control language ``>`` and ``<`` redirect the output of a command, even inside
a let expression.

3 Fix
-----

The deck uses the relational operators ``gt`` and ``lt``.
