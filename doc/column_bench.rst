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

The deck runs ``.tran 1n STOP uic``, which limits every step to 1 ns, with clock edges of
1 ns. The pairs below took a largest step of 50 ns and clock edges of 100 ps, which cut the CPU
time of a frame at tt by about 40 %. With those settings, and with largest steps of 20 ns and
10 ns, the column stopped with 'timestep too small' at slow_cold while the StrongARM
regenerated, so the deck was set back to 1 ns (design note Column time step, section 4). The
figures of this section record the attempt. signoff's options (method=gear, reltol=1e-4) were
left as they are, and ngspice lowers trtol to 1 for XSPICE devices.

Each change was timed on the same deck (run01: offset frame and the inputs 0.487, 0.553, 0.627
and 0.685 V, 5.0 frames), on one frozen schematic netlist at tt, with both settings of a pair
run at the same time on the shared machine, one thread each. CPU time is the user and system
time of the ngspice process. The same deck run twice at different times differed by 7 %, so
only the two runs of a pair compare. The pairs are listed below.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Pair
     - Time points a frame
     - Newton iterations a frame
     - CPU time a frame
   * - largest step 1 ns, clock edges 1 ns
     - about 15,900
     -
     - 137.6 s
   * - largest step 50 ns, clock edges 1 ns
     - about 6,900
     -
     - 94.9 s
   * - largest step 50 ns, clock edges 1 ns
     - 6,940
     - 33,380
     - 88.2 s
   * - largest step 50 ns, clock edges 100 ps
     - 6,740
     - 29,090
     - 76.5 s

Together the two changes take about 40 % off the CPU time of a frame. The time points of the
first pair come from two-frame runs. With a 50 ns step, 58 % of the points fall in the nine
SAR cycles, where the DAC settles and the StrongARM regenerates, and most of the rest at the
clock edges. ngspice spends 88 % of its time loading the devices.

Looser step control was tried on the same deck and was not taken. With reltol=1e-3, and with
trtol 7 for the XSPICE devices (``set xtrtol=7``), ngspice stopped with "timestep too small"
in the SAR phase of the second frame. With ``set xtrtol=3`` the run took 23 % less CPU time
than the pair's 50 ns run, but 0.553 V read 900 instead of 904.

5 Codes before and after
------------------------

Both changes were checked on the whole case list at tt on one frozen schematic netlist, with
bench/column.tcl run by hand against signoff's tt header. The old settings ran without the reset
case, the new ones with it. The 20 codes and the five offset-frame codes (447) were the same with
the old settings, with the 50 ns step alone and with both changes, and the vdda charge of every
frame agreed within 0.06 %. The static codes are below.

.. list-table::
   :header-rows: 1
   :widths: 16 12 12 12 12 12 12 12

   * - vin (V)
     - 0.205
     - 0.298
     - 0.365
     - 0.431
     - 0.487
     - 0.553
     - 0.627
   * - code
     - 13
     - 251
     - 423
     - 591
     - 734
     - 904
     - 1093
   * - vin (V)
     - 0.685
     - 0.747
     - 0.833
     - 0.901
     - 0.995
     -
     -
   * - code
     - 1241
     - 1400
     - 1620
     - 1794
     - 2035
     -
     -

With the ramp 40 mV high the boundary inputs 0.298, 0.553, 0.747 and 0.901 V read 250, 904, 1400
and 1794, and with it 40 mV low 251, 904, 1400 and 1794. static_err_lsb is 0.777,
ramp_shift_lsb 1 and power_uw 0.941. After the mid-frame reset the offset frame read 447 with
valid low, and 0.627 V converted to 1093, so reset_case_lsb is 0. The run with both changes
used 2,295 s of CPU time for its 27.8 frames.

6 Runs through signoff
----------------------

``signoff sim signoff/elvsarcolumn.toml column --corner tt`` with ELVS_WORKERS=3 ran the bench
with both changes on the working tree, which had the drawn elvs_dac_array (extracted by Magic)
and the schematics of the other cells. Its figures are below.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Figure
     - tt
     - Limit
   * - static_err_lsb
     - 0.709
     - 2 at tt, 4
   * - ramp_shift_lsb
     - 1
     - 1
   * - power_uw
     - 0.931
     - 10 at tt
   * - code_627mv_after_reset (code_627mv)
     - 1089 (1089)
     -
   * - reset_case_lsb
     - 0
     -
   * - offset_frame_code_min, offset_frame_code_max
     - 447, 447
     -
   * - frame_cpu_s
     - 85.5
     -

The five runs used 2,245 s of CPU time for the corner. An earlier signoff sim of the bench at
fast_hot, with the 50 ns step and 1 ns clock edges, read 1093 for 0.627 V both after the
mid-frame reset and as a static case, with the offset frame after the reset at 447 and valid
low, and used 2,231 s of CPU time. Those runs used the 50 ns step.

With the 1 ns step the bench ran at every corner in ``.ci/run`` on a clean clone of commit
71cc400 (extracted elvs_dac_array). The reset case read the static code at every corner
(reset_case_lsb 0 at tt, slow_cold and fast_hot), the offset frame after the reset read 447
with valid low, and frame_cpu_s was 137.5, 134.7 and 136.9 s.
