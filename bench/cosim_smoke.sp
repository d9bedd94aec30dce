elvs_ctrl_cosim two frames from fixed comparator levels
* ------------------------------------------------------------------------
* cosim_smoke.sp   control logic clocked through d_cosim
* ------------------------------------------------------------------------
.param vddd=1.2
.include $ROOT/spice/elvs_ctrl_cosim.spice

* supply and clock
vddd   vddd    0 {vddd}
vclk   clk_src 0 pulse(0 {vddd} 0 200p 200p 156.05n 312.5n)
rclk   clk_src clk 100

* reset and comparator levels
* Reset is released 1 ns after a rising edge, so frame edge 0 falls at
* 937.5 ns. ss_trip rises at cycle 9.5 of each frame (k = 6), and sa_high
* is low in the offset frame (s = 511) and high in the next (s = 0).
vrst   rst_src 0 pwl(0 0 626n 0 626.2n {vddd})
rrst   rst_src rst_n 100
vtrip  trip_src 0 pulse(0 {vddd} 3906.25n 200p 200p 4u 10u)
rtrip  trip_src ss_trip 100
vhigh  high_src 0 pwl(0 0 10.5u 0 10.5002u {vddd})
rhigh  high_src sa_high 100

xctrl  clk rst_n ss_trip sa_high s_trk s_xrst s_hold az sel_ramp ss_en sa_clk
+      dac0 dac1 dac2 dac3 dac4 dac5 dac6 dac7 dac8
+      sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+      code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 valid vddd 0
+      elvs_ctrl_cosim

* code as a number
bcode  code_value 0 v=(v(code0) + 2*v(code1) + 4*v(code2) + 8*v(code3) + 16*v(code4)
+      + 32*v(code5) + 64*v(code6) + 128*v(code7) + 256*v(code8) + 512*v(code9)
+      + 1024*v(code10)) / {vddd}
bdac   dac_value  0 v=(v(dac0) + 2*v(dac1) + 4*v(dac2) + 8*v(dac3) + 16*v(dac4)
+      + 32*v(dac5) + 64*v(dac6) + 128*v(dac7) + 256*v(dac8)) / {vddd}

.tran 0.2n 21u 0 1n

* ------------------------------------------------------------------------
* figures
* ------------------------------------------------------------------------
* Frame 1 edge c is at 937.5 + 312.5 c ns, frame 2 edge c 10 us later.
.control
run
meas tran vddd_level  find v(vddd)       at=1u
let half = vddd_level / 2
meas tran code_offset find v(code_value) at=10.8u
meas tran code_frame2 find v(code_value) at=20.8u
meas tran dac_offset  find v(dac_value)  at=10.8u
meas tran dac_frame2  find v(dac_value)  at=20.8u
meas tran sel6_frame2 find v(sel6)       at=17u
meas tran valid_time  when v(valid)=$&half rise=1
meas tran valid_high  trig v(valid) val=$&half rise=1 targ v(valid) val=$&half fall=1
meas tran sa_clk_area integ v(sa_clk) from=10.5u to=21u

* output delays from the clock edge that moves them, 50 % to 50 %
meas tran delay_s_xrst_fall   trig v(clk) val=$&half fall=1 td=11.6u targ v(s_xrst)   val=$&half fall=1 td=11.6u
meas tran delay_sel_ramp_rise trig v(clk) val=$&half fall=1 td=11.9u targ v(sel_ramp) val=$&half rise=1 td=11.9u
meas tran delay_s_trk_fall    trig v(clk) val=$&half rise=1 td=11.8u targ v(s_trk)    val=$&half fall=1 td=11.8u
meas tran delay_az_fall       trig v(clk) val=$&half rise=1 td=11.8u targ v(az)       val=$&half fall=1 td=11.8u
meas tran delay_s_hold_rise   trig v(clk) val=$&half rise=1 td=16.8u targ v(s_hold)   val=$&half rise=1 td=16.8u
meas tran delay_ss_en_fall    trig v(clk) val=$&half rise=1 td=16.8u targ v(ss_en)    val=$&half fall=1 td=16.8u
meas tran delay_sa_clk_rise   trig v(clk) val=$&half fall=1 td=16.9u targ v(sa_clk)   val=$&half rise=1 td=16.9u
meas tran delay_sa_clk_fall   trig v(clk) val=$&half rise=1 td=17.1u targ v(sa_clk)   val=$&half fall=1 td=17.1u
meas tran delay_valid_rise    trig v(clk) val=$&half rise=1 td=19.9u targ v(valid)    val=$&half rise=1 td=19.9u
meas tran delay_s_trk_rise    trig v(clk) val=$&half rise=1 td=10.9u targ v(s_trk)    val=$&half rise=1 td=10.9u
meas tran delay_s_xrst_rise   trig v(clk) val=$&half rise=1 td=10.9u targ v(s_xrst)   val=$&half rise=1 td=10.9u

* scaled figures
let valid_time_us = valid_time * 1e6
let valid_high_ns = valid_high * 1e9
let sa_clk_pulses = sa_clk_area / (156.25e-9 * vddd_level)
echo "valid_time_us = $&valid_time_us"
echo "valid_high_ns = $&valid_high_ns"
echo "sa_clk_pulses = $&sa_clk_pulses"

* expected: codes 703 and 321, dac 511, window 6, one valid clock, 9 evaluations
let errors = 0
let errors = errors + (abs(code_offset - 703) gt 0.01) + (abs(code_frame2 - 321) gt 0.01)
let errors = errors + (abs(dac_offset - 511) gt 0.01) + (sel6_frame2 lt half)
let errors = errors + (abs(valid_high_ns - 312.5) gt 1) + (abs(sa_clk_pulses - 9) gt 0.05)
echo "smoke_errors = $&errors"

* delays in ns
let delay_s_xrst_fall_ns   = delay_s_xrst_fall * 1e9
let delay_sel_ramp_rise_ns = delay_sel_ramp_rise * 1e9
let delay_s_trk_fall_ns    = delay_s_trk_fall * 1e9
let delay_az_fall_ns       = delay_az_fall * 1e9
let delay_s_hold_rise_ns   = delay_s_hold_rise * 1e9
let delay_ss_en_fall_ns    = delay_ss_en_fall * 1e9
let delay_sa_clk_rise_ns   = delay_sa_clk_rise * 1e9
let delay_sa_clk_fall_ns   = delay_sa_clk_fall * 1e9
let delay_valid_rise_ns    = delay_valid_rise * 1e9
let delay_s_trk_rise_ns    = delay_s_trk_rise * 1e9
let delay_s_xrst_rise_ns   = delay_s_xrst_rise * 1e9
print delay_s_xrst_fall_ns delay_sel_ramp_rise_ns delay_s_trk_fall_ns delay_az_fall_ns
print delay_s_hold_rise_ns delay_ss_en_fall_ns delay_sa_clk_rise_ns delay_sa_clk_fall_ns
print delay_valid_rise_ns delay_s_trk_rise_ns delay_s_xrst_rise_ns
.endc
.end
