.. ------------------------------------------------------------------------
.. elvs_model-params-strongarm-step.rst   StrongARM in the shared parameter deck
.. ------------------------------------------------------------------------

StrongARM in the parameter deck
===============================

1 Symptom
---------

In the one transient that gives the model its block parameters, the StrongARM's offset ramp at
tt read a hysteresis of -4.5 mV and an integration time of 6.29 us with a largest step of 5 ns,
so the noise taken from .noise came out at 24 uV against 137 uV from the noise testbench. A
largest step of 1 ns stopped with 'timestep too small' on the ramp's input node sinp at
6.88 us. A step of 2 ns ran through at tt, but the same deck with a smaller bridge in the array
stopped on sinp at 13.96 us. Neither an rshunt of 1 TOhm, 50 Newton iterations a step nor the
trapezoidal method moved that stop, and the input ramp driven without its 2 kOhm source
resistance gave no flip at all.

2 Cause
-------

A 5 ns step spans the whole integration phase, so the latch resolved from the truncation error
and not from the input. With finer steps the shared time axis puts the array's and the taps'
breakpoints into the StrongARM's regeneration, where Newton fails in some draws. The
integration time was also measured on sp alone, which rises only in the cycles where the input
favours its side, so with the ramp below the offset the first rise came 15 cycles late.

3 Fix
-----

The StrongARM's ramp and its noise copy form a second circuit, which the deck sources after the
main transient. The main transient keeps 2 ns and ends with the last trim code's segment. The
integration time is measured on the larger of sp and sn. At tt both decks above then ran
through with a StrongARM step of 0.5 ns, with an offset of 0.00 mV, a hysteresis of 0.24 mV
(one ramp step a cycle), an integration time of 39.5 ns and a noise of 141 uV.

The ten mismatch samples of the trim bench at tt then stopped on sinp in 4 of 10 samples, about
50 ns after the evaluating clock edge while sp or sn regenerated, with the StrongARM circuit
alone at 0.5 ns. A step of 0.2 ns saved those four but lost sample 2 of the model bench, and
a reltol of 1e-3, a 200 Ohm source resistance and the trapezoidal method each still stopped in
one of them. The ramp now drives the StrongARM's inputs as ideal sources, without the 2 kOhm and
4 pF that stand for x and xr, so the input node is no longer solved for. Run alone, all five
failed samples then went through at 0.2 ns and at 0.5 ns with the flips in the same cycles, and
sample 2 flipped in the same cycles as with the source resistance at 0.1 ns. The StrongARM
circuit runs at 0.2 ns, about 2.5 min of a run's 5 min.
