.. ------------------------------------------------------------------------
.. elvs_model-dnl-hit-counts.rst   DNL read low from hit counts
.. ------------------------------------------------------------------------

DNL from hit counts
===================

1 Symptom
---------

The model bench took DNL from the hits of each code on an input ramp of 1/8 LSB steps. A code
1.95 LSB wide, with a DNL of 0.95 and over the limit of 0.9, can be hit 15 times and then reads
+0.875, so the row would pass it. In mismatch sample 2 at tt the hit counts gave 0.125 LSB,
where the transition levels put the largest DNL at -0.141 LSB (code 120), both from the model
bench runs of section 5 of the record on model linearity.

2 Cause
-------

A hit count measures a code's width only to a whole ramp step, and it reads low by up to one
step. The error is 1/8 LSB at 8 steps a code, which is the margin between 0.875 and a failing
code. A finer ramp costs frames in proportion.

3 Fix
-----

DNL is taken from the transition levels of the noise-free model, found by a ramp of 1 LSB steps
and six rounds of bisection, which bracket every transition to 1/64 LSB. The judged figure is
the largest DNL that the brackets allow, so it reads high by at most 1/32 LSB and never low. The
measurement is described in the record on model linearity.
