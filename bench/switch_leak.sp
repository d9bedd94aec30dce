elvs_dac_switch leakage into node l with its reset open
* ------------------------------------------------------------------------
* switch_leak.sp   current into l at both ends of its swing
* ------------------------------------------------------------------------
.param vcm = 0.375

vdda  vdda 0 {vdd}
vvcm  vcm  0 {vcm}
vvrl  vrl  0 0.2
vvrh  vrh  0 0.4

* ------------------------------------------------------------------------
* l held at the ends of its swing, window 0 and window 15
* ------------------------------------------------------------------------
* Every control rests low: bottom plates on vrl, trim off, reset open.
vlow  llow  0 0.14
vhigh lhigh 0 1.03

xlow  vcm llow vrl vrh 0 0 0 0 0 0 0 0 0 0 0 0 0 vcm
+ plow0 plow1 plow2 plow3 plow4 plow5 plow6 plow7 plow8 tlow0 tlow1 tlow2 vdda 0
+ 0 0 0 0 0 0 0 0 0 0 elvs_dac_switch
xhigh vcm lhigh vrl vrh 0 0 0 0 0 0 0 0 0 0 0 0 0 vcm
+ phigh0 phigh1 phigh2 phigh3 phigh4 phigh5 phigh6 phigh7 phigh8 thigh0 thigh1 thigh2 vdda 0
+ 0 0 0 0 0 0 0 0 0 0 elvs_dac_switch

.tran 10n 2u

.control
run
meas tran i_low  avg i(vlow)  from=1u to=2u
meas tran i_high avg i(vhigh) from=1u to=2u
let leak = 1e12 * max(abs(i_low), abs(i_high))
echo "leak_l_pa = $&leak"
.endc
.end
