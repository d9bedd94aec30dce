elvs column block parameters for the real-number model
* ------------------------------------------------------------------------
* params.sp   DAC weights, sampling, taps, trips, offset and noise
* ------------------------------------------------------------------------
* params.tcl fills the @...@ fields. This circuit gives the weights on x.
* The taps, the coarse trips, the StrongARM's offset and its noise are
* circuits of their own, sourced below, so that each transient is only as
* long and as fine as its own testbench needs.
.include "@HEADER@"
.include "@NETLIST@"

.param vcm   = 0.375

vdda vdda 0 {vdd}
vcm  vcm  0 {vcm}

* ------------------------------------------------------------------------
* DAC weights: array, switches, Cs and the comparator on x
* ------------------------------------------------------------------------
* Every source is a DC level that the control lines below alter between
* analyses. The reset is the sum of a DC level and a step of -vdd at
* 200 ns, which is zero at the operating point of every AC analysis.
vwl   wvrl_in 0 dc 0.375
vwh   wvrh_in 0 dc 0.575
xrwl  wvrl_in wvrl 0 rppd w=0.5e-6 l=1.654e-6 b=0 m=1
xrwh  wvrh_in wvrh 0 rppd w=0.5e-6 l=1.654e-6 b=0 m=1
vwref wref 0 dc 0.375
vwrst wrst wrst_step dc 0
vwrss wrst_step 0 pwl(0 0 200n 0 201n {-vdd})
vwtrk wtrk 0 0
vwhld whold 0 {vdd}
vwclk wclk 0 0
vwb0  wb0  0 0
vwb1  wb1  0 0
vwb2  wb2  0 0
vwb3  wb3  0 0
vwb4  wb4  0 0
vwb5  wb5  0 0
vwb6  wb6  0 0
vwb7  wb7  0 0
vwb8  wb8  0 0
vwtr0 wtr0 0 {vdd}
vwtr1 wtr1 0 {vdd}
vwtr2 wtr2 0 0
xwsmp vcm wx wxr vcm wtrk wrst whold wref vdda 0
+ 0 0 0 0 0 0 0 elvs_sample
xwsw  wx wl wvrl wvrh wb0 wb1 wb2 wb3 wb4 wb5 wb6 wb7 wb8 wtr0 wtr1 wtr2 wrst vcm
+ wp0 wp1 wp2 wp3 wp4 wp5 wp6 wp7 wp8 wt0 wt1 wt2 vdda 0
+ 0 0 0 0 0 0 0 0 0 0 elvs_dac_switch
xwar  wx wl wp0 wp1 wp2 wp3 wp4 wp5 wp6 wp7 wp8 wvrl wt0 wt1 wt2 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 elvs_dac_array
xwsa  wx wxr wclk wsap wsan vdda 0 0 0 0 0 0 elvs_sacmp

* x, xr and l float once the reset is released. These resistors set
* their operating point at vcm and are open in AC (1e18 Ohm). They are
* opened for the injection transient, where x and xr start in reset.
rwbx  wx  vcm 1e6 ac=1e18
rwbxr wxr vcm 1e6 ac=1e18
rwbl  wl  vcm 1e6 ac=1e18

* The operating point would leave the NOR latch metastable.
.ic v(wsap)=0
* The StrongARM on x sits in reset, where its tail and the midpoints of
* its set gates are held by leakage alone. Without these guesses every AC
* operating point of slow_cold sample 1 needed gmin stepping, and the
* weights took 14 s against 3.5 s.
.nodeset v(wsap)=0 v(wsan)={vdd} v(xwsa.tail)=0.45 v(xwsa.setp_m)=0.2 v(xwsa.setn_m)=0.2

.control
set numdgt = 10
* Figures go to params.out, because ngspice can write its notes into the
* middle of a line of its own log.
let vhigh = @vdda[dc]

* ------------------------------------------------------------------------
* injection: x against its replica 90 ns after the reset falls
* ------------------------------------------------------------------------
alter vwrst dc = $&vhigh
alter rwbx = 1e18
alter rwbxr = 1e18
alter rwbl = 1e18
save v(wx) v(wxr)
tran 1n 300n
if time[length(time) - 1] lt 299n
  echo "error: the injection transient stopped early"
  quit 1
end
let xdiff = v(wx) - v(wxr)
meas tran injection find xdiff at=290n
let sample_inj_v = injection
echo "sample_inj_v = $&sample_inj_v" >> params.out
destroy all
alter vwrst dc = 0
alter rwbx = 1e6
alter rwbxr = 1e6
alter rwbl = 1e6

* ------------------------------------------------------------------------
* weights on x at 100 kHz, one AC analysis a figure
* ------------------------------------------------------------------------
* x's response to one bit's plate (vrh, bit alone), to vrl and vrh
* together, and to vref0 under the hold. Cs is the charge that vref0
* drives into the sampling cell with x in reset.
save v(wx) vwref#branch
@WEIGHTS@

* ------------------------------------------------------------------------
* taps, coarse trips and StrongARM offset
* ------------------------------------------------------------------------
@TAPS@
@COARSE@
@STRONGARM@

* ------------------------------------------------------------------------
* StrongARM noise
* ------------------------------------------------------------------------
source params_noise.cir
alter lnzdp = 1e9
alter lnzdn = 1e9
alter lnzsp = 1e9
alter lnzsn = 1e9
noise v(xnz.dp,xnz.dn) vnzp dec 20 1e3 1e10
setplot previous
* The input-referred density is weighted by |sinc|^2 of pi f t_int and
* integrated from 1 kHz. Above 5 MHz the gain is taken as the ideal
* integrator, because the pair's gate-drain feedthrough lifts it there.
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
echo "sa_noise_v = $&sa_noise_v" >> params.out
.endc
.end
