.. ------------------------------------------------------------------------
.. params.rst   block-parameter deck of the real-number model
.. ------------------------------------------------------------------------

Block-parameter deck
====================

1 Deck
------

The real-number model takes its parameters from one ngspice deck of block testbenches, which
scripts/params.tcl writes into a run folder, runs on one thread and reads. The column
testbench runs it once a corner, and the model and trim benches once a corner and mismatch
sample, with the cells of the bench's configuration (elvs_dac_array, elvs_dac_switch and
elvs_sample extracted). bench/params.sp holds the weight testbench and its control lines. It
sources four circuits of its own, each with its own transient or analysis, so that no part
runs longer or at a finer step than it needs. The files and their analyses are listed below.

.. list-table::
   :header-rows: 1
   :widths: 26 30 44

   * - File
     - Cells
     - Analysis
   * - bench/params.sp
     - elvs_sample, elvs_dac_switch, elvs_dac_array, elvs_sacmp on x
     - one transient of 300 ns for the injection, 89 AC analyses at 100 kHz
   * - bench/params_taps.cir
     - elvs_mux, elvs_dac_switch, elvs_dac_array
     - transient of 5.2 us from zero, largest step 2 ns
   * - bench/params_coarse.cir
     - three elvs_sscmp, kit buffers on the controls
     - transient of 9.8 us from zero, largest step 2 ns
   * - bench/params_strongarm.cir
     - elvs_sacmp
     - transient at a largest step of 0.2 ns, paused once a clock
   * - bench/params_noise.cir
     - elvs_sacmp frozen in evaluation
     - .noise from 1 kHz to 10 GHz

ngspice's notes reach the log unbuffered and can split a line of its own output, so every
figure is appended to params.out in the run folder, and run.log is only searched for errors.

2 Figures
---------

The deck prints the figures below into params.out. params::collect derives the rest, and
params::write gives the model all of them as params.txt. The model reads the names marked
"model".

.. list-table::
   :header-rows: 1
   :widths: 30 12 58

   * - Name
     - Use
     - Meaning
   * - dac_w<bit>_t<code>
     - model
     - weight on x of plate bit (0 to 8) at trim code (0 to 7), per volt of the plate
   * - dac_wtot_t<code>
     - model
     - weight on x of vrl and vrh moved together, all bits on vrl
   * - sample_ws_t<code>
     - model
     - weight on x of the sampling cell's bottom plate under the hold
   * - sample_ws
     - print
     - mean of sample_ws_t0 .. 7, whose inverse the model bench prints as attenuation
   * - sample_inj_v
     - model
     - x less its replica xr 90 ns after the reset falls, trim code 3
   * - sample_cs_f
     - derived
     - charge per volt that vref0 drives into the sampling cell with x in reset
   * - sample_ktc_t<code>
     - model
     - sampled reset noise on x, sqrt(2 k T ws / Cs) with that code's weight
   * - mux_vrl_err_w<k>, mux_vrh_err_w<k>
     - model
     - vrl and vrh less their taps at the first SAR decision in window k (0 to 15)
   * - ss_trip_err<i>, ss_trip_fast_err<i>
     - derived
     - ramp level at the coarse trip less the input, at the column's slope and at twice it
   * - ss_trip_vin<i>, ss_offset_v<i>, ss_delay_s<i>
     - model
     - input (0.3, 0.6, 0.9 V), and the comparator's offset and delay there
   * - sa_flip_up_v, sa_flip_down_v
     - derived
     - x - xr at the up crossing (after low decisions) and the down crossing (after high ones)
   * - sa_offset_v
     - model
     - mean of the two crossings
   * - sa_hysteresis_v
     - print
     - up crossing less down crossing
   * - sa_beyond
     - flag
     - 0, or +1 and -1 when the offset lies above or below the span of +-4 mV
   * - sa_t_int_s
     - derived
     - clock edge to the larger of sp and sn at 0.2 V, first staircase cycle
   * - sa_noise_v
     - model
     - StrongARM input noise in the integration window of sa_t_int_s

When sa_beyond is not 0, the offset and both crossings are the span's end (+-4 mV) and the
hysteresis is 0. The flag goes into params.txt with the other figures.

3 Testbenches
-------------

3.1 DAC weights and sampling
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The array, its switches, the sampling cell and the StrongARM's input load x as in the column,
with vrl and vrh through 1 kOhm of rppd. Every control is a DC source, altered between the
analyses. Each weight is the real part of x's response at 100 kHz to an AC drive of 1 V on one
source, after the operating point of its own switch setting: vrh with bit i alone on vrh
(dac_w), vrl and vrh together with every bit on vrl (dac_wtot), and vref0 under the hold
(sample_ws), for each trim code. x, xr and l float once their reset is released, so each has
1 MOhm to vcm for the operating point and 1e18 Ohm in AC, and the StrongARM's leakage-held
nodes get .nodeset guesses. Cs is the imaginary part of the vref0 source's current over 2 pi f,
with x in reset. The injection is a transient from the operating point with x in reset, which
falls at 200 ns and is read at 290 ns, with the bias resistors opened.

3.2 Tap settling
~~~~~~~~~~~~~~~~

Each window takes one clock of 312.5 ns. Its clock starts with window 5 selected and x in
reset, the reset falls at 0.2 clock, window k and the midcode are set at 0.4 clock, and vrl and
vrh are read half a clock later, at the SAR's first decision. The taps come through 1 kOhm of
rppd, and the run starts from zero with 200 ns to settle before window 0.

3.3 Coarse trip
~~~~~~~~~~~~~~~

Three comparators at 0.3, 0.6 and 0.9 V (each behind 10 kOhm of rppd and 1 pF, as the pixel
line) share one ramp source, each through its own 500 Ohm of rppd. Two frames are timed as the
column's frame from its edge 0, with every control edge starting 0.76 ns after its clock edge and
taking 0.2 ns, through a kit buffer on vdda. The timing is given below in clocks of each frame.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Signal
     - Fast frame (12 clocks, from 100 ns)
     - Column frame (19 clocks, from 3.85 us)
   * - az
     - high to edge 3
     - high from edge 0 to edge 3
   * - sel_ramp
     - high from edge 3.5
     - low at edge 0, high from edge 3.5
   * - en
     - high
     - high to edge 19
   * - ramp
     - 0.2 V to edge 3, 0.1 V a clock to 1.0 V
     - 0.2 V to edge 3, 0.05 V a clock to 1.0 V at edge 19

The trip error e is the ramp source's level when the output crosses half the supply, less the
input. With e = offset + delay * slope at both slopes, the delay is the difference of the two
errors over the difference of the slopes. The model's coarse comparator (elvs_sscmp) trips
where the ramp passes the held input plus the offset plus the delay times the ramp's slope,
which it reads from the ramp's own rising steps, and it interpolates the offset and the delay
linearly between the three inputs, flat outside them. The column's inputs below 0.23 V trip as
sel_ramp rises, in the model as in the transistor frame.

3.4 StrongARM offset
~~~~~~~~~~~~~~~~~~~~

The StrongARM is clocked as in the column (312.5 ns, 1 ns edges) from ideal input sources and
runs at a largest step of 0.2 ns. Its input steps once a clock in the low phase, where the
transient pauses for the control lines to read the decision and set the next level. After one
warm-up decision at -4 mV the input rises by 2 mV until the first high decision, then falls by
0.25 mV from half a step above the first estimate until a low decision, then rises by 0.25 mV
until a high one. The first estimate comes from the 2 mV pair as below. A run takes 6 to 9
cycles, and at most 40 are allowed.

Each crossing is interpolated between its two levels from sp - sn read at the same time after
each clock edge, the time at which the quicker of the two had reached 50 mV. Near balance the
latch grows both differences by the same factor, so they stand in proportion to the distance
of each level from the crossing:

    crossing = d_a + (d_b - d_a) * s_a / (s_a - s_b)

The deck used to quantise the offset to its 0.25 mV ramp step and read one step of hysteresis.
Against decision-time estimates from a fixed 0.25 mV staircase the interpolated offset read
0.706 mV against 0.725 mV in mismatch sample 2 and 1.736 mV against about 1.7 mV in sample 3
(tt, extracted cells with the kit's mismatch sections at seeds 2 and 3, the StrongARM circuit
of commit 11c16a7 run by hand on the model bench's netlist). At tt without mismatch
it reads -0.005 mV with a hysteresis of 0.006 mV.

3.5 StrongARM noise
~~~~~~~~~~~~~~~~~~~

The noise copy is frozen in evaluation (rst low, dp and dn at 0.15 V and sp and sn at vss
through chokes that open to 1 GH for .noise). The input-referred density is weighted by
|sinc|^2 of pi f sa_t_int_s and integrated from 1 kHz, with the ideal integrator's gain above
5 MHz. It is unchanged from the earlier deck except that the copy is a circuit of its own.

4 Checks against the earlier deck
---------------------------------

The table below compares the figures at tt without mismatch on the extracted cells. The
earlier single transient is commit 9172bc1 in
``signoff sim signoff/elvsarcolumn.toml model --corner tt --samples 0``, and this deck
(commit 7e350df) was written by params::prepare and run by ngspice on the header and netlist of
that run.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - Earlier deck
     - This deck
     - Note
   * - dac_w8_t3
     - 0.243708
     - 0.243726
     - every weight higher by 0.9e-5 to 1.8e-5
   * - dac_w0_t3
     - 0.0009575
     - 0.000966
     - the transient read x to 1 uV
   * - sample_ws_t3
     - 0.48821
     - 0.488257
     -
   * - sample_cs_f (pF)
     - 2.025
     - 2.141
     - earlier, a charge integral over 80 ns
   * - sample_inj_v (uV)
     - -15.5
     - 1.9
     - earlier, after a segment of other steps
   * - ss_trip_err at 0.6 V (mV)
     - 3.10
     - 3.03
     - earlier ramp started with sel_ramp
   * - sa_offset_v (mV)
     - 0.00
     - -0.005
     -
   * - sa_hysteresis_v (mV)
     - 0.25
     - 0.006
     - earlier, one ramp step
   * - sa_noise_v (uV)
     - 141.1
     - 141.2
     -

The transient read each weight as the step of x over 100 ns, in which x droops and the bit
weight comes out low by the same amount for every bit. The AC weights keep the ratios that
matter for the code: at trim code 3 the DAC's 128-code step against wtot times 50 mV differs
by 0.026 LSB with a carry into bit 8 and by 0.001 LSB without one. The earlier Cs of 2.025 pF lay below
the 2.06 pF of the 32 MIM units alone (area and edge), and 2.14 pF includes the bottom plate's
switches and wiring. The
injection was read after a segment of bit steps and Cs steps on the same x. It moves every
code alike and is cancelled by the offset frame.

The model on the twelve static inputs at tt, noise 0, trim code 3, with this deck's
parameters from the same run, gave 13, 251, 423, 592, 736, 905, 1095, 1243, 1402, 1623, 1797 and 2038, within 1 LSB
of the transistor codes of the README's results (``model::run`` with ``model::static_stimulus``,
offset frame 447).

5 Run time
----------

The deck's CPU time a run (user and system time of ngspice from cpu.log in the run's params
folder) is given below, before on commit 9172bc1 and after on this deck, with two ngspice runs
at once on the shared machine.

.. list-table::
   :header-rows: 1
   :widths: 22 26 26 26

   * - Run
     - tt
     - slow_cold
     - fast_hot
   * - earlier deck, mismatch sample 1 (s)
     - 189.9
     - 188.0
     - 188.4
   * - this deck, 10 mismatch samples (s)
     - 24.5 .. 33.5, mean 28.0
     - 22.9 .. 29.1, mean 26.2
     - 21.3 .. 25.9, mean 23.0

The rows of this deck come from ``signoff sim signoff/elvsarcolumn.toml model --corner CORNER
--samples 10 -j 2`` on commit 7e350df. The earlier deck's rows are scripts/params.tcl and
bench/params.sp of commit 9172bc1, written by its params::prepare and run by hand on the
header and netlist of sample 1 of those runs, two at a time. The earlier deck also took 244.6 s
at tt without mismatch in ``signoff sim signoff/elvsarcolumn.toml model --corner tt --samples
0 -j 1``, of which its main transient took 109.7 s and its StrongARM circuit 142.4 s when run
apart. This deck took 24.4 s there.

The parts of this deck at tt, sample 1, each run alone from the files of that run, are given
below.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Part
     - Simulated
     - CPU (s)
   * - injection and 89 weight analyses
     - 300 ns and 89 operating points
     - 4.1
   * - tap settling
     - 5.2 us
     - 8.2
   * - coarse trip
     - 9.8 us
     - 3.8
   * - StrongARM offset
     - 8 clocks, 2.5 us
     - 8.2
   * - StrongARM noise
     - one .noise
     - 0.3

At 53 runs of the deck in CI (3 for the column, 30 for the model bench, 10 for the trim bench
and 10 for its fault) the deck now takes about 1,500 core-seconds against about 11,700 before.

6 Model rows
------------

The model bench over 10 mismatch samples at each corner (the runs of section 5) gave a DNL of
0.125 to 0.375 LSB at tt, slow_cold and fast_hot alike, against 0.25 LSB worst at tt in the
clean-clone CI run of commit 3b18585, and no missing code. The trim bench at tt over 10 samples
(``signoff sim signoff/elvsarcolumn.toml trim --corner tt --samples 10 -j 2``, commit 7e350df)
picked trim code 3 in every sample with a boundary step error of 0.027 to 0.100 LSB and no
refused part. These are model figures on the extracted array, switches and sampling cell, with
elvs_sscmp, elvs_mux and elvs_sacmp as schematics. The trim bench was not run at the other
corners, and the column testbench, which runs the same deck once a corner, was not run.

7 Open items
------------

The StrongARM's part and the tap settling are the largest parts of the deck's CPU time. A
StrongARM cycle at 0.2 ns costs about 1 s whatever the input does. A largest step of 0.5 ns
stopped with 'timestep too small' at tt, and a shorter clock changed the latch's memory, so
both were dropped. The model bench does not yet print sa_beyond, so an offset beyond +-4 mV
would reach the model as +-4 mV with the flag in params.txt only.
