elvs_dac_array and elvs_dac_switch steps at the SAR carries against the weights
* ------------------------------------------------------------------------
* dac_step.sp   code steps at the sub-DAC boundary and major carries
* ------------------------------------------------------------------------
.param vdd=1.2
.param tcode=3

* supplies and window
vdda  vdda 0 {vdd}
vcm   vcm  0 0.375
vrl   vrl  0 0.375
vrh   vrh  0 0.575

* trim bits from the code
vt0 trim0 0 {vdd*(tcode-2*floor(tcode/2))}
vt1 trim1 0 {vdd*(floor(tcode/2)-2*floor(tcode/4))}
vt2 trim2 0 {vdd*floor(tcode/4)}

* ------------------------------------------------------------------------
* codes
* ------------------------------------------------------------------------
* x is released at 200 ns, then each slot of 200 ns holds one code:
*   slots  0 .. 19   0 1 0 2 0 4 0 8 0 16 0 32 0 64 0 128 0 256 0 511
*   slots 20 .. 33   15 16 63 64 127 128 191 192 255 256 319 320 447 448
* Every bit alone sits between two zero codes, so its weight is read
* against their mean and a linear droop of x cancels.
vrst s_xrst 0 pwl 0 {vdd} 190n {vdd} 200n 0
vb0 b0 0 pwl 0 0 400n 0 401n {vdd} 600n {vdd} 601n 0 4000n 0 4001n {vdd} 4400n {vdd} 4401n 0
+ 4600n 0 4601n {vdd} 4800n {vdd} 4801n 0 5000n 0 5001n {vdd} 5200n {vdd} 5201n 0 5400n 0 5401n {vdd}
+ 5600n {vdd} 5601n 0 5800n 0 5801n {vdd} 6000n {vdd} 6001n 0 6200n 0 6201n {vdd} 6400n {vdd} 6401n 0
+ 6600n 0 6601n {vdd} 6800n {vdd} 6801n 0
vb1 b1 0 pwl 0 0 800n 0 801n {vdd} 1000n {vdd} 1001n 0 4000n 0 4001n {vdd} 4400n {vdd} 4401n 0
+ 4600n 0 4601n {vdd} 4800n {vdd} 4801n 0 5000n 0 5001n {vdd} 5200n {vdd} 5201n 0 5400n 0 5401n {vdd}
+ 5600n {vdd} 5601n 0 5800n 0 5801n {vdd} 6000n {vdd} 6001n 0 6200n 0 6201n {vdd} 6400n {vdd} 6401n 0
+ 6600n 0 6601n {vdd} 6800n {vdd} 6801n 0
vb2 b2 0 pwl 0 0 1200n 0 1201n {vdd} 1400n {vdd} 1401n 0 4000n 0 4001n {vdd} 4400n {vdd} 4401n 0
+ 4600n 0 4601n {vdd} 4800n {vdd} 4801n 0 5000n 0 5001n {vdd} 5200n {vdd} 5201n 0 5400n 0 5401n {vdd}
+ 5600n {vdd} 5601n 0 5800n 0 5801n {vdd} 6000n {vdd} 6001n 0 6200n 0 6201n {vdd} 6400n {vdd} 6401n 0
+ 6600n 0 6601n {vdd} 6800n {vdd} 6801n 0
vb3 b3 0 pwl 0 0 1600n 0 1601n {vdd} 1800n {vdd} 1801n 0 4000n 0 4001n {vdd} 4400n {vdd} 4401n 0
+ 4600n 0 4601n {vdd} 4800n {vdd} 4801n 0 5000n 0 5001n {vdd} 5200n {vdd} 5201n 0 5400n 0 5401n {vdd}
+ 5600n {vdd} 5601n 0 5800n 0 5801n {vdd} 6000n {vdd} 6001n 0 6200n 0 6201n {vdd} 6400n {vdd} 6401n 0
+ 6600n 0 6601n {vdd} 6800n {vdd} 6801n 0
vb4 b4 0 pwl 0 0 2000n 0 2001n {vdd} 2200n {vdd} 2201n 0 4000n 0 4001n {vdd} 4200n {vdd} 4201n 0
+ 4400n 0 4401n {vdd} 4800n {vdd} 4801n 0 5000n 0 5001n {vdd} 5200n {vdd} 5201n 0 5400n 0 5401n {vdd}
+ 5600n {vdd} 5601n 0 5800n 0 5801n {vdd} 6000n {vdd} 6001n 0 6200n 0 6201n {vdd} 6400n {vdd} 6401n 0
+ 6600n 0 6601n {vdd} 6800n {vdd} 6801n 0
vb5 b5 0 pwl 0 0 2400n 0 2401n {vdd} 2600n {vdd} 2601n 0 4000n 0 4001n {vdd} 4200n {vdd} 4201n 0
+ 4600n 0 4601n {vdd} 4800n {vdd} 4801n 0 5000n 0 5001n {vdd} 5200n {vdd} 5201n 0 5400n 0 5401n {vdd}
+ 5600n {vdd} 5601n 0 5800n 0 5801n {vdd} 6000n {vdd} 6001n 0 6200n 0 6201n {vdd} 6400n {vdd} 6401n 0
+ 6600n 0 6601n {vdd} 6800n {vdd} 6801n 0
vb6 b6 0 pwl 0 0 2800n 0 2801n {vdd} 3000n {vdd} 3001n 0 4000n 0 4001n {vdd} 4200n {vdd} 4201n 0
+ 4800n 0 4801n {vdd} 5200n {vdd} 5201n 0 5600n 0 5601n {vdd} 6000n {vdd} 6001n 0 6400n 0 6401n {vdd}
+ 6600n {vdd} 6601n 0 6800n 0 6801n {vdd}
vb7 b7 0 pwl 0 0 3200n 0 3201n {vdd} 3400n {vdd} 3401n 0 4000n 0 4001n {vdd} 4200n {vdd} 4201n 0
+ 5200n 0 5201n {vdd} 6000n {vdd} 6001n 0 6600n 0 6601n {vdd}
vb8 b8 0 pwl 0 0 3600n 0 3601n {vdd} 3800n {vdd} 3801n 0 4000n 0 4001n {vdd} 4200n {vdd} 4201n 0
+ 6000n 0 6001n {vdd}

* ------------------------------------------------------------------------
* array, switches and the sampling cell as the load of x
* ------------------------------------------------------------------------
xdsw x l vrl vrh b0 b1 b2 b3 b4 b5 b6 b7 b8 trim0 trim1 trim2 s_xrst vcm
+ p0 p1 p2 p3 p4 p5 p6 p7 p8 t0 t1 t2 vdda 0
+ 0 0 0 0 0 0 0 0 0 0 elvs_dac_switch
xdar x l p0 p1 p2 p3 p4 p5 p6 p7 p8 vrl t0 t1 t2 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 elvs_dac_array
vtrk  s_trk  0 0
vhold s_hold 0 {vdd}
xsmp vcm x xr vcm s_trk s_xrst s_hold vcm vdda 0
+ 0 0 0 0 0 0 0 elvs_sample

.control
save v(x)
tran 1n 7000n 0 10n
if time[length(time) - 1] lt 6999n
  echo "error: the transient stopped early"
  quit 1
end

* x at the end of every slot, from a 1 ns grid
linearize v(x)
let level = vector(34)
let slot = 0
while slot lt 34
  let level[slot] = v(x)[390 + 200*slot]
  let slot = slot + 1
end

* bit weights and the mean step
let weight = vector(9)
let bit = 0
while bit lt 9
  let weight[bit] = level[2*bit + 1] - (level[2*bit] + level[2*bit + 2])/2
  let bit = bit + 1
end
let lsb = (level[19] - level[18])/511
let lsb_weights = 9*mean(weight)/511
let lsb_uv = lsb*1e6
echo "lsb_uv = $&lsb_uv"

* A carry into bit j steps by bit j less every bit below it in the
* weights, and by the difference of the two levels on the transistors.
compose carry_bits values 4 6 7 6 8 6 6
let measured = vector(7)
let modelled = vector(7)
let pair = 0
while pair lt 7
  let below = 0
  let bit = 0
  while bit lt carry_bits[pair]
    let below = below + weight[bit]
    let bit = bit + 1
  end
  let measured[pair] = (level[21 + 2*pair] - level[20 + 2*pair])/lsb
  let modelled[pair] = (weight[carry_bits[pair]] - below)/lsb_weights
  let pair = pair + 1
end
let difference = measured - modelled

* figures by carry
let step_c16_lsb          = measured[0]
let model_step_c16_lsb    = modelled[0]
let step_diff_c16_lsb     = difference[0]
echo "step_c16_lsb = $&step_c16_lsb"
echo "model_step_c16_lsb = $&model_step_c16_lsb"
echo "step_diff_c16_lsb = $&step_diff_c16_lsb"
let step_c64_lsb          = measured[1]
let model_step_c64_lsb    = modelled[1]
let step_diff_c64_lsb     = difference[1]
echo "step_c64_lsb = $&step_c64_lsb"
echo "model_step_c64_lsb = $&model_step_c64_lsb"
echo "step_diff_c64_lsb = $&step_diff_c64_lsb"
let step_c128_lsb         = measured[2]
let model_step_c128_lsb   = modelled[2]
let step_diff_c128_lsb    = difference[2]
echo "step_c128_lsb = $&step_c128_lsb"
echo "model_step_c128_lsb = $&model_step_c128_lsb"
echo "step_diff_c128_lsb = $&step_diff_c128_lsb"
let step_c192_lsb         = measured[3]
let model_step_c192_lsb   = modelled[3]
let step_diff_c192_lsb    = difference[3]
echo "step_c192_lsb = $&step_c192_lsb"
echo "model_step_c192_lsb = $&model_step_c192_lsb"
echo "step_diff_c192_lsb = $&step_diff_c192_lsb"
let step_c256_lsb         = measured[4]
let model_step_c256_lsb   = modelled[4]
let step_diff_c256_lsb    = difference[4]
echo "step_c256_lsb = $&step_c256_lsb"
echo "model_step_c256_lsb = $&model_step_c256_lsb"
echo "step_diff_c256_lsb = $&step_diff_c256_lsb"
let step_c320_lsb         = measured[5]
let model_step_c320_lsb   = modelled[5]
let step_diff_c320_lsb    = difference[5]
echo "step_c320_lsb = $&step_c320_lsb"
echo "model_step_c320_lsb = $&model_step_c320_lsb"
echo "step_diff_c320_lsb = $&step_diff_c320_lsb"
let step_c448_lsb         = measured[6]
let model_step_c448_lsb   = modelled[6]
let step_diff_c448_lsb    = difference[6]
echo "step_c448_lsb = $&step_c448_lsb"
echo "model_step_c448_lsb = $&model_step_c448_lsb"
echo "step_diff_c448_lsb = $&step_diff_c448_lsb"
let worst_step_diff_lsb = vecmax(abs(difference))
echo "worst_step_diff_lsb = $&worst_step_diff_lsb"

* sub-DAC boundary, as before
let step_lsb = (level[21] - level[20])/lsb
let step_err = abs(step_lsb - 1)
echo "step_lsb = $&step_lsb"
echo "step_err = $&step_err"
.endc
.end
