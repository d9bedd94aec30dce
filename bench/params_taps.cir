elvs column tap settling for the real-number model
* ------------------------------------------------------------------------
* params_taps.cir   window settling at the first SAR decision
* ------------------------------------------------------------------------
* Sourced by params.sp. Each window gets one clock: window 5 with x in
* reset, the reset released a quarter clock in, window k with the midcode
* at half a clock, and the reading half a clock later.
.include "@HEADER@"
.include "@NETLIST@"

vdda vdda 0 {vdd}

@TAPS@
@TSEL@
vtrst trst 0 @TRST@
vtb8  tb8  0 @TB8@
vtlow tlow 0 0
vthi  thigh 0 {vdd}
xtmux tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19
+ tsel0 tsel1 tsel2 tsel3 tsel4 tsel5 tsel6 tsel7 tsel8 tsel9 tsel10 tsel11 tsel12 tsel13 tsel14 tsel15
+ tvrl tvrh vdda 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 elvs_mux
xtsw  tx tl tvrl tvrh tlow tlow tlow tlow tlow tlow tlow tlow tb8 thigh thigh tlow trst tap5
+ tp0 tp1 tp2 tp3 tp4 tp5 tp6 tp7 tp8 tt0 tt1 tt2 vdda 0
+ 0 0 0 0 0 0 0 0 0 0 elvs_dac_switch
xtar  tx tl tp0 tp1 tp2 tp3 tp4 tp5 tp6 tp7 tp8 tvrl tt0 tt1 tt2 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 elvs_dac_array
.end
