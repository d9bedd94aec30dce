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
* l held over its swing
* ------------------------------------------------------------------------
* Every control rests low: bottom plates on vrl, trim off, reset open.
* l sits at 0.14 V in window 0, 50 mV over vcm in window 6, and 1.03 V in
* window 15, where the stack of the reset sees its widest and narrowest
* drain voltages.
vw0 lw0 0 0.14
vw6 lw6 0 0.424
vw10 lw10 0 0.7
vw15 lw15 0 1.03
xw0 vcm lw0 vrl vrh 0 0 0 0 0 0 0 0 0 0 0 0 0 vcm
+ pw0_0 pw0_1 pw0_2 pw0_3 pw0_4 pw0_5 pw0_6 pw0_7 pw0_8 tw0_0 tw0_1 tw0_2 vdda 0
+ 0 0 0 0 0 0 0 0 0 0 elvs_dac_switch
xw6 vcm lw6 vrl vrh 0 0 0 0 0 0 0 0 0 0 0 0 0 vcm
+ pw6_0 pw6_1 pw6_2 pw6_3 pw6_4 pw6_5 pw6_6 pw6_7 pw6_8 tw6_0 tw6_1 tw6_2 vdda 0
+ 0 0 0 0 0 0 0 0 0 0 elvs_dac_switch
xw10 vcm lw10 vrl vrh 0 0 0 0 0 0 0 0 0 0 0 0 0 vcm
+ pw10_0 pw10_1 pw10_2 pw10_3 pw10_4 pw10_5 pw10_6 pw10_7 pw10_8 tw10_0 tw10_1 tw10_2 vdda 0
+ 0 0 0 0 0 0 0 0 0 0 elvs_dac_switch
xw15 vcm lw15 vrl vrh 0 0 0 0 0 0 0 0 0 0 0 0 0 vcm
+ pw15_0 pw15_1 pw15_2 pw15_3 pw15_4 pw15_5 pw15_6 pw15_7 pw15_8 tw15_0 tw15_1 tw15_2 vdda 0
+ 0 0 0 0 0 0 0 0 0 0 elvs_dac_switch

.tran 10n 2u

.control
run
let leak = 0
foreach level w0 w6 w10 w15
  meas tran i_$level avg i(v$level) from=1u to=2u
  let current = 1e12 * abs(i_$level)
  echo "leak_l_{$level}_pa = $&current"
  if current gt leak
    let leak = current
  end
end
echo "leak_l_pa = $&leak"
.endc
.end
