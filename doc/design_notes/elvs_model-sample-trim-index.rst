.. ------------------------------------------------------------------------
.. elvs_model-sample-trim-index.rst   sampling weight of the wrong trim code
.. ------------------------------------------------------------------------

Sampling weight of the trim code
================================

1 Symptom
---------

Once elvs_sample took one weight on x for each trim code, the model bench at tt (nominal, no
mismatch) read a DNL of 0.625 LSB against 0.125 LSB before, with codes of half width at the
coarse bin edges near 0.447 V and 0.497 V. The same input converted to codes one apart
depending on the input of the frame before it.

2 Cause
-------

The weight was indexed by an automatic function that returned {t2, t1, t0}. In frames after
the first, Icarus 13 used the weight of trim code 0 (0.48997 against 0.48826 for code 3) for
x's share of the sample, 124 uV low on x at 0.447 V, which moved the SAR code by one LSB
against the neighbouring window.

3 Fix
-----

The trim code is a continuous net of the module, and the weight and the reset noise are
indexed by that net, which is in the sensitivity list of x. The input at 0.447 V then converts
to the same code after any earlier input, and the 40 inputs from 0.4460 V to 0.4476 V step
through codes 631 to 634 about ten inputs a code.
