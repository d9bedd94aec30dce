.. ------------------------------------------------------------------------
.. design_review.rst   plan review findings and their coverage
.. ------------------------------------------------------------------------

Design review of the plan
=========================

1 Findings
----------

The plan was reviewed before any circuit was designed, by readers who had only the requirements
and the plan. Each finding below came with a failing case. The table gives the fix that went into
the plan and the test or run that covers it in this project. A run named here as pending is listed
in ``signoff/pending`` until it exists.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 25 23

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A PMOS-input StrongARM resets both outputs low, so a NAND SR latch drives both outputs
       high in reset and the bit is gone before the edge that samples it. At 0.553 V every SAR
       bit reads alike (code 1215 or 704 instead of 903).
     - blocks the function
     - NOR SR latch that holds the decision through the reset phase
     - sacmp bench figure ``hold_ok`` for both input signs at every corner; column bench at
       fast_hot (row static_error)
   * - R2
     - Node l had no reset input, so it was released on the window edge and lost the charge
       from vcm: (tap[k] - vcm)/32 at the input, 4 LSB per bin, failing the ramp-shift row.
     - misses limits
     - port s_xrst on elvs_dac, l released with x before the sampling TG opens
     - row coarse_redundancy (each boundary input converted in windows k and k +- 1 through
       the shifted ramp)
   * - R3
     - End inputs lie 5 mV inside the clamps, so 6 mV of input offset clips an end code and the
       endpoint fit errs by 6 to 8 LSB.
     - misses limits
     - offset frame after reset (s on vref0, k forced to 3, ideal 448), subtracted by the logic
     - rows static_error_tt and static_error; the column bench requires valid low in the
       offset frame and prints the offset-frame code; missing_codes on the model (pending)
   * - R4
     - A reset released two clocks off the ramp's start puts the ramp 100 mV high at every
       sampling edge (0.599 V reads 959 instead of 1021).
     - blocks the function
     - cycle 0 is the first rising edge after rst_n release, and the ramp generator shares
       the reset
     - the RTL testbench's reset sequences, with a reset asserted mid-frame; the column
       bench's reset case (reset asserted in the SAR phase, figure ``reset_case_lsb``) at every
       corner
   * - R5
     - During auto-zero a short-channel second stage sits at mid-rail for 937 ns a frame and
       draws 20 to 40 uA, about 3 uW.
     - risks the power row
     - second stage held at its not-tripped level while az is high
     - sscmp bench figure ``iaz_ua``; row power on the column
   * - R6
     - 50 pA on x over 9 us on 2.08 pF is 0.55 LSB at the input, and the input pair's gate
       tunnelling counts too.
     - margin
     - leakage on x and on l of 10 pA or less at fast_hot
     - sacmp bench figure ``ileak_pa``; droop bench on x and l at fast_hot, in windows 0
       and 6. With the drawn switch cell, l leaks 11.1 pA in window 6 (droop 0.04 LSB),
       which is listed in signoff/pending
   * - R7
     - A 10 um TG has about 6 kOhm near mid-rail at slow_cold 1.08 V, and node l swings from
       0.14 to 1.03 V with the window.
     - risks static_error at slow_cold
     - mux and DAC MSB switches of 20 um, sampling TG of 8 um, trim switches on the x side
     - mux_ron bench at every corner; the column at slow_cold (row static_error)
   * - R8
     - Planted faults on column rows would take about 265 core-minutes in CI.
     - misses the CI aim
     - circuit faults aim at block-bench rows; frame time measured on the first working column
     - frame time and CI wall time recorded in the README with their runs; the block
       parameters of a run come from one deck, the planted half-bridge fault is aimed at the
       boundary step row at the column's trim code and the logic fault at the logic bench
   * - R9
     - The coarse-side and SAR-side budgets exceeded their totals once the divider and the
       latch offset were counted.
     - margin
     - rebudgeted to 9 mV coarse and 12.7 mV SAR side, input pair of 8 um2, replica node xr
     - row coarse_redundancy at every corner; the StrongARM offset over 30 samples at tt and
       fast_hot (``make mismatch-blocks``, recorded in the mismatch results)
   * - R10
     - A trim unit of 1.14 x 1.14 um is under the 1.3 um2 minimum MIM area.
     - blocks the layout
     - trim unit of 1.14 x 1.16 um, about 2.2 fF, 0.44 LSB a step
     - DRC of the drawn array in its own configuration

2 Second reading
----------------

A second reading of the plan against the specification found the case below. It was not
simulated when it was entered, because the trim procedure and its bench are not built yet.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 25 23

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - A StrongARM offset of 1.2 mV sigma is 2.5 mV (6.5 LSB) at the input. It moves the input at
       which the SAR crosses a sub-DAC boundary, and the offset frame corrects only the output
       code. Two trim inputs 2 LSB either side of the nominal boundary can then fall in one
       16-code segment, where a trim step changes their code difference by about 0.12 LSB
       instead of 0.32, and noise can make every trim code read alike.
     - risks the trim row
     - the offset-frame code stays readable on the code pins (valid low), and the trim
       procedure must shift both of its inputs by that offset; the model that feeds the trim
       row must carry each sample's comparator offset
     - the trim bench with the model and the drawn array (pending); the RTL testbench checks
       the offset-frame code on the code pins

3 Second round
--------------

The sections on the drawn array, the model and the trim procedure were read once more against
the built schematics, before the array was drawn. The findings and the runs that cover them are
below. A run named as pending is listed in ``signoff/pending`` until it exists.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 25 23

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R11
     - The kit's Magic cap_cmim generator draws nothing under 2.00 x 2.00 um, so a 1.14 x 1.16 um
       trim unit comes out at 6.3 fF (about 1.4 LSB a step) and fails LVS on area. The 1.64 um
       TopMetal1 overhangs a 1.14 um MIM onto its own bottom plate.
     - blocks the layout
     - the layout script paints the trim unit itself (MIM 1.14 x 1.16 um with one via), and DRC
       runs on one unit alone before the array
     - DRC and LVS of elvs_dac_array in its own configuration; the array_trim row over 10
       samples
   * - R12
     - A model that draws kT/C and comparator noise on every conversion differs from the
       noiseless transistor column by 3 LSB or more on about 45 % of fast_hot runs, because the
       offset frame's own draw shifts every code of the run.
     - misses a limit
     - the model gets a noise switch, off for the agreement with the transistors and for static
       DNL, on for the trim procedure's readings
     - row model_agreement at every corner, where the column testbench runs the model with
       noise off on its own static inputs; the model bench takes static DNL with noise off
   * - R13
     - Drawn capacitance from x to l adds to the bridge (0.21 LSB of boundary step per fF), and
       the schematic's 15 fF wire load on l disappears. About 8 fF of x-to-l coupling pushes the
       trim optimum below code 0.
     - risks the trim and DNL rows
     - the l units form one guarded block with the bridge at its edge next to x, the trim units
       sit at the switch-cell edge, and the fixed bridge is sized from the first extraction
     - the array_trim row; the boundary step against trim code at every corner on the extracted
       array (array bench)
   * - R14
     - One offset-frame reading centres the trim inputs with about 0.7 LSB rms of noise plus
       0.5 LSB of truncation, and inputs 1 LSB apart then lose most of their sensitivity to the
       trim code.
     - risks the trim row
     - inputs about 4 LSB either side of the boundary's estimate, the offset averaged over
       several reset frames, and the code picked by the difference nearest the input spacing
     - the trim procedure's tests (a known answer, both orders of unequal candidates, missing
       and garbled readings) and the trim row over 10 samples at tt
   * - R15
     - Ten-sample model and trim benches that redo every block simulation per sample, a
       bisection offset search and a model fault that reruns a ten-sample row would push CI to
       31 to 36 minutes on 8 cores.
     - misses the CI aim
     - one deck per run for the block parameters, offsets from one slow input ramp, faults aimed
       at the shortest row, and the column's frame time cut where ngspice spends it
     - frame time and CI wall time recorded in the README with their runs; the block
       parameters of a run come from one deck, the planted half-bridge fault is aimed at the
       boundary step row at the column's trim code and the logic fault at the logic bench
   * - R16
     - Recomputed from 112 s a column frame and 220 s a block-parameter deck, the planned column,
       53 decks and the CDS pairs need about 23,600 core-seconds, twice the budget of 12,000 and
       about 197 minutes on a 2-core CI machine against its 120.
     - misses the CI budget
     - the deck cut to 40 s and the frame to 60 s before any ten-sample corner or column case is
       added, faults aimed at the shortest row that catches them, and the CDS pairs inside each
       corner's reset-case run
     - the CPU table of the clean-clone CI run before and after (CPU record, sections 1 and 2),
       with the core-seconds and wall time of .ci/run in the README
   * - R17
     - A 12-bit signed register cannot hold 128 k + s - 192 for a CDS pair, so a 1.0 V reset level
       clamps every pair to 0, and unsigned it wraps for a 0.2 V signal.
     - blocks the function at a range end
     - the register keeps u = 128 k + s, 12 bits unsigned
     - pending: the CDS mode is not built (``signoff/pending``, review_R17)
   * - R18
     - Two conversions give sqrt(2) times the single frame's noise, and no row judged the CDS
       figure.
     - misses a limit
     - the single frame held to 1.06 LSB rms at the worst corner and the CDS figure printed and
       held to 1.5 LSB rms
     - pending: the CDS mode is not built (``signoff/pending``, review_R18)
   * - R19
     - A 1.0 V reset and a 0.2 V signal clamp at 2047, so swings from 787 to 800 mV read alike.
     - margin
     - the CDS full scale stated as 2015 LSB (787 mV)
     - pending: the CDS mode is not built (``signoff/pending``, review_R19)
   * - R20
     - An x and xr swap at the sample-to-StrongARM abutment passes LVS against a schematic drawn
       from the floorplan while the benches simulate the hand-written column.
     - verification gap
     - the column instantiates elvs_core, whose netlist is both simulated and compared in LVS
     - the LVS of elvs_core in its own configuration on the assembled layout, and the planted
       fault core_trk_hold_swap, which exchanges trk and hold where elvs_sample meets
       elvs_dac_array while both leaves still match their own schematics

2 Findings on the model, its deck and the trim
----------------------------------------------

A reading of the model, its block-parameter deck and the trim procedure found the cases below.
Each is covered by the test or run in the last column.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 25 23

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - DNL was taken from hit counts at 8 input steps a code, so a code 1.95 LSB wide could read
       +0.875 LSB and pass.
     - hides a missed limit
     - DNL and missing codes from the transition levels of the noise-free model, and the valid
       flag of every frame checked
     - the model measurement tests (known transition levels, a code 1.95 LSB wide, unequal
       worst codes in both orders, missing, reordered and garbled frames, a wrong valid flag),
       the dnl and missing_codes rows over 10 samples at every corner, and a planted 6.1 %
       error on bit 4 that reads a DNL of 1.0 LSB with 19 missing codes (Model linearity,
       section 5)
   * - M2
     - The StrongARM offset was quantised to the offset ramp's 0.25 mV step at x, about 0.66 LSB
       at the input, and the hysteresis always read one step.
     - blunts the model
     - the crossing interpolated between ramp points, and a figure instead of a stop when the
       offset lies beyond the ramp
     - the block-parameter tests (interpolated crossings in either order and of either sign,
       offsets beyond the span flagged, missing reads), the figure sa_beyond of the model bench,
       and the model rows over 10 samples at every corner (Block-parameter deck, section 3.4)
   * - M3
     - The sampling weight was averaged over the eight trim codes, while it moves by 0.6 % from
       code 0 to code 7.
     - blunts the model
     - one sampling weight for each trim code, as for the DAC weights
     - the block-parameter tests (a weight and kT/C for each trim code, both orders of the
       mean) and the model_agreement row at every corner (Block-parameter deck, section 3.1)
   * - M4
     - The coarse-trip deck started its ramp with sel_ramp, half a clock later than the frame's
       ramp, and interpolated the trip from three points.
     - blunts the model
     - the deck timed as the frame, and the trip modelled as the input plus the inverter
       comparator's offset and its delay times the ramp slope
     - the block-parameter tests (offset and delay from two slopes in either order, equal
       slopes refused) and the model_agreement row at every corner (Block-parameter deck,
       section 3.3)
   * - M5
     - The trim procedure's tests used a converter whose code difference moves 0.53 LSB a trim
       code, twice the 0.26 of the drawn array's model, and the model's noise seeds of sample n
       and n + 1 overlapped.
     - hides a trim miss
     - a test case at 0.26 LSB a code with seeded noise of the model's size, and seeds of their
       own for every sample and run
     - the trim procedure's tests, with the case at 0.26 LSB a trim code and 0.76 LSB rms of
       seeded noise beside the earlier ones, and the trim row over 10 samples at tt, each run
       of each sample on seeds of its own
   * - M6
     - The DAC step testbench measured the sub-DAC boundary only, so a step error at a major
       carry of the SAR code could not be compared with the model.
     - hides a DNL error
     - steps at 15/16, 63/64, 127/128, 191/192, 255/256, 319/320 and 447/448 on the extracted
       cells at every corner, each beside the step of the superposed bit weights of the same run
     - the dac_step testbench at every corner (record elvs_dac_array, section 5) and the row
       dac_boundary_step, which catches the planted half-bridge fault
   * - M7
     - Datasheet results predated three drawn cells and called the trim row's step an upper
       bound for the column's.
     - misleads users
     - figures from a CI run of the drawn cells; claim dropped
     - doc/rows.tcl, from that run's reports
