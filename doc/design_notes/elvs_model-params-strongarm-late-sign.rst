.. ------------------------------------------------------------------------
.. elvs_model-params-strongarm-late-sign.rst   crossing read before the latch turns
.. ------------------------------------------------------------------------

Crossing read before the latch turns
====================================

1 Symptom
---------

In the clean-clone CI run of commit 7515c5f, with the drawn StrongARM extracted, the model
bench stopped at fast_hot in mismatch sample 10 because the two levels around the offset read
sp - sn of one sign (0.0500 and 0.0043 V), so the dnl and missing-code rows had no value there.

2 Cause
-------

The level next to balance decided low, but at the fixed read time its sp - sn still had the
sign of the other level. The extracted cell regenerates more slowly than the schematic, so a
level this close to balance turns only after the read.

3 Fix
-----

Such a level is taken as the crossing itself, since it lies within the fine step of
0.25 mV of it. The model bench at fast_hot over its 10 samples then met both rows, with a DNL
of 0.359 LSB at worst and no missing code (signoff sim, corner fast_hot, 10 samples,
extracted cells, the commit of this note).
