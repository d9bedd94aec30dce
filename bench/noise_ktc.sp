elvs_column sampling capacitance and attenuation for kT/C
* ------------------------------------------------------------------------
* noise_ktc.sp   Cs and attenuation of the sampled node
* ------------------------------------------------------------------------
* noise.tcl fills the @...@ fields.
.include "@HEADER@"
.include "@NETLIST@"
.include "@STDCELLS@"

* ------------------------------------------------------------------------
* supplies and bench sources
* ------------------------------------------------------------------------
vdda vdda 0 {vdd}

* pixel at vcm, so the gain step below moves s alone
vpix pix 0 0.375
xrpix pix vin 0 rppd w=0.5e-6 l=18.96e-6 b=0 m=1
cline vin 0 1p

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
* controls
* ------------------------------------------------------------------------
* Track, then s on vref0. A step of vref0 while x is held gives Cs from
* the charge it draws, and a step back once x floats gives the attenuation.
vxrst xrst  0 pwl(0 {vdd} 600n {vdd} 601n 0)
vtrk  trk   0 pwl(0 {vdd} 250n {vdd} 251n 0)
vhold hold  0 pwl(0 0 300n 0 301n {vdd})
vref0 vref0 0 pwl(0 0.375 400n 0.375 401n 0.475 700n 0.475 701n 0.375)
vsel5 sel5 0 {vdd}
vsel0 sel0 0 0
vsel1 sel1 0 0
vsel2 sel2 0 0
vsel3 sel3 0 0
vsel4 sel4 0 0
vsel6 sel6 0 0
vsel7 sel7 0 0
vsel8 sel8 0 0
vsel9 sel9 0 0
vsel10 sel10 0 0
vsel11 sel11 0 0
vsel12 sel12 0 0
vsel13 sel13 0 0
vsel14 sel14 0 0
vsel15 sel15 0 0
vbits bits 0 0
vsaclk saclk 0 0
* trim code 3
vtrim1 tr1 0 {vdd}

* ------------------------------------------------------------------------
* column cells in the sampling state
* ------------------------------------------------------------------------
xsmp vin x xr tap5 trk xrst hold vref0 vdda 0
+ 0 0 0 0 0 0 0 elvs_sample
xmux tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 vrl vrh vdda 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 trk hold xrst saclk outp outn 0 0 0 0 elvs_mux
xdsw x l vrl vrh bits bits bits bits bits bits bits bits bits tr1 tr1 bits xrst tap5
+ p0 p1 p2 p3 p4 p5 p6 p7 p8 t0 t1 t2 vdda 0
+ 0 0 0 0 0 0 0 0 0 0 elvs_dac_switch
xdar x l p0 p1 p2 p3 p4 p5 p6 p7 p8 vrl t0 t1 t2 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 elvs_dac_array
xsa  x xr saclk outp outn vdda 0 vin 0 0 0 0 elvs_sacmp
xbp  outp_buf outp vdda 0 sg13g2_buf_1
xbn  outn_buf outn vdda 0 sg13g2_buf_1

* ------------------------------------------------------------------------
* analysis
* ------------------------------------------------------------------------
.tran 1n 900n
.meas tran charge integ i(vref0) from=400n to=590n
.meas tran cs_ff  param='-charge/0.1*1e15'
.meas tran x_held find v(x) at=690n
.meas tran x_free find v(x) at=890n
.meas tran gain_a param='0.1/(x_held-x_free)'
.end
