elvs_sscmp auto-zero settling from either rail
* ------------------------------------------------------------------------
* sscmp_settle.sp   auto-zero start-up from 0 V and from vdda
* ------------------------------------------------------------------------

* ------------------------------------------------------------------------
* timing
* ------------------------------------------------------------------------
.param tclk  = 312.5n
.param taz   = {3*tclk}
.param tedge = 0.5n

* ------------------------------------------------------------------------
* supplies and controls
* ------------------------------------------------------------------------
vlow   vdd_low  0 {vdd}
vhigh  vdd_high 0 {vdd}
vref   vdd_ref  0 {vdd}
vaz    az       0 pwl 0 {vdd} {taz} {vdd} {taz+tedge} 0
vhold  on       0 {vdd}
voff   off      0 0

* ------------------------------------------------------------------------
* ramp through 500 Ohm, inputs through 10 kOhm and 1 pF of column line
* ------------------------------------------------------------------------
vflat  flat_src  0 0.2
rrlow  flat_src  ramp_low  500
rrhigh flat_src  ramp_high 500
rrref  flat_src  ramp_ref  500

vinlow  vin_low_src  0 0.205
vinhigh vin_high_src 0 0.995
vinmid  vin_mid_src  0 0.6
rvlow   vin_low_src  vin_low  10k
rvhigh  vin_high_src vin_high 10k
rvref   vin_mid_src  vin_ref  10k
clow    vin_low  0 1p
chigh   vin_high 0 1p
cref    vin_ref  0 1p

* ------------------------------------------------------------------------
* comparators
* ------------------------------------------------------------------------
* start from the low rail and from the high rail
xlow  ramp_low  vin_low  az off on out_low  vdd_low  0 elvs_sscmp
xhigh ramp_high vin_high az off on out_high vdd_high 0 elvs_sscmp
* auto-zero held, the settled trip point
xref  ramp_ref  vin_ref  on off on out_ref  vdd_ref  0 elvs_sscmp

vddd   vddd     0 {vddd}
xbllow  buf_low  out_low  vddd 0 sg13g2_buf_1
xblhigh buf_high out_high vddd 0 sg13g2_buf_1
xblref  buf_ref  out_ref  vddd 0 sg13g2_buf_1

.ic v(xlow.inv_in)=0      v(xlow.inv_out)=0
.ic v(xhigh.inv_in)={vdd} v(xhigh.inv_out)={vdd}

.control
save v(xlow.inv_in) v(xhigh.inv_in) v(xref.inv_in)
tran 0.5n 1u

foreach name in_low in_high in_ref t_settle_low t_settle_high
  let $name = -1e30
end

* residual at the end of auto-zero
meas tran in_low  find v(xlow.inv_in)  at=900n
meas tran in_high find v(xhigh.inv_in) at=900n
meas tran in_ref  find v(xref.inv_in)  at=900n
foreach name in_low in_high in_ref
  if $name lt -1e29
    echo "error: measure $name failed"
    quit 1
  end
end
let settle_low  = abs(in_low  - in_ref)*1e3
let settle_high = abs(in_high - in_ref)*1e3
let az_settle = max(settle_low, settle_high)

* Settling time is the last fall of the gap through 2 mV before az falls.
* A start that is still outside 2 mV at 900 ns reads 10 us, so that a
* loop too slow can never pass on a crossing forced at the window's end.
let gap_low  = abs(v(xlow.inv_in)  - v(xref.inv_in))
let gap_high = abs(v(xhigh.inv_in) - v(xref.inv_in))
meas tran t_settle_low  when gap_low=2e-3  fall=last to=900n
meas tran t_settle_high when gap_high=2e-3 fall=last to=900n
if settle_low ge 2
  let t_settle_low = 10e-6
end
if settle_high ge 2
  let t_settle_high = 10e-6
end
foreach name t_settle_low t_settle_high
  if $name lt -1e29
    echo "error: measure $name failed"
    quit 1
  end
end
let settle_low_ns  = t_settle_low*1e9
let settle_high_ns = t_settle_high*1e9
let settle_ns = max(settle_low_ns, settle_high_ns)

echo "az_settle_ns       = $&settle_ns"
echo "az_settle_low_ns   = $&settle_low_ns"
echo "az_settle_high_ns  = $&settle_high_ns"
echo "az_settle_mv       = $&az_settle"
.endc

.end
