elvs_dac_array boundary step at every trim code
* ------------------------------------------------------------------------
* array_step.sp   boundary step of the drawn array per trim code
* ------------------------------------------------------------------------
* array.tcl fills the @...@ fields.
.include "@HEADER@"
.include "@NETLIST@"
.param tcode=0

* ------------------------------------------------------------------------
* supplies and window
* ------------------------------------------------------------------------
vdda   vdda   0 {vdd}
vcm    vcm    0 0.375
vrl_in vrl_in 0 0.375
vrh_in vrh_in 0 0.575
xrrl   vrl_in vrl 0 rppd w=0.5e-6 l=1.654e-6 b=0 m=1
xrrh   vrh_in vrh 0 rppd w=0.5e-6 l=1.654e-6 b=0 m=1

* ------------------------------------------------------------------------
* trim bits from the code; reset, then codes 0, 15, 16 and 511
* ------------------------------------------------------------------------
vt0 trim0 0 {vdd*(tcode-2*floor(tcode/2))}
vt1 trim1 0 {vdd*(floor(tcode/2)-2*floor(tcode/4))}
vt2 trim2 0 {vdd*floor(tcode/4)}

vrst s_xrst 0 pwl 0 {vdd} 190n {vdd} 200n 0
vb0 b0 0 pwl 0 0 400n 0 401n {vdd} 600n {vdd} 601n 0 800n 0 801n {vdd}
vb1 b1 0 pwl 0 0 400n 0 401n {vdd} 600n {vdd} 601n 0 800n 0 801n {vdd}
vb2 b2 0 pwl 0 0 400n 0 401n {vdd} 600n {vdd} 601n 0 800n 0 801n {vdd}
vb3 b3 0 pwl 0 0 400n 0 401n {vdd} 600n {vdd} 601n 0 800n 0 801n {vdd}
vb4 b4 0 pwl 0 0 600n 0 601n {vdd}
vb5 b5 0 pwl 0 0 800n 0 801n {vdd}
vb6 b6 0 pwl 0 0 800n 0 801n {vdd}
vb7 b7 0 pwl 0 0 800n 0 801n {vdd}
vb8 b8 0 pwl 0 0 800n 0 801n {vdd}

* ------------------------------------------------------------------------
* array with its switches, and the sampling capacitor as the load of x
* ------------------------------------------------------------------------
xdsw x l vrl vrh b0 b1 b2 b3 b4 b5 b6 b7 b8 trim0 trim1 trim2 s_xrst vcm
+ p0 p1 p2 p3 p4 p5 p6 p7 p8 t0 t1 t2 vdda 0
+ 0 0 0 0 0 0 0 0 0 0 elvs_dac_switch
xdar x l p0 p1 p2 p3 p4 p5 p6 p7 p8 vrl t0 t1 t2 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 elvs_dac_array

* s held on vcm, as in the conversion
vtrk  s_trk  0 0
vhold s_hold 0 {vdd}
xsmp vcm x xr vcm s_trk s_xrst s_hold vcm vdda 0
+ 0 0 0 0 0 0 0 elvs_sample

* ------------------------------------------------------------------------
* trim search
* ------------------------------------------------------------------------
* The sample's mismatch holds over alterparam and reset, so one run
* serves all eight codes.
.control
save v(x)
foreach code 0 1 2 3 4 5 6 7
  alterparam tcode = $code
  reset
  tran 1n 1000n
  meas tran x0   find v(x) at=390n
  meas tran x15  find v(x) at=590n
  meas tran x16  find v(x) at=790n
  meas tran x511 find v(x) at=990n
  let step = (x16 - x15) / ((x511 - x0) / 511)
  echo "step_code$code = $&step"
  destroy all
end
.endc
.end
