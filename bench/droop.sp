elvs column hold droop of x and xr
* ------------------------------------------------------------------------
* droop.sp   charge loss on x, xr and l over a 9 us hold
* ------------------------------------------------------------------------
.param lsb  = '0.8/2048'
.param ctot = 4.2p

vdda vdda 0 {vdd}
vpix vin 0 0.375
vtap0 tap0_src 0 0.125
xrtap0 tap0_src tap0 0 rppd w=0.5e-6 l=1.654e-6 b=0 m=1
vtap1 tap1_src 0 0.175
xrtap1 tap1_src tap1 0 rppd w=0.5e-6 l=1.654e-6 b=0 m=1
vtap2 tap2_src 0 0.225
xrtap2 tap2_src tap2 0 rppd w=0.5e-6 l=1.654e-6 b=0 m=1
vtap3 tap3_src 0 0.275
xrtap3 tap3_src tap3 0 rppd w=0.5e-6 l=1.654e-6 b=0 m=1
vtap4 tap4_src 0 0.325
xrtap4 tap4_src tap4 0 rppd w=0.5e-6 l=1.654e-6 b=0 m=1
vtap5 tap5_src 0 0.375
xrtap5 tap5_src tap5 0 rppd w=0.5e-6 l=1.654e-6 b=0 m=1
vtap6 tap6_src 0 0.425
xrtap6 tap6_src tap6 0 rppd w=0.5e-6 l=1.654e-6 b=0 m=1
vtap7 tap7_src 0 0.475
xrtap7 tap7_src tap7 0 rppd w=0.5e-6 l=1.654e-6 b=0 m=1
vtap8 tap8_src 0 0.525
xrtap8 tap8_src tap8 0 rppd w=0.5e-6 l=1.654e-6 b=0 m=1
vtap9 tap9_src 0 0.575
xrtap9 tap9_src tap9 0 rppd w=0.5e-6 l=1.654e-6 b=0 m=1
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
* controls: sample in window 5, then window 0 at midcode and hold
* ------------------------------------------------------------------------
* Window 0 puts node l lowest, where its off switches see the most voltage.
vxrst xrst 0 pwl(0 {vdd} 200n {vdd} 201n 0)
vtrk  trk  0 pwl(0 {vdd} 250n {vdd} 251n 0)
vhold hold 0 pwl(0 0 300n 0 301n {vdd})
vsel5 sel5 0 pwl(0 {vdd} 400n {vdd} 401n 0)
vsel0 sel0 0 pwl(0 0 400n 0 401n {vdd})
vb8   b8   0 pwl(0 0 400n 0 401n {vdd})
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
vtrim tr1 0 {vdd}

* ------------------------------------------------------------------------
* column cells
* ------------------------------------------------------------------------
xsmp vin x xr tap5 trk xrst hold tap5 vdda 0 elvs_sample
xmux tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 vrl vrh vdda 0 elvs_mux
xdac x vrl vrh bits bits bits bits bits bits bits bits b8 tr1 tr1 bits xrst tap5 vdda 0 elvs_dac
xsa  x xr saclk outp outn vdda 0 elvs_sacmp
xbp  outp_buf outp vdda 0 sg13g2_buf_1
xbn  outn_buf outn vdda 0 sg13g2_buf_1

* ------------------------------------------------------------------------
* analysis
* ------------------------------------------------------------------------
* The droop is read from 1 us to 9.4 us, the longest hold of a frame.
.tran 2n 9.4u
.meas tran x_start  find v(x)  at=1u
.meas tran x_end    find v(x)  at=9.4u
.meas tran xr_start find v(xr) at=1u
.meas tran xr_end   find v(xr) at=9.4u
.meas tran leak_x_pa  param='abs(x_end-x_start)*ctot/8.4u*1e12'
.meas tran leak_xr_pa param='abs(xr_end-xr_start)*ctot/8.4u*1e12'
* what the comparator sees, referred to the input through the attenuation of about 2.07
.meas tran droop_lsb  param='abs((x_end-x_start)-(xr_end-xr_start))*2.07/lsb'
.end
