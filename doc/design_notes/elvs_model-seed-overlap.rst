.. ------------------------------------------------------------------------
.. elvs_model-seed-overlap.rst   noise seeds shared between samples
.. ------------------------------------------------------------------------

Model noise seeds
=================

1 Symptom
---------

The model's noise draws of neighbouring mismatch samples were not independent. The placing
run of sample n drew the same streams as the offset frames of sample n + 1, and its readings
run the same as the placing run of sample n + 1.

2 Cause
-------

The model bench seeded sample n with n + 1, and the trim runs added 0, 1 and 2 to that seed,
so the seeds of two neighbouring samples overlapped in two of three runs.

3 Fix
-----

Each sample owns 16 seeds, 16 n + 1 to 16 n + 16, and each model run of the sample takes its
own (offset frames, placing, readings, then one for each run of the DNL measurement). A
tcltest case checks that no two runs of samples 0 to 30 share a seed.
