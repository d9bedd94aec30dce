elvs_sacmp decision time, hold, gate leakage, swing, supply current, offset and noise
* ------------------------------------------------------------------------
* sacmp.sp   StrongARM decision, hold, leakage, offset and noise
* ------------------------------------------------------------------------
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* vdd comes from the corner. A second definition here would return after
* every alter, so the offset search would run at 1.2 V.
.param tck  = 312.5n
.param vcm  = 0.375
.param vbig = 2m
.param vlsb = 1m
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
* One step a cycle, 40 ns after the clock falls: +2 mV, -2 mV, +2 mV,
* -1 mV, +1 mV, so every decision from the second one flips the latch. The
* steps stand well clear of the drawn cell's own offset of a few tenths of
* a mV. vofs stays at zero except in the offset search.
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

* The gate current of the inp side is read through vgate, because
* extraction renumbers the devices.
vgate inp inp_gate 0
xdut  inp_gate inn clk outp outn vdda 0 0 0 0 0 0 elvs_sacmp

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

* The operating point would leave the NOR latch metastable at half the
* supply, and the first decision then stalls the time step.
.ic v(outp)=0

.control
save v(vdda) v(clk) v(outp) v(outn) v(inp) v(inn) i(vdda) i(vgate)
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

* Gate current of the inp side at the operating point, the state after a
* long reset. In transient the current through vgate is mostly the kick of
* the pair's overlap capacitance, which does not cancel over a cycle, so
* the leakage in operation is read from the droop testbench.
let igidle = i(vgate)[0]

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
let ileak_pa = 1e12*abs(igidle)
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
echo "iavg_ua = $&iavg_ua"
echo "swing_min_v = $&swing_min_v"
echo "swing_max_v = $&swing_max_v"

* ------------------------------------------------------------------------
* offset with the latch
* ------------------------------------------------------------------------
* A bisection of 12 steps finds the input that balances the decision,
* the offset of the cell as drawn. The second decision of each run is read,
* because the operating point leaves the NOR latch metastable and the first
* decision after it is not repeatable at fast_hot. Vectors belong to the
* plot of one analysis, so the search keeps its state in shell variables.
delete all
save v(outp)
set span = 4m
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
alter vofs dc = 0
let offset_systematic_mv = 1e3*($low + $high)/2
echo "offset_systematic_mv = $&offset_systematic_mv"

* ------------------------------------------------------------------------
* noise estimate
* ------------------------------------------------------------------------
* ngspice devices are silent in transient and there is no periodic noise
* analysis, so the noise is an estimate from .noise of the frozen copy. Its
* input-referred density is weighted by the integration window, |sinc|^2 of
* pi f t_int, and integrated from 1 kHz, so flicker noise is included.
* Above 5 MHz the gain is taken as the ideal integrator, because the
* gate-drain feedthrough of the pair lifts the apparent gain and so hides
* noise.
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
let noise_uv = 1e6*sqrt(variance)
let noise_density_nv = 1e9*inoise_spectrum[ref]
let noise_white_uv = noise_density_nv*1e-3*sqrt(1/(2*twin))
echo "noise_density_nv = $&noise_density_nv"
echo "noise_white_uv = $&noise_white_uv"
echo "noise_uv = $&noise_uv"
.endc
.end
