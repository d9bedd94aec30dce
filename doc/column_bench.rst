.. ------------------------------------------------------------------------
.. column_bench.rst   column testbench, its cases and its run time
.. ------------------------------------------------------------------------

Column testbench
================

1 Testbench
-----------

The column testbench converts test inputs on the transistor column, with the conversion
control running in Icarus through d_cosim. bench/column.tcl writes one deck for each run from
bench/column_frame.sp, runs them side by side (one ngspice thread and one folder each, five at
once unless ELVS_WORKERS sets fewer, the longest run first) and reads the code pins, valid and
the vdda charge from the logs.

A run starts from zero (``uic``) with reset held over two clocks, then has the offset frame
and one frame for each of its cases. The input comes through 10 kOhm of rppd with 1 pF of
column line and moves in cycles 30 and 31 before the frame that converts it. The ramp comes
through 500 Ohm, each tap through 1 kOhm, and the clock, reset and trim through kit buffers.
The code pins and valid are read at cycle 29.5 of each frame, and the vdda charge is integrated
over each whole frame. The run fails if valid is high in an offset frame or low in a
conversion, if a code pin is undecided, or if ngspice reports an error.

2 Cases
-------

tests/cases/column_inputs.txt holds one case a line (kind, input, ramp shift). The kinds are
listed below.

.. list-table::
   :header-rows: 1
   :widths: 12 44 44

   * - Kind
     - Frames
     - Figures
   * - static
     - one conversion
     - code_NNNmv, static_err_lsb, power_uw
   * - shifted
     - one conversion, ramp shifted by the given voltage
     - code_NNNmv_plusNNmv, code_NNNmv_minusNNmv, ramp_shift_lsb
   * - reset
     - a frame cut by reset, the offset frame after it, one conversion
     - code_NNNmv_after_reset, reset_offset_frame_code, reset_case_lsb

Static and shifted cases go four to a run in the order of the file. A reset case must name a
static input with no ramp shift, and it joins the run with the fewest frames after that run's
own cases, so the other codes keep the history they had without it. The bench also prints
offset_frame_code_min and offset_frame_code_max over every offset frame, and frame_cpu_s, the
largest CPU time a frame of any run.

3 Reset in the middle of a frame
--------------------------------

The reset case checks that a reset asserted during a conversion leaves no state behind, with the
bank's ramp generator restarting on the same reset. Its timing is given below in clock cycles of
the cut frame.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Cycle
     - Event
   * - 22.75
     - rst_n falls, in the SAR phase while the StrongARM evaluates. The ramp returns from 1.0 V
       to 0.2 V in 10 ns.
   * - 24.75
     - rst_n rises in the low phase, after the rising edges 23 and 24 and the falling edges
       23.5 and 24.5
   * - 25
     - cycle 0 of the offset frame. The ramp starts at cycle 3 and reaches 1.0 V at cycle 19.

The input stays at the previous case's level through the cut frame and the offset frame and
moves to the reset case's input before the conversion. The case in the file is 0.627 V, which
lies in the middle of a coarse bin and four bins above 0.431 V, the input of the cut frame, so a
cycle count, coarse count or offset left over from the cut frame, or a ramp out of step with the
frame, would change its code.
reset_case_lsb is the difference between its code and the static code of 0.627 V. No row of
the specification gates it yet.

4 Step control and run time
---------------------------

The deck runs ``.tran 1n STOP 0 50n uic``, so quiet cycles take steps of up to 50 ns. The clock
source has edges of 100 ps, placed so that their 50 % points fall where the 1 ns edges had
theirs. While the StrongARM evaluates, a behavioural source drives a sine of 78 ns onto an
isolated 1 pF capacitor, gated by vdda - v(xcol.xcore.xsacmp.rst), which holds the step near 1 ns
from each evaluating edge to the self-timed reset. Without it the StrongARM at slow_cold was
reset before it decided when one step spanned the start of its regeneration (design note
"Column time step while the StrongARM evaluates"). The vdda charge of a frame is still the
trapezoidal sum of i(vdda). signoff's options (method=gear, reltol=1e-4) are unchanged, and
ngspice lowers trtol to 1 for XSPICE devices.

The frame time before and after is given below. Before is the deck of commit 9172bc1 (largest
step 1 ns, clock edges 1 ns), after is the deck of this section, each run as
``ELVS_WORKERS=N signoff sim signoff/elvsarcolumn.toml column --corner CORNER -j N`` (N 4 for
slow_cold before and after, 2 otherwise) on the
netlist of commit 9172bc1 (elvs_dac_array, elvs_dac_switch and elvs_sample extracted,
elvs_sscmp, elvs_mux and elvs_sacmp schematics). frame_cpu_s is the largest CPU time a frame
of the five runs, and the corner's CPU time adds the five runs and the block-parameter deck.
All runs shared the machine with about six other ngspice processes, which is why the frame
before reads 137 s rather than the 112 s measured on a quieter machine.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Corner
     - frame_cpu_s before (s)
     - frame_cpu_s after (s)
     - CPU of the corner before (s)
     - CPU of the corner after (s)
   * - tt
     - 137.7
     - 57.3
     - 3,780
     - 1,741
   * - slow_cold
     - 137.4
     - 57.4
     - 3,847
     - 1,740
   * - fast_hot
     - 105.3
     - 57.1
     - 3,109
     - 1,725

The frame time after is 42 to 54 % of the time before, and the three corners take 5,206
core-seconds against 10,736 before. The target of 60 s a frame at tt is
met, and the other corners take the same time within 0.3 s.

The cost of each part was taken on run01 of tt (offset frame and the 0.487 V frame, 20.7 us,
2.07 frames), run by hand with the tt header and the netlist above and ``rusage all``. The
runs were not made at the same time, so their CPU times compare only roughly, while the time
points and Newton iterations do not depend on the machine's load. The figures are per frame.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Deck
     - Accepted time points
     - Rejected time points
     - Newton iterations
     - CPU time (s)
   * - largest step 1 ns, clock edges 1 ns (before)
     - 15,760
     - 2,450
     - 50,300
     - 124
   * - largest step 50 ns, clock edges 1 ns
     - 6,800
     - 2,560
     - 32,670
     - 72
   * - largest step 50 ns, clock edges 100 ps
     - 6,590
     - 1,970
     - 28,430
     - 71
   * - as above, with the step limit while the StrongARM evaluates (after)
     - 7,070
     - 2,120
     - 30,430
     - 65
   * - as above, with 20 fF on the clock pin
     - 7,890
     - 2,380
     - 33,040
     - 70

The second, fourth and fifth rows also carried the 1 pF capacitor that integrated i(vdda), which the deck
after dropped (design note "Column time step while the StrongARM evaluates", section 3), so
they overstate its cost. With the deck after, a quiet cycle takes 96 time points. About 30 of them fall in each clock
edge, where the kit buffer's output, loaded by nothing but the bridge into the logic, switches
in about 20 ps, and about 13 grow the step back to 50 ns. An SAR cycle takes about 470: the
clock edges with the logic's outputs, the DAC settling, the regeneration and the self-timed
reset, the tail's slow recovery, and about 50 from the step limit. ngspice spends 90 % of its
time loading the 400 PSP devices, so the CPU time follows the Newton iterations. A load of
20 fF on the clock pin slowed the clock edge but added iterations, and was not taken. Wire
loads of 1 fF on the StrongARM's hold, holdb and doneb did not prevent the early reset at
slow_cold, and a largest step of 5 ns without the step limit kept the codes but read the
charges 0.22 % low, so neither was taken either.

5 Codes before and after
------------------------

Every frame of the five runs was compared between the runs of section 4, before and after,
at each corner. The table below gives the result.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Corner
     - Frames compared
     - Codes and valid unchanged
     - Offset-frame codes
     - Largest change of a frame's vdda charge
   * - tt
     - 27
     - all
     - 447 in all six, unchanged
     - +0.076 %
   * - slow_cold
     - 27
     - all
     - 447 in all six, unchanged
     - -0.072 %
   * - fast_hot
     - 27
     - all
     - 447 in all six, unchanged
     - +0.053 %

Every frame's charge after lies within 0.08 % of before: between -0.001 and +0.076 % at tt, +0.030 and +0.053 % at fast_hot, and -0.072 and -0.046 % at slow_cold. The static codes at each corner are below (after, equal to before).

.. list-table::
   :header-rows: 1
   :widths: 16 7 7 7 7 7 7 7 7 7 7 7 7

   * - Corner
     - 0.205
     - 0.298
     - 0.365
     - 0.431
     - 0.487
     - 0.553
     - 0.627
     - 0.685
     - 0.747
     - 0.833
     - 0.901
     - 0.995
   * - tt
     - 12
     - 251
     - 423
     - 592
     - 735
     - 904
     - 1094
     - 1243
     - 1402
     - 1622
     - 1796
     - 2038
   * - slow_cold
     - 13
     - 251
     - 423
     - 592
     - 735
     - 904
     - 1094
     - 1243
     - 1402
     - 1622
     - 1797
     - 2038
   * - fast_hot
     - 12
     - 250
     - 422
     - 591
     - 734
     - 904
     - 1094
     - 1243
     - 1401
     - 1622
     - 1796
     - 2037

6 Runs through signoff
----------------------

The figures of the runs after are below. Each equals the run before at its corner, except the power at fast_hot, which follows the charge.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - slow_cold
     - fast_hot
   * - static_err_lsb
     - 0.932
     - 1.025
     - 0.848
   * - ramp_shift_lsb
     - 1
     - 0
     - 1
   * - power_uw
     - 0.936
     - 0.484
     - 3.383 (3.381 before)
   * - code_627mv_after_reset (code_627mv)
     - 1094 (1094)
     - 1094 (1094)
     - 1094 (1094)
   * - reset_case_lsb
     - 0
     - 0
     - 0
   * - offset_frame_code_min, offset_frame_code_max
     - 447, 447
     - 447, 447
     - 447, 447
   * - model_err_lsb
     - 1
     - 1
     - 1
