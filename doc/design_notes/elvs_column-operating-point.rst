.. ------------------------------------------------------------------------
.. elvs_column-operating-point.rst   column runs start from zero
.. ------------------------------------------------------------------------

Column operating point
======================

1 Symptom
---------

In the first column run at tt (twenty inputs, one run each), twelve runs stopped with
"Transient op failed, timestep too small" after gmin and source stepping had failed. The
others converged only through the transient fallback.

2 Cause
-------

At time zero the logic holds every switch in its reset state before its first edge, so x, xr,
l and the trim plates see only capacitors and off transistors, and the StrongARM latch has more
than one solution. The operating point is then nearly singular, and whether ngspice finds one
depends on small changes such as the input level.

3 Fix
-----

The column testbench starts the transient from zero (``uic``) and holds reset over two rising
and one falling clock edge, so every node settles before cycle 0. The block benches keep their
operating points.
