.. ------------------------------------------------------------------------
.. elvs_sacmp-offset-ramp-timestep.rst   offset ramp stops in the clock buffer
.. ------------------------------------------------------------------------

elvs_sacmp: offset ramp stops in the clock buffer
=================================================

1 Symptom
---------

The offset ramp testbench (``sacmp_offset``) stopped with 'timestep too small' on the internal
node of its kit clock buffer (xbclk.net1) in 10 of 30 mismatch samples at tt and 14 of 30 at
fast_hot, with clock edges of 200 ps and a largest step of 0.5 ns. The nominal run at tt went
through at 0.5 ns, and had stopped the same way at 1 ns.

2 Cause
-------

The clock source's 200 ps edges drive the sg13g2_buf_2 model into steps that ngspice cannot
resolve at the 0.5 ns step limit in some mismatch draws. One failed sample (tt, sample 22),
rerun by hand with 1 ns edges, went through. A rerun of the same sample with 100 Newton
iterations a step and 200 ps edges stopped at the same time as before.

3 Fix
-----

The clock source has 1 ns edges. That cut the failures to 3 of 30 at tt, but 14 of 30 still
stop at fast_hot, so the failed samples stay listed in ``signoff/pending`` (offset_samples) and
the sigma in the mismatch record comes from the samples that ran. A step of 0.2 ns, which the
sacmp testbench uses for its own offset search, was not tried on the 60 samples because of its
run time.
