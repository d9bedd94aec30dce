.. ------------------------------------------------------------------------
.. elvs_column-frame-charge.rst   frame charge with large time steps
.. ------------------------------------------------------------------------

Frame charge with large time steps
==================================

1 Symptom
---------

The vdda charge of each frame was ``.meas integ i(vdda)`` over the frame. With largest steps
of 5 ns and more it read 0.05 to 0.22 % below the run with 1 ns at slow_cold (run01, two
frames), in frames whose codes were right, and the SAR cycles carried most of the difference.

2 Cause
-------

``integ`` sums i(vdda) with the trapezoidal rule over the time points. During the
StrongARM's integration the supply current bends over tens of nanoseconds, and points 5 to
50 ns apart cut across that bend. The simulator integrates the circuit's own charges with the
gear method within its error bound, and the trapezoidal sum of the current does not.

3 Fix
-----

A current-controlled current source copies i(vdda) into a 1 pF capacitor to ground, and the
charge of a frame is the difference of that capacitor's voltage at the frame's two ends
(1 V for 1 pC). The capacitor's charge is integrated and error-checked by the simulator like
every other charge. In the run of the final deck (largest step 50 ns, step limit while the
StrongARM evaluates) the trapezoidal sum read 0.057 % and 0.052 % below the 1 ns run for the
two frames, and the capacitor 0.035 % and 0.054 % above it.
