elvs_sacmp input offset from one slow input ramp
* ------------------------------------------------------------------------
* sacmp_offset.sp   StrongARM offset, ramp up and down
* ------------------------------------------------------------------------
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param tck   = 312.5n
.param vcm   = 0.375
.param span  = 5m
.param ncyc  = 50
.param tup   = {tck}
.param tpeak = {tup+ncyc*tck}
.param tend  = {tpeak+ncyc*tck}

* ------------------------------------------------------------------------
* supplies
* ------------------------------------------------------------------------
vdda  vdda 0 {vdd}
vddd  vddd 0 {vdd}

* ------------------------------------------------------------------------
* clock through a kit buffer, evaluation on its rising edge
* ------------------------------------------------------------------------
vclk  clk_src 0 pulse(0 {vdd} {tck/2} 1n 1n {tck/2-1n} {tck})
xbclk clk clk_src vddd 0 sg13g2_buf_2

* ------------------------------------------------------------------------
* inputs: x and its replica xr, 4 pF each behind 2 kOhm
* ------------------------------------------------------------------------
* The difference rises from -span to +span over ncyc cycles and falls back,
* 0.2 mV a cycle. The mean of the two flip levels cancels the latch memory.
vinp  inp_src 0 pwl(0 {vcm-span} {tup} {vcm-span} {tpeak} {vcm+span} {tend} {vcm-span})
vinn  inn_src 0 {vcm}
rinp  inp_src inp 2k
rinn  inn_src inn 2k
cinp  inp 0 4p
cinn  inn 0 4p

xdut  inp inn clk outp outn vdda 0 0 0 0 0 0 elvs_sacmp

* next stage
xbp   outp_buf outp vddd 0 sg13g2_buf_1
xbn   outn_buf outn vddd 0 sg13g2_buf_1

* The operating point would leave the NOR latch metastable at half the
* supply.
.ic v(outp)=0

.control
save v(vdda) v(clk) v(outp) v(outn) v(inp) v(inn)
tran 0.5n 31.6u
let half = v(vdda)[0]/2

foreach name t_up t_down
  let $name = -1e30
end

* first high decision on the way up, first low one on the way down
meas tran t_up   when v(outp)=$&half rise=1 td=312.5n
meas tran t_down when v(outn)=$&half rise=1 td=15.94u
foreach name t_up t_down
  if $name lt -1e29
    echo "error: no flip on $name, offset beyond the 5 mV span"
    quit 1
  end
end

* the input at the evaluating clock edge before each flip
let e_up   = floor((t_up   - 156.25e-9)/312.5e-9)*312.5e-9 + 156.25e-9
let e_down = floor((t_down - 156.25e-9)/312.5e-9)*312.5e-9 + 156.25e-9
let diff = v(inp) - v(inn)
meas tran d_up   find diff at=$&e_up
meas tran d_down find diff at=$&e_down

let offset_mv     = (d_up + d_down)/2*1e3
let hysteresis_mv = (d_up - d_down)*1e3
echo "offset_mv     = $&offset_mv"
echo "hysteresis_mv = $&hysteresis_mv"
.endc

.end
