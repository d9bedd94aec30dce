.. ------------------------------------------------------------------------
.. elvs_model-run-time.rst   model runs over their CPU budget
.. ------------------------------------------------------------------------

Model run time
==============

1 Symptom
---------

Two model runs in Icarus took more than the 18 s of CPU time that a run may take. In
mismatch sample 2 at tt, with the machine loaded, /usr/bin/time gave the user times below.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - Run
     - Frames
     - CPU (s)
   * - trim, offset frames
     - 16
     - 0.09
   * - trim, placing
     - 2,048
     - 3.57
   * - trim, readings at 8 trim codes
     - 16,384
     - 21.57
   * - linearity ramp, 1/8 LSB steps
     - 16,794
     - 18.86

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
did not change. The readings run then took 8.6 s and the placing run 1.2 to 1.8 s. The DNL
measurement of the record on model linearity replaces the ramp by seven runs of about 2,050
frames, each 1.0 to 1.7 s.
