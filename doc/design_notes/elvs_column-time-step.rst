.. ------------------------------------------------------------------------
.. elvs_column-time-step.rst   largest time step of the column testbench
.. ------------------------------------------------------------------------

Column time step
================

1 Symptom
---------

The column testbench reported about 113 s a frame at tt, and the column at three corners was
most of the CI time. A frame of 10 us had about 15,900 time points.

2 Cause
-------

The deck ran ``.tran 1n`` with no largest step, so ngspice limited every step to 1 ns. In the
19 cycles of a frame in which only the clock and the ramp move (coarse, idle and part of track)
each cycle took about 407 points, of which about 310 only filled the 1 ns limit. Together they
held half of the frame's points. The points that the error control needs are those of the clock
edges and of the SAR cycles, where the DAC settles and the StrongARM regenerates.

3 Fix
-----

The deck sets a largest step of 50 ns (``.tran 1n STOP 0 50n uic``). A quiet cycle then takes
about 107 points, nearly all at its two clock edges, and a frame about 6,900 instead of 15,900.
The CPU time of a frame fell from 137.6 s to 94.9 s, less than the points, because the
remaining points are the hard ones (more Newton iterations and rejected steps each). On one
frozen netlist at tt the 20 codes and the five offset-frame codes came out exactly as with 1 ns,
and the supply charge of each frame agreed within 0.1 %. Largest steps of 20 ns and 100 ns gave
nearly the same point count, because after each source corner ngspice starts again from a short
step.

Each clock edge of 1 ns then still took about 35 short steps while the clock buffer switched.
With 100 ps edges, delayed so that their 50 % points stay in place, a frame took 13 % less CPU
time and the codes of the same deck were unchanged.
