elvs column hold droop of x and xr
* ------------------------------------------------------------------------
* droop.sp   charge loss on x, xr and l over a 9 us hold
* ------------------------------------------------------------------------
.param lsb  = '0.8/2048'
.param ctot = 4.2p
* l: 16 units, the bridge and the trim units
.param cl   = 1.1p

vdda vdda 0 {vdd}
* pixel source: 10 kOhm and 1 pF of column line
vpix  pix 0 0.375
xrpix pix vin 0 rppd w=0.5e-6 l=18.96e-6 b=0 m=1
cline vin 0 1p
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
* controls: sample in window 5, then windows 0 and 6 at midcode and hold
* ------------------------------------------------------------------------
* Window 0 puts node l lowest, where its off switches see the most voltage,
* and x 73 mV under vcm. The copy in window 6 holds x 73 mV over vcm.
vxrst xrst 0 pwl(0 {vdd} 200n {vdd} 201n 0)
vtrk  trk  0 pwl(0 {vdd} 250n {vdd} 251n 0)
vhold hold 0 pwl(0 0 300n 0 301n {vdd})
vsel5 sel5 0 pwl(0 {vdd} 400n {vdd} 401n 0)
vsel0 sel0 0 pwl(0 0 400n 0 401n {vdd})
vsel0h sel0h 0 0
vb8   b8   0 pwl(0 0 400n 0 401n {vdd})
vsel1 sel1 0 0
vsel2 sel2 0 0
vsel3 sel3 0 0
vsel4 sel4 0 0
vsel6 sel6 0 0
vsel6h sel6h 0 pwl(0 0 400n 0 401n {vdd})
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
xsmp vin x xr tap5 trk xrst hold tap5 vdda 0
+ 0 0 0 0 0 0 0 elvs_sample
xmux tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 vrl vrh vdda 0
+ 0 0 0 0 0 0 0 0 b8 0 0 0 trk hold xrst saclk outp outn 0 0 0 0 elvs_mux
xdsw x l vrl vrh bits bits bits bits bits bits bits bits b8 tr1 tr1 bits xrst tap5
+ p0 p1 p2 p3 p4 p5 p6 p7 p8 t0 t1 t2 vdda 0
+ 0 0 0 0 0 0 0 0 0 0 elvs_dac_switch
xdar x l p0 p1 p2 p3 p4 p5 p6 p7 p8 vrl t0 t1 t2 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 elvs_dac_array
xsa  x xr saclk outp outn vdda 0 vin 0 0 0 0 elvs_sacmp
xbp  outp_buf outp vdda 0 sg13g2_buf_1
xbn  outn_buf outn vdda 0 sg13g2_buf_1

* copy in window 6
xsmph vin xh xrh tap5 trk xrst hold tap5 vdda 0
+ 0 0 0 0 0 0 0 elvs_sample
xmuxh tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19
+ sel0h sel1 sel2 sel3 sel4 sel5 sel6h sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 vrlh vrhh vdda 0
+ 0 0 0 0 0 0 0 0 b8 0 0 0 trk hold xrst saclk outph outnh 0 0 0 0 elvs_mux
xdswh xh lh vrlh vrhh bits bits bits bits bits bits bits bits b8 tr1 tr1 bits xrst tap5
+ p0h p1h p2h p3h p4h p5h p6h p7h p8h t0h t1h t2h vdda 0
+ 0 0 0 0 0 0 0 0 0 0 elvs_dac_switch
xdarh xh lh p0h p1h p2h p3h p4h p5h p6h p7h p8h vrlh t0h t1h t2h 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 elvs_dac_array
xsah  xh xrh saclk outph outnh vdda 0 vin 0 0 0 0 elvs_sacmp
xbph  outph_buf outph vdda 0 sg13g2_buf_1
xbnh  outnh_buf outnh vdda 0 sg13g2_buf_1

* ------------------------------------------------------------------------
* analysis
* ------------------------------------------------------------------------
* The droop is read from 1 us to 9.4 us, the longest hold of a frame.
.save v(x) v(xr) v(l) v(xh) v(xrh) v(lh)
.tran 2n 9.4u
.meas tran x_start   find v(x)   at=1u
.meas tran x_end     find v(x)   at=9.4u
.meas tran xr_start  find v(xr)  at=1u
.meas tran xr_end    find v(xr)  at=9.4u
.meas tran l_start   find v(l)   at=1u
.meas tran l_end     find v(l)   at=9.4u
.meas tran xh_start  find v(xh)  at=1u
.meas tran xh_end    find v(xh)  at=9.4u
.meas tran xrh_start find v(xrh) at=1u
.meas tran xrh_end   find v(xrh) at=9.4u
.meas tran lh_start  find v(lh)  at=1u
.meas tran lh_end    find v(lh)  at=9.4u

* per window
.meas tran leak_x_w0_pa  param='abs(x_end-x_start)*ctot/8.4u*1e12'
.meas tran leak_xr_w0_pa param='abs(xr_end-xr_start)*ctot/8.4u*1e12'
.meas tran leak_l_w0_pa  param='abs(l_end-l_start)*cl/8.4u*1e12'
.meas tran leak_x_w6_pa  param='abs(xh_end-xh_start)*ctot/8.4u*1e12'
.meas tran leak_xr_w6_pa param='abs(xrh_end-xrh_start)*ctot/8.4u*1e12'
.meas tran leak_l_w6_pa  param='abs(lh_end-lh_start)*cl/8.4u*1e12'
* what the comparator sees, referred to the input through the attenuation of about 2.07
.meas tran droop_w0_lsb  param='abs((x_end-x_start)-(xr_end-xr_start))*2.07/lsb'
.meas tran droop_w6_lsb  param='abs((xh_end-xh_start)-(xrh_end-xrh_start))*2.07/lsb'

* worst of both
.meas tran leak_x_pa  param='max(leak_x_w0_pa,leak_x_w6_pa)'
.meas tran leak_xr_pa param='max(leak_xr_w0_pa,leak_xr_w6_pa)'
.meas tran leak_l_pa  param='max(leak_l_w0_pa,leak_l_w6_pa)'
.meas tran droop_lsb  param='max(droop_w0_lsb,droop_w6_lsb)'
.end
