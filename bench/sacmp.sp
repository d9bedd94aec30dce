elvs_sacmp decision time, hold, gate leakage, swing, supply current, offset and noise
* ------------------------------------------------------------------------
* sacmp.sp   StrongARM decision, hold, leakage, offset and noise
* ------------------------------------------------------------------------
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* vdd comes from the corner. A second definition here would return after
* every alter, so the offset search would run at 1.2 V.
.param tck  = 312.5n
.param vcm  = 0.375
.param vbig = 100u
.param vlsb = 20u
.param vint = 0.15

* ------------------------------------------------------------------------
* supplies
* ------------------------------------------------------------------------
* The kit buffers and the noise copy have their own supplies, so that
* vdda carries the comparator under test alone.
vdda  vdda  0 {vdd}
vddd  vddd  0 {vdd}
vddn  vddn  0 {vdd}

* ------------------------------------------------------------------------
* clock through a kit buffer, rising at each falling system clock edge
* ------------------------------------------------------------------------
vclk  clk_src 0 pulse(0 {vdd} {tck/2} 200p 200p {tck/2-200p} {tck})
xbclk clk clk_src vddd 0 sg13g2_buf_2

* ------------------------------------------------------------------------
* inputs: x and its replica xr, 4 pF each behind 2 kOhm
* ------------------------------------------------------------------------
* One step a cycle, 40 ns after the clock falls: +100 uV, -100 uV, +100 uV,
* -20 uV, +20 uV, so every decision from the second one flips the latch.
* vofs stays at zero except in the offset search.
vinp  inp_pwl 0 pwl(0 {vcm+vbig}
+                   {1*tck+40n} {vcm+vbig} {1*tck+41n} {vcm-vbig}
+                   {2*tck+40n} {vcm-vbig} {2*tck+41n} {vcm+vbig}
+                   {3*tck+40n} {vcm+vbig} {3*tck+41n} {vcm-vlsb}
+                   {4*tck+40n} {vcm-vlsb} {4*tck+41n} {vcm+vlsb})
vofs  inp_src inp_pwl 0
vinn  inn_src 0 {vcm}
rinp  inp_src inp 2k
rinn  inn_src inn 2k
cinp  inp 0 4p
cinn  inn 0 4p

xdut  inp inn clk outp outn vdda 0 0 0 0 0 0 elvs_sacmp

* next stage
xbp   outp_buf outp vddd 0 sg13g2_buf_1
xbn   outn_buf outn vddd 0 sg13g2_buf_1

* ------------------------------------------------------------------------
* noise copy frozen in evaluation
* ------------------------------------------------------------------------
* rst is forced low, so the tail source is on and the resets are off. The
* integrating nodes dp and dn are held at vint, halfway through their ramp,
* and sp, sn at vss by chokes. They are raised to 1 GH for .noise, so that
* they are open across the whole band, and stay at 1 H in transient, where
* larger values stall the time step.
vnzp  nzp 0 dc {vcm} ac 1
vnzn  nzn 0 {vcm}
vnzc  nzclk 0 {vdd}
xnz   nzp nzn nzclk nzoutp nzoutn vddn 0 0 0 0 0 0 elvs_sacmp
vnzr  xnz.rst 0 0
vnzi  nzint 0 {vint}
lnzdp xnz.dp nzint 1
lnzdn xnz.dn nzint 1
lnzsp xnz.sp 0 1
lnzsn xnz.sn 0 1
btemp tkelvin 0 v = temper + 273.15

* The operating point would leave the NOR latch metastable at half the
* supply, and the first decision then stalls the time step.
.ic v(outp)=0

.control
save v(vdda) v(clk) v(outp) v(outn) v(inp) v(inn) i(vdda) @n.xdut.xminp.nsg13_lv_pmos[ige]
+    v(xdut.dp) v(xdut.dn) v(xdut.sp) v(xdut.sn) v(xdut.tail)
tran 50p 1712.5n
let half = v(vdda)[0]/2

* ------------------------------------------------------------------------
* measures
* ------------------------------------------------------------------------
* decision time, clock edge to the rising output, one per flip
meas tran td1 trig v(clk) val=$&half td=312.5n rise=1 targ v(outn) val=$&half td=312.5n rise=1
meas tran td2 trig v(clk) val=$&half td=625n rise=1 targ v(outp) val=$&half td=625n rise=1
meas tran td3 trig v(clk) val=$&half td=937.5n rise=1 targ v(outn) val=$&half td=937.5n rise=1
meas tran td4 trig v(clk) val=$&half td=1250n rise=1 targ v(outp) val=$&half td=1250n rise=1

* integration time, clock edge to sp at 0.2 V, the start of regeneration
meas tran tint trig v(clk) val=$&half td=625n rise=1 targ v(xdut.sp) val=0.2 td=625n rise=1

* latched outputs 100 ns into the next reset phase
meas tran hp1 find v(outp) at=725n
meas tran hp2 find v(outp) at=1037.5n
meas tran hp3 find v(outp) at=1350n
meas tran hp4 find v(outp) at=1662.5n
meas tran hn1 find v(outn) at=725n
meas tran hn2 find v(outn) at=1037.5n
meas tran hn3 find v(outn) at=1350n
meas tran hn4 find v(outn) at=1662.5n

* DC tunnelling current of the inp device, without its displacement current.
* The first point is the operating point, the state after a long reset.
meas tran igcycle avg @n.xdut.xminp.nsg13_lv_pmos[ige] from=781.25n to=1093.75n
meas tran igreset find @n.xdut.xminp.nsg13_lv_pmos[ige] at=1057.5n
let igidle = @n.xdut.xminp.nsg13_lv_pmos[ige][0]

* supply over one cycle with one decision
meas tran idda avg i(vdda) from=781.25n to=1093.75n

* swing of the analog nodes
let swing_min_v = vecmin(v(xdut.dp))
let swing_max_v = vecmax(v(xdut.dp))
foreach node xdut.dn xdut.sp xdut.sn xdut.tail
  if vecmin(v($node)) lt swing_min_v
    let swing_min_v = vecmin(v($node))
  end
  if vecmax(v($node)) gt swing_max_v
    let swing_max_v = vecmax(v($node))
  end
end
let swing_max_v = swing_max_v - v(vdda)[0]

* ------------------------------------------------------------------------
* figures from the transient
* ------------------------------------------------------------------------
let tds = vector(4)
let tds[0] = td1
let tds[1] = td2
let tds[2] = td3
let tds[3] = td4
let t_decide_ns = 1e9*vecmax(tds)
let hold_ok = (hn1 gt half) and (hp1 lt half) and (hp2 gt half) and (hn2 lt half) and (hn3 gt half) and (hp3 lt half) and (hp4 gt half) and (hn4 lt half)
let ileak_cycle_pa = 1e12*abs(igcycle)
let ileak_reset_pa = 1e12*abs(igreset)
let ileak_idle_pa = 1e12*abs(igidle)
let ileak_pa = ileak_cycle_pa
if ileak_reset_pa gt ileak_pa
  let ileak_pa = ileak_reset_pa
end
if ileak_idle_pa gt ileak_pa
  let ileak_pa = ileak_idle_pa
end
let iavg_ua = -1e6*idda
let t_int_ns = 1e9*tint
meas tran inpsecond find v(inp) at=468.75n
meas tran innsecond find v(inn) at=468.75n
let first = inpsecond - innsecond
set twin = $&tint
set half = $&half
set first = $&first

echo "t_decide_ns = $&t_decide_ns"
echo "t_int_ns = $&t_int_ns"
echo "hold_ok = $&hold_ok"
echo "ileak_pa = $&ileak_pa"
echo "ileak_cycle_pa = $&ileak_cycle_pa"
echo "ileak_reset_pa = $&ileak_reset_pa"
echo "ileak_idle_pa = $&ileak_idle_pa"
echo "iavg_ua = $&iavg_ua"
echo "swing_min_v = $&swing_min_v"
echo "swing_max_v = $&swing_max_v"

* ------------------------------------------------------------------------
* offset with the latch
* ------------------------------------------------------------------------
* One device of each pair gets a threshold shift dvt, and a bisection of
* 12 steps finds the input that balances the decision. The shift of
* that input against the unshifted circuit, divided by dvt, is the pair's
* input-referred sensitivity. It weights the pair's threshold mismatch from
* the kit's Pelgrom figures (per device 2.2 mV um PMOS, 3.9 mV um NMOS), and
* the pairs add in quadrature. This is an estimate. The second decision of
* each run is read, because the operating point leaves the NOR latch
* metastable and the first decision after it is not repeatable at fast_hot.
* Vectors belong to the plot of one analysis, so the search keeps its
* state in shell variables.
delete all
save v(outp)
set dvt = 5m
set span = 4m
set balance = ( )
set pair = 0
repeat 6
  if $pair eq 1
    alter @n.xdut.xminn.nsg13_lv_pmos[delvto] = $dvt
  end
  if $pair eq 2
    alter @n.xdut.xmcpn.nsg13_lv_pmos[delvto] = $dvt
  end
  if $pair eq 3
    alter @n.xdut.xmcnn.nsg13_lv_nmos[delvto] = $dvt
  end
  if $pair eq 4
    alter @n.xdut.xmrdn.nsg13_lv_nmos[delvto] = $dvt
  end
  if $pair eq 5
    alter @n.xdut.xmrsn.nsg13_lv_nmos[delvto] = $dvt
  end
  set low = -$span
  set high = $span
  repeat 12
    let mid = ($low + $high)/2
    let source = mid - $first
    set mid = $&mid
    alter vofs dc = $&source
    tran 0.2n 625n
    let decided = v(outp)[length(v(outp))-1]
    if decided gt $half
      set high = $mid
    else
      set low = $mid
    end
    destroy
  end
  let mid = ($low + $high)/2
  set balance = ( $balance $&mid )
  alter @n.xdut.xminn.nsg13_lv_pmos[delvto] = 0
  alter @n.xdut.xmcpn.nsg13_lv_pmos[delvto] = 0
  alter @n.xdut.xmcnn.nsg13_lv_nmos[delvto] = 0
  alter @n.xdut.xmrdn.nsg13_lv_nmos[delvto] = 0
  alter @n.xdut.xmrsn.nsg13_lv_nmos[delvto] = 0
  let next = $pair + 1
  set pair = $&next
end
alter vofs dc = 0

* per-pair sigma of the threshold difference, referred to the input
let balance = vector(6)
let k = 0
foreach value $balance
  let balance[k] = $value
  let k = k + 1
end
let sensitivity = abs(balance - balance[0])/$dvt
let pelgrom = vector(6)
let pelgrom[1] = 2.2m
let pelgrom[2] = 2.2m
let pelgrom[3] = 3.9m
let pelgrom[4] = 3.9m
let pelgrom[5] = 3.9m
let area = vector(6)
let area[0] = 1
let area[1] = @n.xdut.xminn.nsg13_lv_pmos[w]*@n.xdut.xminn.nsg13_lv_pmos[l]*1e12
let area[2] = @n.xdut.xmcpn.nsg13_lv_pmos[w]*@n.xdut.xmcpn.nsg13_lv_pmos[l]*1e12
let area[3] = @n.xdut.xmcnn.nsg13_lv_nmos[w]*@n.xdut.xmcnn.nsg13_lv_nmos[l]*1e12
let area[4] = @n.xdut.xmrdn.nsg13_lv_nmos[w]*@n.xdut.xmrdn.nsg13_lv_nmos[l]*1e12
let area[5] = @n.xdut.xmrsn.nsg13_lv_nmos[w]*@n.xdut.xmrsn.nsg13_lv_nmos[l]*1e12
let part = sensitivity*pelgrom*sqrt(2/area)
let part[0] = 0
let offset_sigma_mv = 1e3*sqrt(mean(part^2)*length(part))
let offset_pair_mv = 1e3*part[1]
let offset_latch_mv = 1e3*sqrt(part[2]^2 + part[3]^2)
let offset_reset_mv = 1e3*sqrt(part[4]^2 + part[5]^2)
let offset_systematic_mv = 1e3*balance[0]
let sens_pair = sensitivity[1]
let sens_pcross = sensitivity[2]
let sens_ncross = sensitivity[3]
let sens_dreset = sensitivity[4]
let sens_oreset = sensitivity[5]
echo "offset_sigma_mv = $&offset_sigma_mv"
echo "offset_pair_mv = $&offset_pair_mv"
echo "offset_latch_mv = $&offset_latch_mv"
echo "offset_reset_mv = $&offset_reset_mv"
echo "offset_systematic_mv = $&offset_systematic_mv"
echo "sens_pair = $&sens_pair"
echo "sens_pcross = $&sens_pcross"
echo "sens_ncross = $&sens_ncross"
echo "sens_dreset = $&sens_dreset"
echo "sens_oreset = $&sens_oreset"

* ------------------------------------------------------------------------
* noise estimate
* ------------------------------------------------------------------------
* ngspice devices are silent in transient and there is no periodic noise
* analysis, so the noise is an estimate from .noise of the frozen copy. Its
* input-referred density is weighted by the integration window, |sinc|^2 of
* pi f t_int, and integrated from 1 kHz, so flicker noise is included.
* Above 5 MHz the gain is taken as the ideal integrator, because the
* gate-drain feedthrough of the pair lifts the apparent gain and so hides
* noise. noise_gamma compares the white density with 8 kT/gm of the pair,
* a check that the devices do make noise.
delete all
alter lnzdp = 1e9
alter lnzdn = 1e9
alter lnzsp = 1e9
alter lnzsn = 1e9
op
let gm_pair = @n.xnz.xminp.nsg13_lv_pmos[gm]
let kelvin = v(tkelvin)
set gm_pair = $&gm_pair
set kelvin = $&kelvin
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
let noise_uv = 1e6*sqrt(variance)
let noise_density_nv = 1e9*inoise_spectrum[ref]
let noise_white_uv = noise_density_nv*1e-3*sqrt(1/(2*twin))
let noise_gamma = inoise_spectrum[ref]^2*$gm_pair/(8*1.380649e-23*$kelvin)
echo "noise_density_nv = $&noise_density_nv"
echo "noise_white_uv = $&noise_white_uv"
echo "noise_gamma = $&noise_gamma"
echo "noise_uv = $&noise_uv"
.endc
.end
