.. ------------------------------------------------------------------------
.. elvs_dac_array-frame-bridge.rst   boundary step after the frame redraw
.. ------------------------------------------------------------------------

Boundary step after the frame redraw
====================================

1 Symptom
---------

With the array, its switches and the sampling cell redrawn to the common width of 100 um,
the step at the sub-DAC boundary fell from 0.95 to 0.82 LSB at trim code 3, and every
carry into bit 6 fell to 0.76 LSB (dac_step at tt, extracted cells, one run each).

2 Cause
-------

The new edge ports put l on TopMetal1 directly over the bottom plate of trim unit t0, in
the array and again in the switch's upper band. With t0 and t1 on at code 3 their plates
sit on x, so every fF of that overlap adds to the bridge. The even cover of the top-plate
straps and the new riser of l moved the sub-DAC's weight a little further the same way.

3 Fix
-----

l leaves the array at x = 38.9 um on TopMetal1, beside the trim plates, and the switch
brings it there on Metal3 under them. The bridge is now 6.25 um tall instead of 6.33 um.
The array testbench at tt then reads a step error of 0.006 to 0.063 LSB at code 3 over its
10 mismatch samples, and dac_step reads 0.015 LSB (signoff sim, elvs_dac_array.toml array
and elvsarcolumn.toml dac_step, corner tt, extracted cells, commit after this note).
