.. ------------------------------------------------------------------------
.. elvs_model-params-operating-point.rst   block-parameter deck fails its operating point
.. ------------------------------------------------------------------------

Operating point of the block-parameter deck
===========================================

1 Symptom
---------

Once elvs_dac_switch and elvs_sample were extracted, the block-parameter deck of the model
failed in mismatch samples 2 and 4 of the model bench and sample 2 of the trim bench at tt, in
the clean-clone CI run of the commit that first drew them. ngspice gave up on the operating
point before the transient ('Transient op failed, timestep too small', trouble with node wvrl
at the initial time point) after gmin and source stepping. Every other run of the deck also
needed source stepping, and the samples before the cells were drawn had passed.

2 Cause
-------

The deck holds four DAC instances, the tap multiplexer and three coarse comparators at their
switching points, with x, l and the trim nets of the DAC left floating wherever a switch is
off. The extracted devices carry Magic's junction areas and no estimated layout parasitics, and
in some mismatch samples Newton no longer found a solution from the supplies alone.

3 Fix
-----

The transient of the deck now starts from zero (uic), as the column testbench does. x is held
in reset for its first 300 ns and the taps settle within the first clock, before any reading.
On sample 1 the printed DAC weights moved by 3.5 uV at most against the run with an operating
point, under 0.4 % of the smallest bit weight on x, and the coarse trip errors by 0.1 mV at most. Sample
2 then ran through.
