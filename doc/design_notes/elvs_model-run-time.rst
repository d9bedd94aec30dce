.. ------------------------------------------------------------------------
.. elvs_model-run-time.rst   model runs over their CPU budget
.. ------------------------------------------------------------------------

Model run time
==============

1 Symptom
---------

Two model runs in Icarus took about as much CPU time as the 18 s that a run may take, or more.
In mismatch sample 2 at tt, with the machine loaded, /usr/bin/time gave the user times below
for the runs of commit 9172bc1. The second column was measured later, side by side with the
runs of the fix.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Run
     - Frames
     - CPU (s)
     - CPU (s), side by side
   * - trim, offset frames
     - 16
     - 0.09
     - 0.06
   * - trim, placing
     - 2,048
     - 3.57
     - 2.30
   * - trim, readings at 8 trim codes
     - 16,384
     - 21.57
     - 17.84
   * - linearity ramp, 1/8 LSB steps
     - 16,794
     - 18.86
     - 17.74

2 Cause
-------

The driver moved the ramp 32 times a clock, and each step woke the coarse comparator's model.
The logic samples the coarse trip only at rising edges, so 31 of the 32 steps changed nothing
and took half the run time. Of the rest, the logic and the driver take about 0.23 ms a frame
and the analog models about 0.4 ms, and neither can be cut in the driver.

3 Fix
-----

The driver moves the ramp once a clock, 1 ps before each edge, to the value that the edge saw
before. The codes of the readings and ramp stimuli of sample 2 were compared frame by frame and
did not change. Side by side with the second column above, the readings run then took 8.0 s and
the placing run 1.1 s, and the seven runs of the DNL measurement of the record on model linearity,
about 2,050 frames each, took 0.85 to 1.07 s each.
