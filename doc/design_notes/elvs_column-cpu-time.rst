.. ------------------------------------------------------------------------
.. elvs_column-cpu-time.rst   frame time taken from wall time
.. ------------------------------------------------------------------------

Frame CPU time
==============

1 Symptom
---------

On a loaded machine a column run at tt gave a frame time of about 355 s, while its ngspice
process had used about 155 s of CPU time a frame.

2 Cause
-------

frame_cpu_s was ngspice's "Total analysis time", which ngspice 45 takes from the wall clock.
It grows with every other process on the machine.

3 Fix
-----

Each run's shell writes its ``times`` to cpu.log after ngspice ends, and frame_cpu_s is the
user and system time of ngspice divided by the frames simulated. A missing or unreadable
cpu.log fails the run. The figure still depends on how busy the machine's caches and memory
are, so a comparison of settings runs both decks at the same time.
