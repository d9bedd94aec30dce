elvs_sscmp auto-zero, loop stability and coarse trip
* ------------------------------------------------------------------------
* sscmp.sp   inverter comparator: settling, phase margin, trip error
* ------------------------------------------------------------------------

* ------------------------------------------------------------------------
* frame timing
* ------------------------------------------------------------------------
.param tclk    = 312.5n
.param taz     = {3*tclk}
.param tsel    = {3.5*tclk}
.param tedge   = 0.5n
.param slope   = 0.16e6

* The ramp leaves 0.20 V on the sel_ramp edge, half a clock late, so an
* input of 0.205 V still crosses on the ramp. It runs on to 1.05 V and en
* falls a clock later, so a slow trip at 0.995 V still meets a moving ramp.
.param tramp   = {tsel+tedge}
.param tcoarse = {tramp+0.85/slope+tclk}

* ------------------------------------------------------------------------
* supplies, one per instance for current
* ------------------------------------------------------------------------
vlow   vdd_low  0 {vdd}
vhigh  vdd_high 0 {vdd}
vmid   vdd_mid  0 {vdd}
vref   vdd_ref  0 {vdd}
vleak  vdd_leak 0 {vdd}
vpm    vdd_pm   0 {vdd}

* ------------------------------------------------------------------------
* controls
* ------------------------------------------------------------------------
vaz    az       0 pwl 0 {vdd} {taz} {vdd} {taz+tedge} 0
vsel   sel_ramp 0 pwl 0 0 {tsel} 0 {tsel+tedge} {vdd}
ven    en       0 pwl 0 {vdd} {tcoarse} {vdd} {tcoarse+tedge} 0
vhold  on       0 {vdd}
voff   off      0 0

* ------------------------------------------------------------------------
* ramp through 500 Ohm, inputs through 10 kOhm and 1 pF of column line
* ------------------------------------------------------------------------
vramp  ramp_src 0 pwl 0 0.2 {tramp} 0.2 {tramp+0.85/slope} 1.05
vflat  flat_src 0 0.2
rrlow  ramp_src ramp_low  500
rrhigh ramp_src ramp_high 500
rrmid  ramp_src ramp_mid  500
rrref  flat_src ramp_ref  500
rrleak flat_src ramp_leak 500
rrpm   flat_src ramp_pm   500

vinlow  vin_low_src  0 0.205
vinhigh vin_high_src 0 0.995
vinmid  vin_mid_src  0 0.6
rvlow   vin_low_src  vin_low  10k
rvhigh  vin_high_src vin_high 10k
rvmid   vin_mid_src  vin_mid  10k
rvref   vin_mid_src  vin_ref  10k
rvleak  vin_high_src vin_leak 10k
rvpm    vin_mid_src  vin_pm   10k
clow    vin_low  0 1p
chigh   vin_high 0 1p
cmid    vin_mid  0 1p
cref    vin_ref  0 1p
cleak   vin_leak 0 1p
cpm     vin_pm   0 1p

* ------------------------------------------------------------------------
* comparators
* ------------------------------------------------------------------------
* frame from the low rail, 0.205 V
xlow  ramp_low  vin_low  az sel_ramp en out_low  vdd_low  0 elvs_sscmp
* frame from the high rail, 0.995 V
xhigh ramp_high vin_high az sel_ramp en out_high vdd_high 0 elvs_sscmp
* frame at mid-scale, delay and current
xmid  ramp_mid  vin_mid  az sel_ramp en out_mid  vdd_mid  0 elvs_sscmp
* auto-zero held, the settled trip point
xref  ramp_ref  vin_ref  on off      on out_ref  vdd_ref  0 elvs_sscmp
* Cos droop, flat ramp below the input
xleak ramp_leak vin_leak az sel_ramp on out_leak vdd_leak 0 elvs_sscmp
* loop gain, auto-zero held
xpm   ramp_pm   vin_pm   on off      on out_pm   vdd_pm   0 elvs_sscmp

* the column's receiving kit buffer on vddd as the load
vddd   vddd     0 {vddd}
xbllow  trip_low  out_low  vddd 0 sg13g2_buf_1
xblhigh trip_high out_high vddd 0 sg13g2_buf_1
xblmid  trip_mid  out_mid  vddd 0 sg13g2_buf_1
xblref  trip_ref  out_ref  vddd 0 sg13g2_buf_1
xblleak trip_leak out_leak vddd 0 sg13g2_buf_1
xblpm   trip_pm   out_pm   vddd 0 sg13g2_buf_1

.ic v(xlow.inv_in)=0     v(xlow.inv_out)=0
.ic v(xhigh.inv_in)={vdd} v(xhigh.inv_out)={vdd}

* Shunt test currents at both ends of the auto-zero switch. Two runs give
* the two-port of the loop, from which its return ratio is computed.
iin  0 xpm.inv_in  dc 0 ac 1
iout 0 xpm.inv_out dc 0 ac 0

* ------------------------------------------------------------------------
* known loop for the return-ratio arithmetic, 53.17 deg by hand
* ------------------------------------------------------------------------
gknown  known_out 0 known_in 0 10u
rknown  known_in  known_out 4meg
roknown known_out 0 10meg
cgknown known_in  0 200f
coknown known_out 0 10f
iknin   0 known_in  dc 0 ac 1
iknout  0 known_out dc 0 ac 0

.control
* ------------------------------------------------------------------------
* frame transient
* ------------------------------------------------------------------------
save v(xlow.inv_in) v(xhigh.inv_in) v(xref.inv_in) v(xleak.inv_in)
+ out_low out_high out_mid ramp_src vdd_mid i(vmid) xpm.inv_in xpm.inv_out
+ known_in known_out
tran 0.5n 10.05u

let vdd  = v(vdd_mid)[0]
let half = vdd/2

* A failed measure leaves its vector as it was, so every measure starts
* from a sentinel and the run stops if one is still there.
set tran_measures = ( in_low in_high in_ref t_settle_low t_settle_high t_cross t_mid t_low t_high r_low r_high r_mid hold_low hold_high hold_mid leak_start leak_end iaz iframe )
foreach name $tran_measures
  let $name = -1e30
end

* auto-zero settling
meas tran in_low  find v(xlow.inv_in)  at=900n
meas tran in_high find v(xhigh.inv_in) at=900n
meas tran in_ref  find v(xref.inv_in)  at=900n
let settle_low  = abs(in_low  - in_ref)*1e3
let settle_high = abs(in_high - in_ref)*1e3
let az_settle = max(settle_low, settle_high)
let in_az    = time lt 900e-9
let gap_low  = abs(v(xlow.inv_in)  - v(xref.inv_in))*in_az
let gap_high = abs(v(xhigh.inv_in) - v(xref.inv_in))*in_az
meas tran t_settle_low  when gap_low=2e-3  fall=last
meas tran t_settle_high when gap_high=2e-3 fall=last
let settle_ns = max(t_settle_low, t_settle_high)*1e9

* trip at mid-scale
meas tran t_cross when v(ramp_src)=0.6 rise=1
meas tran t_mid   when v(out_mid)=half rise=1 td=1.1u
let delay = (t_mid - t_cross)*1e9

* trip error at both ends
meas tran t_low   when v(out_low)=half  rise=1 td=1.1u
meas tran t_high  when v(out_high)=half rise=1 td=1.1u
meas tran r_low   find v(ramp_src) at=$&t_low
meas tran r_high  find v(ramp_src) at=$&t_high
meas tran r_mid   find v(ramp_src) at=$&t_mid
let err_low  = (r_low  - 0.205)*1e3
let err_high = (r_high - 0.995)*1e3
let err_mid  = (r_mid  - 0.6)*1e3
let err_max  = max(abs(err_low), abs(err_high))

* ss_out must stay high to the end of the coarse phase
foreach name t_low t_high t_mid
  if $name lt -1e29
    echo "error: no trip edge for $name"
    quit 1
  end
end
let after_low  = t_low  + 20e-9
let after_high = t_high + 20e-9
let after_mid  = t_mid  + 20e-9
meas tran hold_low  min v(out_low)  from=$&after_low  to=6.6u
meas tran hold_high min v(out_high) from=$&after_high to=6.6u
meas tran hold_mid  min v(out_mid)  from=$&after_mid  to=6.6u
let hold = min(hold_low, min(hold_high, hold_mid))

* Cos droop over the coarse phase, referred to the ramp
meas tran leak_start find v(xleak.inv_in) at=1.2u
meas tran leak_end   find v(xleak.inv_in) at=5.9u
let droop = 2*abs(leak_end - leak_start)*1e3

* supply current
meas tran iaz    avg i(vmid) from=600n to=900n
meas tran iframe avg i(vmid) from=0 to=10u
let iaz_ua    = -iaz*1e6
let iframe_ua = -iframe*1e6

foreach name $tran_measures
  if $name lt -1e29
    echo "error: measure $name failed"
    quit 1
  end
end

echo "az_settle_mv       = $&az_settle"
echo "az_settle_low_mv   = $&settle_low"
echo "az_settle_high_mv  = $&settle_high"
echo "az_settle_ns       = $&settle_ns"
echo "delay_ns           = $&delay"
echo "trip_err_lo_mv     = $&err_low"
echo "trip_err_hi_mv     = $&err_high"
echo "trip_err_mid_mv    = $&err_mid"
echo "trip_err_mv        = $&err_max"
echo "cos_droop_mv       = $&droop"
echo "iaz_ua             = $&iaz_ua"
echo "iframe_ua          = $&iframe_ua"
echo "ss_hold_min_v      = $&hold"

if hold lt half
  echo "error: ss_out fell back after the trip"
  quit 1
end

* ------------------------------------------------------------------------
* loop gain of the auto-zero loop
* ------------------------------------------------------------------------
* return ratio of the inverter from the two-port impedances
define ratio(z11, z12, z21, z22) z12*(z12 - z21)/(z11*z22 - z12*z12)

ac dec 40 1k 100G
let z11 = v(xpm.inv_in)
let z21 = v(xpm.inv_out)
let k11 = v(known_in)
let k21 = v(known_out)
alter iin    acmag=0
alter iout   acmag=1
alter iknin  acmag=0
alter iknout acmag=1
ac dec 40 1k 100G
let z12 = v(xpm.inv_in)
let z22 = v(xpm.inv_out)
let k12 = v(known_in)
let k22 = v(known_out)
let z11 = ac1.z11
let z21 = ac1.z21
let k11 = ac1.k11
let k21 = ac1.k21

let loop       = ratio(z11, z12, z21, z22)
let loop_mag   = mag(loop)
let loop_ph    = cph(loop)*180/pi
let known      = ratio(k11, k12, k21, k22)
let known_mag  = mag(known)
let known_ph   = cph(known)*180/pi

foreach name f_unity ph_unity f_known ph_known
  let $name = -1e30
end
meas ac f_unity  when loop_mag=1 fall=1
meas ac ph_unity find loop_ph at=$&f_unity
meas ac f_known  when known_mag=1 fall=1
meas ac ph_known find known_ph at=$&f_known
foreach name f_unity ph_unity f_known ph_known
  if $name lt -1e29
    echo "error: measure $name failed"
    quit 1
  end
end

* inv_out lag, the output node of the two-port at 10 kHz
let det_z  = z11*z22 - z12*z21
let y_out  = (z11 - z12)/det_z
let lag_ns = imag(y_out[40])/(2*pi*real(frequency[40]))/real(y_out[40])*1e9

let pm          = 180 + ph_unity
let pm_known    = 180 + ph_known
let gain_db     = db(loop_mag[0])
let f_unity_mhz = f_unity/1e6

if abs(pm_known - 53.17) gt 0.5
  echo "error: known loop reads $&pm_known deg"
  quit 1
end

echo "az_pm_deg          = $&pm"
echo "az_unity_mhz       = $&f_unity_mhz"
echo "az_loop_gain_db    = $&gain_db"
echo "inv_out_lag_ns     = $&lag_ns"
echo "pm_check_deg       = $&pm_known"
.endc

.end
