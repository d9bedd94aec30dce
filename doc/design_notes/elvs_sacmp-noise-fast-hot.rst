elvs_sacmp: input noise at fast_hot
===================================

1 Symptom
---------

The first cut's noise estimate was 614 uV rms at fast_hot, above the
specification's 400 uV and three times the 200 uV budget (schematic, run sacmp
at fast_hot).

2 Cause
-------

The pair of 2 um x 4 um ran at a gm/Id of about 5 at the fast_hot tail current,
and 40 fF on each drain ended the integration after 22 ns. The input-referred
noise of an integrating StrongARM varies as 4 kT gamma / ((gm/Id) C V), with V
the drain swing at which the cross-coupled pair takes over, so both factors
were small.

3 Fix
-----

The pair is 12 um x 1.5 um with two fingers (gm/Id of 12 at fast_hot and 23 at
slow_cold in evaluation), and each drain carries a 9.5 um x 9.5 um MIM of
135 fF. The tail source of 0.5 um x 2 um is the only current limit. The
decision time at slow_cold rose to 84 ns, and the noise at fast_hot fell to
about 150 uV rms.

The estimate itself was also changed. The input-referred density of the frozen
copy is now weighted by |sinc|^2 of the integration window and integrated from
1 kHz, so the flicker noise is counted. Above 5 MHz the gain is taken as the
ideal integrator, because the gate-drain feedthrough of the pair otherwise lifts
the apparent gain and hides noise. The chokes that hold the frozen bias are
raised to 1 GH for .noise, because at 1 H they resonated with the drain
capacitance near 0.4 MHz. noise_gamma, the white density against 8 kT/gm of the
pair, is printed as a check that the devices make noise (about 1.35).
