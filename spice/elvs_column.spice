* ------------------------------------------------------------------------
* elvs_column.spice   one ADC column over its five cells
* ------------------------------------------------------------------------
.subckt elvs_column vin ramp
+ tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19
+ clk rst_n trim0 trim1 trim2
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 valid
+ vdda vddd vss

* ------------------------------------------------------------------------
* conversion control
* ------------------------------------------------------------------------
xctrl clk rst_n ss_trip sa_high
+ l_trk l_xrst l_hold l_az l_selramp l_ssen l_saclk
+ l_dac0 l_dac1 l_dac2 l_dac3 l_dac4 l_dac5 l_dac6 l_dac7 l_dac8
+ l_sel0 l_sel1 l_sel2 l_sel3 l_sel4 l_sel5 l_sel6 l_sel7 l_sel8 l_sel9 l_sel10 l_sel11 l_sel12 l_sel13 l_sel14 l_sel15
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 valid
+ vddd vss elvs_ctrl_cosim

* ------------------------------------------------------------------------
* drivers into the analog cells
* ------------------------------------------------------------------------
* The drivers sit on vdda, so every analog control swings to the analog rail.
xdtrk    trk    l_trk     vdda vss sg13g2_buf_1
xdxrst   xrst   l_xrst    vdda vss sg13g2_buf_2
xdhold   hold   l_hold    vdda vss sg13g2_buf_1
xdaz     az     l_az      vdda vss sg13g2_buf_1
xdselr   selramp l_selramp vdda vss sg13g2_buf_1
xdssen   ssen   l_ssen    vdda vss sg13g2_buf_1
xdsaclk  saclk  l_saclk   vdda vss sg13g2_buf_1
xddac0  b0  l_dac0  vdda vss sg13g2_buf_1
xddac1  b1  l_dac1  vdda vss sg13g2_buf_1
xddac2  b2  l_dac2  vdda vss sg13g2_buf_1
xddac3  b3  l_dac3  vdda vss sg13g2_buf_1
xddac4  b4  l_dac4  vdda vss sg13g2_buf_1
xddac5  b5  l_dac5  vdda vss sg13g2_buf_1
xddac6  b6  l_dac6  vdda vss sg13g2_buf_1
xddac7  b7  l_dac7  vdda vss sg13g2_buf_1
xddac8  b8  l_dac8  vdda vss sg13g2_buf_1
xdsel0  sel0  l_sel0  vdda vss sg13g2_buf_1
xdsel1  sel1  l_sel1  vdda vss sg13g2_buf_1
xdsel2  sel2  l_sel2  vdda vss sg13g2_buf_1
xdsel3  sel3  l_sel3  vdda vss sg13g2_buf_1
xdsel4  sel4  l_sel4  vdda vss sg13g2_buf_1
xdsel5  sel5  l_sel5  vdda vss sg13g2_buf_1
xdsel6  sel6  l_sel6  vdda vss sg13g2_buf_1
xdsel7  sel7  l_sel7  vdda vss sg13g2_buf_1
xdsel8  sel8  l_sel8  vdda vss sg13g2_buf_1
xdsel9  sel9  l_sel9  vdda vss sg13g2_buf_1
xdsel10  sel10  l_sel10  vdda vss sg13g2_buf_1
xdsel11  sel11  l_sel11  vdda vss sg13g2_buf_1
xdsel12  sel12  l_sel12  vdda vss sg13g2_buf_1
xdsel13  sel13  l_sel13  vdda vss sg13g2_buf_1
xdsel14  sel14  l_sel14  vdda vss sg13g2_buf_1
xdsel15  sel15  l_sel15  vdda vss sg13g2_buf_1

* trim pins
xdtrim0  tr0  trim0  vdda vss sg13g2_buf_1
xdtrim1  tr1  trim1  vdda vss sg13g2_buf_1
xdtrim2  tr2  trim2  vdda vss sg13g2_buf_1

* ------------------------------------------------------------------------
* comparator outputs to the logic
* ------------------------------------------------------------------------
xrss   ss_trip  ss_out  vddd vss sg13g2_buf_1
xrsap  sa_high  outp    vddd vss sg13g2_buf_1
* equal load on the other latch output
xrsan  sa_low   outn    vddd vss sg13g2_buf_1

* ------------------------------------------------------------------------
* analog cells
* ------------------------------------------------------------------------
* tap5 is vcm: the reset level of x, xr and l, and vref0
xsample vin x xr tap5 trk xrst hold tap5 vdda vss elvs_sample

xsscmp  ramp vin az selramp ssen ss_out vdda vss elvs_sscmp

xmux
+ tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ vrl vrh vdda vss elvs_mux

xdacsw  x l vrl vrh b0 b1 b2 b3 b4 b5 b6 b7 b8 tr0 tr1 tr2 xrst tap5
+ p0 p1 p2 p3 p4 p5 p6 p7 p8 t0 t1 t2 vdda vss elvs_dac_switch
xdacar  x l p0 p1 p2 p3 p4 p5 p6 p7 p8 vrl t0 t1 t2 vss elvs_dac_array

xsacmp  x xr saclk outp outn vdda vss vin az selramp ssen ss_out elvs_sacmp
.ends elvs_column
