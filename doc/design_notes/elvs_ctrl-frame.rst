.. ------------------------------------------------------------------------
.. elvs_ctrl-frame.rst   conversion control, correction and co-simulation
.. ------------------------------------------------------------------------

elvs_ctrl conversion control
============================

1 Design
--------

elvs_ctrl is one synchronous block on clk (3.2 MHz, 32 clocks a frame). A 5-bit cycle
counter steps through the frame, and every control line to the analog blocks is decoded from
it into a flip-flop. The coarse count k, the 9-bit SAR register (which drives the DAC bits
directly) and the correction share the same counter. The first frame after every reset
measures the offset of the converter, and every later frame loads one code.

Cycle c runs from rising edge c to rising edge c + 1, and c.5 is the falling edge inside it.
Edge 0 is the first rising edge after rst_n is released.

2 Ports
-------

The block has the ports below, in the order of the module header.

.. list-table::
   :header-rows: 1
   :widths: 14 8 78

   * - Port
     - Dir.
     - Function
   * - clk
     - in
     - frame clock, 312.5 ns
   * - rst_n
     - in
     - asserted low asynchronously, released synchronously to clk
   * - ss_trip
     - in
     - coarse comparator tripped (ramp above vin), asynchronous to clk
   * - sa_high
     - in
     - SAR comparator latch, 1 clears the bit under trial
   * - s_trk
     - out
     - sampling TG on
   * - s_xrst
     - out
     - x, xr and l resets on
   * - s_hold
     - out
     - node s tied to vref0
   * - az
     - out
     - inverter comparator auto-zero
   * - sel_ramp
     - out
     - Cos moved to the ramp
   * - ss_en
     - out
     - coarse comparator enabled
   * - sa_clk
     - out
     - StrongARM evaluates while high
   * - dac[8:0]
     - out
     - DAC bottom plates, 1 to vrh
   * - sel[15:0]
     - out
     - one-hot window select
   * - code[10:0]
     - out
     - corrected code
   * - valid
     - out
     - code loaded this clock

3 Frame
-------

The outputs follow the table below in every frame. Values are those after the named edge.
The offset frame differs in three places: s_trk stays 0, s_hold stays 1 and k is forced to 3.

.. list-table::
   :header-rows: 1
   :widths: 14 86

   * - Edge
     - Outputs
   * - 0
     - s_trk 1, s_hold 0, s_xrst 1, az 1, sel_ramp 0, ss_en 1, sa_clk 0, dac 0, sel window 5
   * - 2.5
     - s_xrst 0 (bottom-plate sampling instant)
   * - 3
     - s_trk 0, az 0
   * - 3.5
     - sel_ramp 1
   * - 4 to 18
     - ss_trip sampled. k counts the edges before the first trip (0 to 15)
   * - 19
     - sel window k, s_hold 1, dac 256, ss_en 0
   * - 19.5 to 27.5
     - sa_clk 1 at each falling edge, 0 at the next rising edge (nine evaluations)
   * - 20 to 28
     - bit under trial kept when sa_high is 0, cleared when 1, next bit set
   * - 29
     - code loaded, valid 1 for this clock (never in the offset frame)
   * - 30, 31
     - idle, dac and sel hold the last conversion

ss_trip is caught in a single flip-flop and counted one edge later, because it changes at any
time against clk. A metastable sample then has a whole clock to settle, and a late trip moves
k by one bin at most, which the correction absorbs. sa_high comes from a latch that settled
half a clock earlier and is used directly.

4 Correction
------------

At edge 29 the raw code is formed from k and the SAR result s (0 to 511):

    raw  = 128 k + s - 192
    code = clamp(raw - offset, 0, 2047)

In the offset frame s is the conversion of vref0 in window 3, whose ideal raw code is 448.
That frame loads offset = raw - 448 into a signed 10-bit register (range -512 to 511) and puts
clamp(raw, 0, 2047) on the code pins with valid low, so a tester can read the offset. The
offset is kept until the next reset.

Because every window starts at a tap and 128 SAR steps equal one bin, the code of a given input
is the same in window k - 1, k or k + 1 as long as the input lies inside that window. The
code therefore rises monotonically with the input whichever bin is chosen.

5 Reset
-------

While rst_n is low every output holds the track state of the offset frame (s_trk 0, s_hold 1,
s_xrst 1, az 1, sel_ramp 0, ss_en 1, sa_clk 0, dac 0, sel window 5), with code 0 and valid 0.
The frame after a reset is always the offset frame, so edge 0 changes no output.

The release may come just after a rising edge or in the low phase of clk. A release just after
a rising edge leaves one falling edge before edge 0, and the falling-edge flip-flops hold their
reset level there (they are enabled only once the first rising edge has been taken).

6 Outputs on both edges
-----------------------

s_xrst, sel_ramp and sa_clk switch on falling edges and return on rising edges (s_xrst and
sel_ramp at edge 0, sa_clk at every SAR edge). Each is the exclusive-or of a rising-edge and a
falling-edge flip-flop. At any edge only one flip-flop of the pair is clocked, so the output
makes one transition through one XOR2 and has no glitch. The block has no latch and no gated
clock. In sg13g2_stdcell the falling-edge flip-flops are sg13g2_dfrbpq_1 behind a clock
inverter, and flip-flops with a reset level of 1 get inverters on D and Q.

7 Co-simulation wrapper
-----------------------

The subcircuit elvs_ctrl_cosim runs the RTL in Icarus through the XSPICE d_cosim model. Its
port order is:

    clk rst_n ss_trip sa_high s_trk s_xrst s_hold az sel_ramp ss_en sa_clk
    dac0 .. dac8 sel0 .. sel15 code0 .. code10 valid vddd vss

The delays and edges in the wrapper are set explicitly, as listed below.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Element
     - Setting
   * - adc_bridge
     - in_low = in_high = vddd/2, rise_delay = fall_delay = 100 ps
   * - d_cosim
     - simulation "ivlng", delay = 100 ps
   * - dac_bridge
     - out_low 0, out_high vddd, out_undef vddd/2, t_rise = t_fall = 200 ps, input_load 1 fF

Both input thresholds are equal so that no input passes through x, which Verilog would count as
a second clock edge. The d_cosim outputs list every bus most significant bit first, because
that is how the Icarus shim maps vector ports. Only one elvs_ctrl_cosim may be placed in one
ngspice run.

The image and its model line are built by ``tclsh tests/rtl/run.tcl cosim`` into build/rtl
(elvs_ctrl.vvp and elvs_ctrl_logic.spice). The wrapper includes the model line through
``$ROOT``, which ngspice expands in an include path from the environment and signoff replaces
in the deck text. signoff then links the image into the run folder.

8 Verification
--------------

The testbench emulates an ideal converter around the RTL in Icarus. The ramp rises 50 mV a
clock from 0.20 V at edge 3, the SAR compares tap[k] + dac x 0.2 V / 512 with the sampled
input plus a comparator offset, and every output is compared at every clock edge with a
reference sequence. The cases are the twelve static inputs, inputs 5 mV and 0.5 mV either side
of every bin boundary, both clamps, 200 random inputs and a monotonic sweep from 0.19 to
1.01 V in 2 mV steps, each with the ramp shifted by 0, +-40 and +-50 mV (coarse decisions one
bin wrong). The offset frame is run with +3.1 mV and -2.7 mV, after a reset released just after
a rising edge and after one asserted mid-frame and released in the low phase.

The results below come from the RTL, run with ``tclsh tests/rtl/run.tcl``.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Figure
     - Value
     - Limit
   * - failures
     - 0
     - 0
   * - conversions
     - 973
     -
   * - coarse_wrong_frames
     - 535
     - conversions whose window was one bin off the bin of the input
   * - largest_error_lsb
     - 1
     - 1 against round((vin - 0.2 V) / LSB)
   * - reset_unknown_outputs
     - 0
     - 0

The wrapper was run by ``signoff sim signoff/elvsarcolumn.toml cosim_smoke`` at tt, slow_cold and
fast_hot. It reads codes 703 (offset frame) and 321, nine sa_clk pulses and one valid clock
of 312.5 ns at each corner, and every output follows its clock edge by 0.34 ns (50 % to 50 %).
