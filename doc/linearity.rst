.. ------------------------------------------------------------------------
.. linearity.rst   static DNL and missing codes of the real-number model
.. ------------------------------------------------------------------------

Model linearity
===============

1 Measurement
-------------

The model bench takes the static DNL and the missing codes of the real-number model from its
transition levels. The model runs with noise off, with the block parameters that the same bench
simulated at its corner and mismatch sample, and at the trim code that the trim procedure picks
from the same model with noise on. The transition into code k is the input at which the output
first reaches k.

Round 0 converts a ramp of 1 LSB steps from 0.19 to 1.01 V (2,101 inputs). Every transition into
codes 1 to 2047 then lies between two neighbouring inputs of the ramp, its bracket. Each later
round converts the middle of every bracket and keeps the half that holds the transition, and
brackets with the same ends share one input. After the six rounds of the bench every bracket is
1/64 LSB wide or less. Each round is one run of the model in Icarus, which starts with a reset
and the offset frame, so a measurement takes seven runs and about 14,400 frames.

The DNL of code k, for k from 1 to 2046, is the distance from transition k to transition k + 1
in LSB, less 1. The judged figure dnl_lsb is the largest magnitude that the two brackets allow,
taken from the widest and the narrowest width that fit in them. It reads high by at most
1/32 LSB and never reads low. A code is missing when no frame of the measurement reads it.
Every code wider than a bracket is read at the upper end of its lower bracket, so a missing code
is at most 1/64 LSB wide and has a DNL of -1.

The bench prints the figures below.

.. list-table::
   :header-rows: 1
   :widths: 24 76

   * - Figure
     - Meaning
   * - trim_code
     - trim code picked by the trim procedure on the model with noise on
   * - ramp_frames
     - inputs converted by the measurement, all rounds
   * - ramp_rounds
     - bisection rounds after the ramp
   * - dnl_code
     - code of the largest DNL bound
   * - dnl_lsb
     - largest DNL magnitude over codes 1 to 2046 that the brackets allow (LSB)
   * - missing_codes
     - codes of 0 to 2047 that no frame read

Two files go with the figures. transfer.csv holds every input converted and its code, in input
order. linearity.csv holds, for codes 1 to 2046, the DNL from the middles of the brackets, which
lies within 1/64 LSB of the true one, and the INL as the error of the code's lower transition
against 0.2 V + (k - 1/2) LSB.

2 Checks
--------

The measurement fails, and the bench prints no dnl_lsb and exits with status 1, in each of the
cases below.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Case
     - Reason
   * - a frame with valid wrong, low in a convert frame or high in the offset frame
     - the codes would not be those that the logic signals as valid
   * - a frame missing, out of input order, at another trim code, or with a code outside 0 to 2047
     - the codes cannot be matched with their inputs
   * - a round whose offset frame code differs from that of round 0
     - the rounds would not measure one transfer
   * - a code lower than the code of a lower input, over the probes of all rounds
     - the transfer is not monotonic, so transition levels do not define its DNL
   * - a code other than 0 at 0.19 V or other than 2047 at 1.01 V
     - a transition outside the ramp leaves the DNL of its codes undecided

The model is monotonic by design, and the monotonic check is there so that a transfer that is
not monotonic shows up. A dip that the bisection reaches fails the run with both inputs and
codes. A dip that covers a step of the ramp of round 0 hides the code below it from every
bracket, so that code reads as missing and its lower neighbour about 2 LSB wide.

The known answers of tests/model.test drive the measurement with synthetic transfers: an ideal
one, a code 1.95 LSB wide beside one 0.05 LSB wide, the larger of two unequal errors in either
order and sign, one and two missing codes, a transfer 3 LSB high, dips of 2 LSB and of 0.08 LSB,
transfers that start or end outside the ramp, and garbled, short or inconsistent runs.

3 Seeds
-------

Mismatch sample n owns the seeds 16 n + 1 to 16 n + 16 of the model's noise, and every model run
of the sample takes its own seed, as the table below gives. The trim bench and the model bench
give a sample the same seeds, so both pick the same trim code. The seeds of the linearity runs do
not change their codes, because those runs have noise off.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Run
     - Seed
   * - trim procedure, offset frames
     - 16 n + 1
   * - trim procedure, placing
     - 16 n + 2
   * - trim procedure, readings at 8 trim codes
     - 16 n + 3
   * - linearity, round r (0 to 6)
     - 16 n + 4 + r

4 Run time
----------

The CPU times below are the user times that /usr/bin/time gave for each model run of mismatch
sample 2 at tt. The runs of the measurement at commit 1b16bef and of the hit-count ramp at commit
9172bc1 were made side by side on the loaded machine, from the stimulus files that the benches
had written, so the two columns compare. The driver of commit 1b16bef moves the ramp once a
clock instead of 32 times, which changed no code of any frame.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Run
     - Frames, 9172bc1
     - CPU (s), 9172bc1
     - Frames, 1b16bef
     - CPU (s), 1b16bef
   * - trim procedure, offset frames
     - 16
     - 0.06
     - 16
     - 0.08
   * - trim procedure, placing
     - 2,048
     - 2.30
     - 2,048
     - 1.07
   * - trim procedure, readings
     - 16,384
     - 17.84
     - 16,384
     - 8.02
   * - linearity, hit-count ramp of 1/8 LSB steps
     - 16,794
     - 17.74
     -
     -
   * - linearity, ramp and six rounds (seven runs)
     -
     -
     - 14,372
     - 6.45, at most 1.07 a run

Every run takes less than the 18 s allowed. The model bench runs the trim procedure and the
measurement, 15.6 s of Icarus in all, and the trim bench runs the trim procedure alone, 9.2 s.
The trim procedure's own Python adds about 4 s to each, because its readings file is replayed by
a search over every logged reading.

5 Results at tt
---------------

The new figures come from ``signoff sim signoff/elvsarcolumn.toml model --corner tt --samples 10
-j 1`` and the same command for the trim bench, both at commit 1b16bef. The cells elvs_dac_array,
elvs_dac_switch and elvs_sample are their extracted layouts, elvs_sscmp, elvs_mux and elvs_sacmp
are schematics, and every figure is from the real-number model with the block parameters of its
own sample. The old figures come from bench/model.tcl of commit 9172bc1, run by hand with
tclsh on the block parameters that the new runs printed for each sample. The deck gave the same
parameters in every run of a sample, and for samples 1 to 3 the old figures also came from
``signoff sim signoff/elvsarcolumn.toml model --corner tt`` at commit 9172bc1. The table gives
the figures of each sample.

.. list-table::
   :header-rows: 1
   :widths: 10 14 14 14 16 16 16

   * - Sample
     - Trim code
     - dnl_lsb, old
     - dnl_lsb, new
     - Code of new dnl_lsb
     - missing_codes, old and new
     - boundary_step_err_lsb, old and new
   * - 1
     - 3
     - 0.2500
     - 0.2188
     - 1210
     - 0
     - 0.0377
   * - 2
     - 3
     - 0.1250
     - 0.1562
     - 120
     - 0
     - 0.0187
   * - 3
     - 3
     - 0.1250
     - 0.1562
     - 566
     - 0
     - 0.0007
   * - 4
     - 3
     - 0.1250
     - 0.1406
     - 1897
     - 0
     - 0.0080
   * - 5
     - 3
     - 0.2500
     - 0.2656
     - 579
     - 0
     - 0.0725
   * - 6
     - 3
     - 0.2500
     - 0.2344
     - 1086
     - 0
     - 0.0012
   * - 7
     - 3
     - 0.1250
     - 0.1563
     - 1793
     - 0
     - 0.0324
   * - 8
     - 3
     - 0.2500
     - 0.2187
     - 1789
     - 0
     - 0.0384
   * - 9
     - 3
     - 0.2500
     - 0.2031
     - 377
     - 0
     - 0.0505
   * - 10
     - 3
     - 0.2500
     - 0.2344
     - 1333
     - 0
     - 0.0241

The worst DNL over the 10 samples is 0.2656 LSB in sample 5 against the limit of 0.9, where the
hit counts gave 0.25. No sample has a missing code. The largest DNL from the bracket middles in
linearity.csv is -0.2500 LSB at code 67 of sample 5, within the 1/32 LSB by which the bound may
read high. Every sample picks trim code 3 with the new seeds as with the old, so the boundary
step error is unchanged, with 0.0725 LSB at worst against the limit of 0.5.

The locked rows also take the 10 samples at slow_cold and fast_hot, which were not run with the
new measurement. The model bench ran once at each of those corners without mismatch
(``signoff sim signoff/elvsarcolumn.toml model --corner slow_cold --samples 0``, and the same at
fast_hot, commit 1b16bef). Both picked trim code 3 and read no missing code, with a dnl_lsb of
0.1094 LSB at slow_cold (code 254) and 0.1250 LSB at fast_hot (code 639), where the hit counts
had given 0.125 LSB at both.

The measurement was also run by hand on the model itself with a planted weight error. The block
parameters of sample 2 at tt were taken with the weight of bit 4 at trim code 3 raised by 6.1 %,
so that the boundary step from bits 0 to 3 to bit 4 is 1.95 LSB, and model::linearity was called
from tclsh at trim code 3 (commit 58ce0c6). It read a dnl_lsb of 1.0 at code 28 and 19 missing
codes, and the 64 codes where bit 4 takes over from bits 0 to 3 read +0.94 to +0.95 in
linearity.csv. The codes where bit 5 or a higher bit takes over from bits 0 to 4, every 32 codes, then
step about 0.97 LSB short, so 19 of them have no width and 41 lie from 1/64 to 1/8 LSB wide. The hit counts of the old ramp of 1/8 LSB
steps, on the same parameters, read a DNL of 1.0 and 39 missing codes, because they also count
as missing some of the codes narrower than one ramp step.
