* ------------------------------------------------------------------------
* elvs_ctrl_cosim.spice   control logic in Icarus through d_cosim
* ------------------------------------------------------------------------
.subckt elvs_ctrl_cosim
+ clk rst_n ss_trip sa_high s_trk s_xrst s_hold az sel_ramp ss_en sa_clk dac0 dac1 dac2 dac3
+ dac4 dac5 dac6 dac7 dac8 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11
+ sel12 sel13 sel14 sel15 code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10
+ valid vddd vss

* inputs
* Both thresholds sit at vddd/2 so that no input passes through x, which
* Verilog would take as a second clock edge.
ain [%vd(clk vss) %vd(rst_n vss) %vd(ss_trip vss) %vd(sa_high vss)]
+ [d_clk d_rst_n d_ss_trip d_sa_high] elvs_ctrl_in
.model elvs_ctrl_in adc_bridge in_low={vddd/2} in_high={vddd/2}
+ rise_delay=100p fall_delay=100p

* logic
* Vector ports of the module map most significant bit first.
alogic [d_clk d_rst_n d_ss_trip d_sa_high]
+ [
+ d_s_trk d_s_xrst d_s_hold d_az d_sel_ramp d_ss_en d_sa_clk d_dac8 d_dac7 d_dac6 d_dac5
+ d_dac4 d_dac3 d_dac2 d_dac1 d_dac0 d_sel15 d_sel14 d_sel13 d_sel12 d_sel11 d_sel10 d_sel9
+ d_sel8 d_sel7 d_sel6 d_sel5 d_sel4 d_sel3 d_sel2 d_sel1 d_sel0 d_code10 d_code9 d_code8
+ d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_valid
+ ] elvs_ctrl_logic
* The build writes the d_cosim model with the absolute path of the Icarus
* image, because ngspice expands $ROOT in an include path but not in
* sim_args.
.include $ROOT/build/rtl/elvs_ctrl_logic.spice

* outputs
aout [
+ d_s_trk d_s_xrst d_s_hold d_az d_sel_ramp d_ss_en d_sa_clk d_dac8 d_dac7 d_dac6 d_dac5
+ d_dac4 d_dac3 d_dac2 d_dac1 d_dac0 d_sel15 d_sel14 d_sel13 d_sel12 d_sel11 d_sel10 d_sel9
+ d_sel8 d_sel7 d_sel6 d_sel5 d_sel4 d_sel3 d_sel2 d_sel1 d_sel0 d_code10 d_code9 d_code8
+ d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_valid
+ ] [
+ %vd(s_trk vss) %vd(s_xrst vss) %vd(s_hold vss) %vd(az vss) %vd(sel_ramp vss) %vd(ss_en vss)
+ %vd(sa_clk vss) %vd(dac8 vss) %vd(dac7 vss) %vd(dac6 vss) %vd(dac5 vss) %vd(dac4 vss)
+ %vd(dac3 vss) %vd(dac2 vss) %vd(dac1 vss) %vd(dac0 vss) %vd(sel15 vss) %vd(sel14 vss)
+ %vd(sel13 vss) %vd(sel12 vss) %vd(sel11 vss) %vd(sel10 vss) %vd(sel9 vss) %vd(sel8 vss)
+ %vd(sel7 vss) %vd(sel6 vss) %vd(sel5 vss) %vd(sel4 vss) %vd(sel3 vss) %vd(sel2 vss)
+ %vd(sel1 vss) %vd(sel0 vss) %vd(code10 vss) %vd(code9 vss) %vd(code8 vss) %vd(code7 vss)
+ %vd(code6 vss) %vd(code5 vss) %vd(code4 vss) %vd(code3 vss) %vd(code2 vss) %vd(code1 vss)
+ %vd(code0 vss) %vd(valid vss)
+ ] elvs_ctrl_out
.model elvs_ctrl_out dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2}
+ input_load=1f t_rise=200p t_fall=200p
.ends
