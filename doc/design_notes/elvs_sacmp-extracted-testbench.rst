.. ------------------------------------------------------------------------
.. elvs_sacmp-extracted-testbench.rst   StrongARM testbench on the drawn cell
.. ------------------------------------------------------------------------

StrongARM testbench on the drawn cell
=====================================

1 Symptom
---------

With elvs_sacmp drawn, the sacmp testbench and the noise testbench, which runs its deck,
stopped on the extracted cell, and the StrongARM noise row could not be judged.

2 Cause
-------

The deck read the gate current and the gm of the input pair and shifted the threshold of
named devices, and extraction renumbers the devices. Its decisions on steps of 100 uV and
20 uV also did not flip against the drawn cell's own offset of about 0.28 mV.

3 Fix
-----

The gate current is read through a 0 V source in series with the inp input, at the operating
point, because in transient the kick of the pair's overlap capacitance does not cancel over a
cycle. The offset section keeps only the bisection of the cell as drawn, and the estimate of
the random offset from threshold shifts is left to the mismatch samples of the offset
testbench. The input steps are 2 mV and 1 mV, and the noise estimate no longer reads gm.
At tt the deck then gives 133.9 uV of StrongARM noise and a drawn offset of -0.280 mV, and the
noise testbench at fast_hot gives 0.998 LSB rms for the column (signoff sim, extracted cells,
in the working tree just before commit 3f6dcd4, whose change to the gate-current measure does
not touch these figures).
