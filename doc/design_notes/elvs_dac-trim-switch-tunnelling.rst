.. ------------------------------------------------------------------------
.. elvs_dac-trim-switch-tunnelling.rst   gate current of the trim switches
.. ------------------------------------------------------------------------

Gate current of the trim switches on x
======================================

1 Symptom
---------

The droop bench (window 0 at midcode, x 75 mV under vcm, 8.4 us of hold) showed 171 pA leaving
x at fast_hot with trim code 3, against a budget of 10 pA, and a droop of 1.97 LSB at the input.
With trim code 0 the same bench read 11.6 pA.

2 Cause
-------

An on trim switch has its gate at vdda and its channel at x, so its gate tunnelling current
flows into x. The two on switches of code 3 (1 um by 0.13 um each) carried almost all of it.
Longer thin-oxide devices made it worse (1751 pA with 0.5 um by 1 um), and a thick-oxide switch
stopped conducting at slow_cold (the boundary step fell back to that of code 0).

3 Fix
-----

The three series trim switches are minimum thin-oxide devices (0.15 um by 0.13 um). They only
charge a few femtofarads, so their resistance does not matter. That left 29.8 pA on x, of which
about 12 pA was the subthreshold current of the 10 um x reset switch, which sees the 75 mV
between x and vcm. The x and xr resets are now equal 1 um by 0.26 um devices, which still
settle x in about 40 ns of the 781 ns of tracking. The same bench then reads 17.7 pA on x and
11.4 pA on xr at fast_hot, most of it the StrongARM's gate current, which both nodes share, and
a droop of 0.31 LSB between them. x is still over its 10 pA budget, so the case stays listed.
