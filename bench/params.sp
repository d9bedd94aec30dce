elvs column block parameters for the real-number model
* ------------------------------------------------------------------------
* params.sp   DAC weights, taps, trips, offset and noise
* ------------------------------------------------------------------------
* params.tcl fills the @...@ fields. Three testbenches share one transient,
* each on its own instances, and the StrongARM's circuit follows it.
.include "@HEADER@"
.include "@NETLIST@"
.include "@STDCELLS@"

.param tck   = 312.5n
.param vcm   = 0.375
.param vint  = 0.15

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vddn vddn 0 {vdd}
vcm  vcm  0 {vcm}
btemp tkelvin 0 v = temper + 273.15

* ------------------------------------------------------------------------
* DAC weights: array, switches, Cs and the comparator on x
* ------------------------------------------------------------------------
* Each trim code gets a segment: x reset, then one bit at a time, then vrl
* and vrh together, then vref0. s stays on vref0 throughout.
vwl   wvrl_in 0 @WVRL@
vwh   wvrh_in 0 @WVRH@
xrwl  wvrl_in wvrl 0 rppd w=0.5e-6 l=1.654e-6 b=0 m=1
xrwh  wvrh_in wvrh 0 rppd w=0.5e-6 l=1.654e-6 b=0 m=1
vwref wref 0 @WREF@
vwrst wrst 0 @WRST@
vwtrk wtrk 0 0
vwhld whold 0 {vdd}
vwclk wclk 0 0
@WBITS@
@WTRIM@
xwsmp vcm wx wxr vcm wtrk wrst whold wref vdda 0 elvs_sample
xwsw  wx wl wvrl wvrh wb0 wb1 wb2 wb3 wb4 wb5 wb6 wb7 wb8 wtr0 wtr1 wtr2 wrst vcm
+ wp0 wp1 wp2 wp3 wp4 wp5 wp6 wp7 wp8 wt0 wt1 wt2 vdda 0 elvs_dac_switch
xwar  wx wl wp0 wp1 wp2 wp3 wp4 wp5 wp6 wp7 wp8 wvrl wt0 wt1 wt2 0 elvs_dac_array
xwsa  wx wxr wclk wsap wsan vdda 0 elvs_sacmp

* ------------------------------------------------------------------------
* tap settling: window 5 for a cycle, then window k at midcode
* ------------------------------------------------------------------------
@TAPS@
@TSEL@
vtrst trst 0 @TRST@
vtb8  tb8  0 @TB8@
vtlow tlow 0 0
vthi  thigh 0 {vdd}
xtmux tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19
+ tsel0 tsel1 tsel2 tsel3 tsel4 tsel5 tsel6 tsel7 tsel8 tsel9 tsel10 tsel11 tsel12 tsel13 tsel14 tsel15
+ tvrl tvrh vdda 0 elvs_mux
xtsw  tx tl tvrl tvrh tlow tlow tlow tlow tlow tlow tlow tlow tb8 thigh thigh tlow trst tap5
+ tp0 tp1 tp2 tp3 tp4 tp5 tp6 tp7 tp8 tt0 tt1 tt2 vdda 0 elvs_dac_switch
xtar  tx tl tp0 tp1 tp2 tp3 tp4 tp5 tp6 tp7 tp8 tvrl tt0 tt1 tt2 0 elvs_dac_array

* ------------------------------------------------------------------------
* coarse trip: three inputs on the frame's ramp
* ------------------------------------------------------------------------
* The ramp leaves 0.20 V half a clock after sel_ramp and rises 50 mV a
* clock, as in the frame, through 500 Ohm.
vcaz  caz  0 pwl 0 {vdd} {3*tck} {vdd} {3*tck+0.5n} 0
vcsel csel 0 pwl 0 0 {3.5*tck} 0 {3.5*tck+0.5n} {vdd}
vcen  cen  0 {vdd}
vcrmp cramp_src 0 pwl 0 0.2 {3.5*tck+0.5n} 0.2 {3.5*tck+0.5n+0.85/0.16e6} 1.05
@COARSE@

* The operating point would leave the NOR latch metastable.
.ic v(wsap)=0

* With the switches and the sampling cell extracted, the operating point
* failed in some mismatch samples, so the run starts from zero (uic). The
* first 300 ns hold x in reset and settle the taps before any reading.

.control
set numdgt = 10
save v(wx) v(wxr) v(tvrl) v(tvrh) v(cramp_src) @COARSE_SAVE@
+ v(vdda)
tran 2n @STOP@ uic
if time[length(time) - 1] lt @STOP@ - 1n
  echo "error: the transient stopped early"
  quit 1
end
let half = v(vdda)[0]/2

* ------------------------------------------------------------------------
* DAC weights and tap settling
* ------------------------------------------------------------------------
@MEASURES@

* ------------------------------------------------------------------------
* coarse trip
* ------------------------------------------------------------------------
@COARSE_MEASURES@

* ------------------------------------------------------------------------
* StrongARM offset, first flips up and down
* ------------------------------------------------------------------------
* The StrongARM runs as a circuit of its own, because the 2 ns step above
* spans its integration phase and a finer one stopped the whole transient.
source @STRONGARM@
save v(sclk) v(soutp) v(soutn) v(sinp) v(sinn) v(xsa.sp) v(xsa.sn) v(vdda)
tran 0.2n @SASTOP@
if time[length(time) - 1] lt @SASTOP@ - 1n
  echo "error: the StrongARM transient stopped early"
  quit 1
end
let half = v(vdda)[0]/2
let t_up = -1e30
let t_down = -1e30
* The first decisions of each half are skipped: the latch's state after
* the operating point and after the turn is not a decision on the input.
meas tran t_up   when v(soutp)=$&half rise=1 td=@SUPLATE@
meas tran t_down when v(soutn)=$&half rise=1 td=@SPEAKLATE@
if (t_up lt -1e29) or (t_down lt -1e29)
  echo "error: no StrongARM flip, offset beyond the ramp's span"
  quit 1
end
let e_up   = floor((t_up   - 156.25e-9)/312.5e-9)*312.5e-9 + 156.25e-9
let e_down = floor((t_down - 156.25e-9)/312.5e-9)*312.5e-9 + 156.25e-9
let sdiff = v(sinp) - v(sinn)
meas tran d_up   find sdiff at=$&e_up
meas tran d_down find sdiff at=$&e_down
let sa_offset_v = (d_up + d_down)/2
let sa_hysteresis_v = d_up - d_down
echo "sa_offset_v = $&sa_offset_v"
echo "sa_flip_up_v = $&d_up"
echo "sa_flip_down_v = $&d_down"
echo "sa_hysteresis_v = $&sa_hysteresis_v"

* integration time, clock edge to sp or sn at 0.2 V, in the first ramp
* cycle: the side that the input favours rises, the other stays at vss
let srise = (v(xsa.sp) + v(xsa.sn) + abs(v(xsa.sp) - v(xsa.sn)))/2
meas tran tint trig v(sclk) val=$&half td=@SUP@ rise=1 targ srise val=0.2 td=@SUP@ rise=1
set twin = $&tint
echo "sa_t_int_s = $&tint"

* ------------------------------------------------------------------------
* StrongARM noise
* ------------------------------------------------------------------------
* The input-referred density is weighted by |sinc|^2 of pi f t_int and
* integrated from 1 kHz. Above 5 MHz the gain is taken as the ideal
* integrator, because the pair's gate-drain feedthrough lifts it there.
delete all
alter lnzdp = 1e9
alter lnzdn = 1e9
alter lnzsp = 1e9
alter lnzsn = 1e9
noise v(xnz.dp,xnz.dn) vnzp dec 20 1e3 1e10
setplot previous
let twin = $twin
let freq = real(frequency)
let gain = onoise_spectrum/inoise_spectrum
let points = length(freq)
let ref = 0
while freq[ref] lt 5e6
  let ref = ref + 1
end
let gain_model = gain
let j = ref
while j lt points
  let gain_model[j] = gain[ref]*freq[ref]/freq[j]
  let j = j + 1
end
let arg = pi*freq*twin
let density = (inoise_spectrum*gain/gain_model)^2*(sin(arg)/arg)^2
let variance = 0
let j = 1
while j lt points
  let variance = variance + 0.5*(density[j] + density[j-1])*(freq[j] - freq[j-1])
  let j = j + 1
end
let sa_noise_v = sqrt(variance)
echo "sa_noise_v = $&sa_noise_v"
.endc
.end
