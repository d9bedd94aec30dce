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

3 First fix, at tt
-----------------

A largest step of 50 ns (``.tran 1n STOP 0 50n uic``) was tried first. A quiet cycle then takes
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

4 slow_cold
-----------

With a largest step of 50 ns and clock edges of 100 ps, the first run of the whole column at
slow_cold stopped with 'timestep too small' in the SAR phase of its second frame, and with
edges of 1 ns another run stopped the same way. The failures fall in the StrongARM's
regeneration after a falling clock edge (for example at cycle 22.74 of a frame at 0.487 V),
where the latch is stiff at -40 C. The same run (run01 of the slow_cold corner, inputs 0.487
to 0.685 V) was then taken with a largest step of 20 ns and of 10 ns, and both stopped at the
same place. With 1 ns it ran through, as every corner did before the change. The deck therefore
keeps a largest step of 1 ns and clock edges of 1 ns, and the frame time is the one of section 1.

The cause was found later in the StrongARM's long integration at slow_cold, and the deck now
runs with a largest step of 50 ns, clock edges of 100 ps and a step held near 1 ns while the
StrongARM evaluates (design note "Column time step while the StrongARM evaluates").
