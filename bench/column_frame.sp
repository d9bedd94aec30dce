elvs_column offset frame then conversions
* ------------------------------------------------------------------------
* column_frame.sp   one column run: offset frame, then frames
* ------------------------------------------------------------------------
* column.tcl fills the @...@ fields: the input, ramp and reset waves, the
* run time and the measures of each frame.
.include "@HEADER@"
.include "@NETLIST@"
.include "@STDCELLS@"
.include "@ROOT@/spice/elvs_ctrl_cosim.spice"
.include "@ROOT@/build/netlist/elvs_core.spice"
.include "@ROOT@/spice/elvs_column.spice"

* ------------------------------------------------------------------------
* frame timing
* ------------------------------------------------------------------------
.param period = 312.5n
.param first  = 100n
.param cycle0 = 'first + 2*period'

* ------------------------------------------------------------------------
* supplies
* ------------------------------------------------------------------------
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* ------------------------------------------------------------------------
* clock and reset through kit buffers
* ------------------------------------------------------------------------
* Edges of 100 ps, centred where the 1 ns edges had their 50 % points.
vclk  clk_src 0 pulse(0 {vddd} {first+0.45n} 0.1n 0.1n {period/2-0.1n} {period})
xbclk clk clk_src vddd 0 sg13g2_buf_2
* reset at the start, and in the middle of a frame for a reset case
@RESET@
xbrst rst_n rst_src vddd 0 sg13g2_buf_1

* trim code 3, the best code of the drawn array at every corner
vtrim0 trim0_src 0 {vddd}
vtrim1 trim1_src 0 {vddd}
vtrim2 trim2_src 0 0
xbt0 trim0 trim0_src vddd 0 sg13g2_buf_1
xbt1 trim1 trim1_src vddd 0 sg13g2_buf_1
xbt2 trim2 trim2_src vddd 0 sg13g2_buf_1

* ------------------------------------------------------------------------
* pixel source follower: 10 kOhm and 1 pF of column line
* ------------------------------------------------------------------------
@PIXEL@
xrpix pix vin 0 rppd w=0.5e-6 l=18.96e-6 b=0 m=1
cline vin 0 1p

* ------------------------------------------------------------------------
* shared ramp through 500 Ohm, 0.2 to 1.0 V over cycles 3 to 19
* ------------------------------------------------------------------------
@RAMP@
xrramp ramp_src ramp 0 rppd w=1e-6 l=1.65e-6 b=0 m=1

* ------------------------------------------------------------------------
* tap bus, each tap through 1 kOhm
* ------------------------------------------------------------------------
vtap0  tap0_src 0 0.125
xrtap0  tap0_src tap0 0 rppd w=0.5e-6 l=1.654e-6 b=0 m=1
vtap1  tap1_src 0 0.175
xrtap1  tap1_src tap1 0 rppd w=0.5e-6 l=1.654e-6 b=0 m=1
vtap2  tap2_src 0 0.225
xrtap2  tap2_src tap2 0 rppd w=0.5e-6 l=1.654e-6 b=0 m=1
vtap3  tap3_src 0 0.275
xrtap3  tap3_src tap3 0 rppd w=0.5e-6 l=1.654e-6 b=0 m=1
vtap4  tap4_src 0 0.325
xrtap4  tap4_src tap4 0 rppd w=0.5e-6 l=1.654e-6 b=0 m=1
vtap5  tap5_src 0 0.375
xrtap5  tap5_src tap5 0 rppd w=0.5e-6 l=1.654e-6 b=0 m=1
vtap6  tap6_src 0 0.425
xrtap6  tap6_src tap6 0 rppd w=0.5e-6 l=1.654e-6 b=0 m=1
vtap7  tap7_src 0 0.475
xrtap7  tap7_src tap7 0 rppd w=0.5e-6 l=1.654e-6 b=0 m=1
vtap8  tap8_src 0 0.525
xrtap8  tap8_src tap8 0 rppd w=0.5e-6 l=1.654e-6 b=0 m=1
vtap9  tap9_src 0 0.575
xrtap9  tap9_src tap9 0 rppd w=0.5e-6 l=1.654e-6 b=0 m=1
vtap10 tap10_src 0 0.625
xrtap10 tap10_src tap10 0 rppd w=0.5e-6 l=1.654e-6 b=0 m=1
vtap11 tap11_src 0 0.675
xrtap11 tap11_src tap11 0 rppd w=0.5e-6 l=1.654e-6 b=0 m=1
vtap12 tap12_src 0 0.725
xrtap12 tap12_src tap12 0 rppd w=0.5e-6 l=1.654e-6 b=0 m=1
vtap13 tap13_src 0 0.775
xrtap13 tap13_src tap13 0 rppd w=0.5e-6 l=1.654e-6 b=0 m=1
vtap14 tap14_src 0 0.825
xrtap14 tap14_src tap14 0 rppd w=0.5e-6 l=1.654e-6 b=0 m=1
vtap15 tap15_src 0 0.875
xrtap15 tap15_src tap15 0 rppd w=0.5e-6 l=1.654e-6 b=0 m=1
vtap16 tap16_src 0 0.925
xrtap16 tap16_src tap16 0 rppd w=0.5e-6 l=1.654e-6 b=0 m=1
vtap17 tap17_src 0 0.975
xrtap17 tap17_src tap17 0 rppd w=0.5e-6 l=1.654e-6 b=0 m=1
vtap18 tap18_src 0 1.025
xrtap18 tap18_src tap18 0 rppd w=0.5e-6 l=1.654e-6 b=0 m=1
vtap19 tap19_src 0 1.075
xrtap19 tap19_src tap19 0 rppd w=0.5e-6 l=1.654e-6 b=0 m=1

* ------------------------------------------------------------------------
* the column
* ------------------------------------------------------------------------
xcol vin ramp
+ tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19
+ clk rst_n trim0 trim1 trim2
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 valid
+ vdda vddd 0 elvs_column

* ------------------------------------------------------------------------
* analysis
* ------------------------------------------------------------------------
* step limit while the StrongARM evaluates
* A sine of 78 ns on an isolated capacitor, gated by the StrongARM's reset
* line, keeps the step near 1 ns from the evaluating edge to the self-timed
* reset. At slow_cold the 80 ns integration otherwise grows the step to
* 10 ns, and a step that spans the onset of regeneration flips the hold
* latch, which resets the StrongARM before it decides.
bpace pace 0 v = ({vdd} - v(xcol.xcore.xsacmp.rst))*sin(8*3.141592653589793*(time - {first})/{period})
cpace pace 0 1p

.save v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9) v(code10)
+ v(valid) i(vdda)
* The operating point of the column with its switches off has floating
* nodes and often fails, so the run starts from zero (uic) and settles
* during the two clocks of reset before cycle 0.
* Quiet cycles run with steps of up to 50 ns.
.tran 1n @STOP@ 0 50n uic

@MEASURES@
.end
