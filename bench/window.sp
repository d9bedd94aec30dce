elvs held-charge path: one held input converted in neighbouring windows
* ------------------------------------------------------------------------
* window.sp   code error between windows k and k +- 1
* ------------------------------------------------------------------------
.param period = 312.5n
.param first  = 100n
.param edge   = 1n

* case under test, set by the loop below
.param vhold = 0.298
.param kwin  = 1
.param scode = 'floor((vhold - 0.125 - 0.05*kwin)/(0.2/512))'

* rising edge of cycle c, and bit i of code c
.param t19 = 'first + 19*period'
.func tcyc(c) 'first + c*period'
.func bit(c, i) 'floor(c/pow(2,i)) - 2*floor(c/pow(2,i+1))'

* ------------------------------------------------------------------------
* supplies
* ------------------------------------------------------------------------
vdda vdda 0 {vdd}

* ------------------------------------------------------------------------
* held input: 10 kOhm and 1 pF of column line
* ------------------------------------------------------------------------
vpix  pix 0 {vhold}
xrpix pix vin 0 rppd w=0.5e-6 l=18.96e-6 b=0 m=1
cline vin 0 1p

* ------------------------------------------------------------------------
* tap bus, each tap through 1 kOhm
* ------------------------------------------------------------------------
vtap0  tap0_src  0 0.125
vtap1  tap1_src  0 0.175
vtap2  tap2_src  0 0.225
vtap3  tap3_src  0 0.275
vtap4  tap4_src  0 0.325
vtap5  tap5_src  0 0.375
vtap6  tap6_src  0 0.425
vtap7  tap7_src  0 0.475
vtap8  tap8_src  0 0.525
vtap9  tap9_src  0 0.575
vtap10 tap10_src 0 0.625
vtap11 tap11_src 0 0.675
vtap12 tap12_src 0 0.725
vtap13 tap13_src 0 0.775
vtap14 tap14_src 0 0.825
vtap15 tap15_src 0 0.875
vtap16 tap16_src 0 0.925
vtap17 tap17_src 0 0.975
vtap18 tap18_src 0 1.025
vtap19 tap19_src 0 1.075
xrtap0  tap0_src  tap0  0 rppd w=0.5e-6 l=1.654e-6 b=0 m=1
xrtap1  tap1_src  tap1  0 rppd w=0.5e-6 l=1.654e-6 b=0 m=1
xrtap2  tap2_src  tap2  0 rppd w=0.5e-6 l=1.654e-6 b=0 m=1
xrtap3  tap3_src  tap3  0 rppd w=0.5e-6 l=1.654e-6 b=0 m=1
xrtap4  tap4_src  tap4  0 rppd w=0.5e-6 l=1.654e-6 b=0 m=1
xrtap5  tap5_src  tap5  0 rppd w=0.5e-6 l=1.654e-6 b=0 m=1
xrtap6  tap6_src  tap6  0 rppd w=0.5e-6 l=1.654e-6 b=0 m=1
xrtap7  tap7_src  tap7  0 rppd w=0.5e-6 l=1.654e-6 b=0 m=1
xrtap8  tap8_src  tap8  0 rppd w=0.5e-6 l=1.654e-6 b=0 m=1
xrtap9  tap9_src  tap9  0 rppd w=0.5e-6 l=1.654e-6 b=0 m=1
xrtap10 tap10_src tap10 0 rppd w=0.5e-6 l=1.654e-6 b=0 m=1
xrtap11 tap11_src tap11 0 rppd w=0.5e-6 l=1.654e-6 b=0 m=1
xrtap12 tap12_src tap12 0 rppd w=0.5e-6 l=1.654e-6 b=0 m=1
xrtap13 tap13_src tap13 0 rppd w=0.5e-6 l=1.654e-6 b=0 m=1
xrtap14 tap14_src tap14 0 rppd w=0.5e-6 l=1.654e-6 b=0 m=1
xrtap15 tap15_src tap15 0 rppd w=0.5e-6 l=1.654e-6 b=0 m=1
xrtap16 tap16_src tap16 0 rppd w=0.5e-6 l=1.654e-6 b=0 m=1
xrtap17 tap17_src tap17 0 rppd w=0.5e-6 l=1.654e-6 b=0 m=1
xrtap18 tap18_src tap18 0 rppd w=0.5e-6 l=1.654e-6 b=0 m=1
xrtap19 tap19_src tap19 0 rppd w=0.5e-6 l=1.654e-6 b=0 m=1

* ------------------------------------------------------------------------
* frame controls through kit buffers on vdda
* ------------------------------------------------------------------------
* track
vtrk   trk_src   0 pwl(0 {vdd} {tcyc(3)} {vdd} {tcyc(3)+edge} 0)
vxrst  xrst_src  0 pwl(0 {vdd} {tcyc(2.5)} {vdd} {tcyc(2.5)+edge} 0)
vhold  hold_src  0 pwl(0 0 {t19} 0 {t19+edge} {vdd})
xbtrk  trk  trk_src  vdda 0 sg13g2_buf_1
xbxrst xrst xrst_src vdda 0 sg13g2_buf_2
xbhold hold hold_src vdda 0 sg13g2_buf_1

* window 5 while tracking, window k from cycle 19
vsel0  sel0_src  0 pwl(0 0 {t19} 0 {t19+edge} {vdd*(kwin==0)})
vsel1  sel1_src  0 pwl(0 0 {t19} 0 {t19+edge} {vdd*(kwin==1)})
vsel2  sel2_src  0 pwl(0 0 {t19} 0 {t19+edge} {vdd*(kwin==2)})
vsel3  sel3_src  0 pwl(0 0 {t19} 0 {t19+edge} {vdd*(kwin==3)})
vsel4  sel4_src  0 pwl(0 0 {t19} 0 {t19+edge} {vdd*(kwin==4)})
vsel5  sel5_src  0 pwl(0 {vdd} {t19} {vdd} {t19+edge} {vdd*(kwin==5)})
vsel6  sel6_src  0 pwl(0 0 {t19} 0 {t19+edge} {vdd*(kwin==6)})
vsel7  sel7_src  0 pwl(0 0 {t19} 0 {t19+edge} {vdd*(kwin==7)})
vsel8  sel8_src  0 pwl(0 0 {t19} 0 {t19+edge} {vdd*(kwin==8)})
vsel9  sel9_src  0 pwl(0 0 {t19} 0 {t19+edge} {vdd*(kwin==9)})
vsel10 sel10_src 0 pwl(0 0 {t19} 0 {t19+edge} {vdd*(kwin==10)})
vsel11 sel11_src 0 pwl(0 0 {t19} 0 {t19+edge} {vdd*(kwin==11)})
vsel12 sel12_src 0 pwl(0 0 {t19} 0 {t19+edge} {vdd*(kwin==12)})
vsel13 sel13_src 0 pwl(0 0 {t19} 0 {t19+edge} {vdd*(kwin==13)})
vsel14 sel14_src 0 pwl(0 0 {t19} 0 {t19+edge} {vdd*(kwin==14)})
vsel15 sel15_src 0 pwl(0 0 {t19} 0 {t19+edge} {vdd*(kwin==15)})
xbsel0  sel0  sel0_src  vdda 0 sg13g2_buf_1
xbsel1  sel1  sel1_src  vdda 0 sg13g2_buf_1
xbsel2  sel2  sel2_src  vdda 0 sg13g2_buf_1
xbsel3  sel3  sel3_src  vdda 0 sg13g2_buf_1
xbsel4  sel4  sel4_src  vdda 0 sg13g2_buf_1
xbsel5  sel5  sel5_src  vdda 0 sg13g2_buf_1
xbsel6  sel6  sel6_src  vdda 0 sg13g2_buf_1
xbsel7  sel7  sel7_src  vdda 0 sg13g2_buf_1
xbsel8  sel8  sel8_src  vdda 0 sg13g2_buf_1
xbsel9  sel9  sel9_src  vdda 0 sg13g2_buf_1
xbsel10 sel10 sel10_src vdda 0 sg13g2_buf_1
xbsel11 sel11 sel11_src vdda 0 sg13g2_buf_1
xbsel12 sel12 sel12_src vdda 0 sg13g2_buf_1
xbsel13 sel13 sel13_src vdda 0 sg13g2_buf_1
xbsel14 sel14 sel14_src vdda 0 sg13g2_buf_1
xbsel15 sel15 sel15_src vdda 0 sg13g2_buf_1

* forced SAR trajectory towards scode: bit i is tried at edge 27 - i and
* decided at the next edge, so bit 0 stays on at the last evaluation
vb0 b0_src 0 pwl(0 0 {tcyc(27)} 0 {tcyc(27)+edge} {vdd} {tcyc(28)} {vdd} {tcyc(28)+edge} {vdd*bit(scode,0)})
vb1 b1_src 0 pwl(0 0 {tcyc(26)} 0 {tcyc(26)+edge} {vdd} {tcyc(27)} {vdd} {tcyc(27)+edge} {vdd*bit(scode,1)})
vb2 b2_src 0 pwl(0 0 {tcyc(25)} 0 {tcyc(25)+edge} {vdd} {tcyc(26)} {vdd} {tcyc(26)+edge} {vdd*bit(scode,2)})
vb3 b3_src 0 pwl(0 0 {tcyc(24)} 0 {tcyc(24)+edge} {vdd} {tcyc(25)} {vdd} {tcyc(25)+edge} {vdd*bit(scode,3)})
vb4 b4_src 0 pwl(0 0 {tcyc(23)} 0 {tcyc(23)+edge} {vdd} {tcyc(24)} {vdd} {tcyc(24)+edge} {vdd*bit(scode,4)})
vb5 b5_src 0 pwl(0 0 {tcyc(22)} 0 {tcyc(22)+edge} {vdd} {tcyc(23)} {vdd} {tcyc(23)+edge} {vdd*bit(scode,5)})
vb6 b6_src 0 pwl(0 0 {tcyc(21)} 0 {tcyc(21)+edge} {vdd} {tcyc(22)} {vdd} {tcyc(22)+edge} {vdd*bit(scode,6)})
vb7 b7_src 0 pwl(0 0 {tcyc(20)} 0 {tcyc(20)+edge} {vdd} {tcyc(21)} {vdd} {tcyc(21)+edge} {vdd*bit(scode,7)})
vb8 b8_src 0 pwl(0 0 {tcyc(19)} 0 {tcyc(19)+edge} {vdd} {tcyc(20)} {vdd} {tcyc(20)+edge} {vdd*bit(scode,8)})
xbb0 b0 b0_src vdda 0 sg13g2_buf_1
xbb1 b1 b1_src vdda 0 sg13g2_buf_1
xbb2 b2 b2_src vdda 0 sg13g2_buf_1
xbb3 b3 b3_src vdda 0 sg13g2_buf_1
xbb4 b4 b4_src vdda 0 sg13g2_buf_1
xbb5 b5 b5_src vdda 0 sg13g2_buf_1
xbb6 b6 b6_src vdda 0 sg13g2_buf_1
xbb7 b7 b7_src vdda 0 sg13g2_buf_1
xbb8 b8 b8_src vdda 0 sg13g2_buf_1

* trim code 3
vtrim0 trim0_src 0 {vdd}
vtrim1 trim1_src 0 {vdd}
vtrim2 trim2_src 0 0
xbt0   trim0 trim0_src vdda 0 sg13g2_buf_1
xbt1   trim1 trim1_src vdda 0 sg13g2_buf_1
xbt2   trim2 trim2_src vdda 0 sg13g2_buf_1

* StrongARM clock, evaluating from each falling edge of cycles 19 to 27
vsaclk saclk_src 0 pulse(0 {vdd} {tcyc(19.5)} {edge} {edge} {period/2-edge} {period})
xbsa   saclk saclk_src vdda 0 sg13g2_buf_1

* ------------------------------------------------------------------------
* held-charge path
* ------------------------------------------------------------------------
xsmp vin x xr tap5 trk xrst hold tap5 vdda 0
+ 0 0 0 0 0 0 0 elvs_sample
xmux tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 vrl vrh vdda 0
+ b0 b1 b2 b3 b4 b5 b6 b7 b8 trim0 trim1 trim2 trk hold xrst saclk outp outn 0 0 0 0 elvs_mux
xdsw x l vrl vrh b0 b1 b2 b3 b4 b5 b6 b7 b8 trim0 trim1 trim2 xrst tap5
+ p0 p1 p2 p3 p4 p5 p6 p7 p8 t0 t1 t2 vdda 0
+ 0 0 0 0 0 0 0 0 0 0 elvs_dac_switch
xdar x l p0 p1 p2 p3 p4 p5 p6 p7 p8 vrl t0 t1 t2 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 elvs_dac_array
xsa  x xr saclk outp outn vdda 0 vin 0 0 0 0 elvs_sacmp
xbp  outp_buf outp vdda 0 sg13g2_buf_1
xbn  outn_buf outn vdda 0 sg13g2_buf_1

* step limit while the StrongARM evaluates
* As in the column testbench, a sine of 78 ns on an isolated capacitor, gated
* by the StrongARM's reset line, holds the step near 1 ns from each
* evaluating edge to the self-timed reset.
bpace pace 0 v = ({vdd} - v(xsa.rst))*sin(8*3.141592653589793*(time - {first})/{period})
cpace pace 0 1p

* ------------------------------------------------------------------------
* analysis
* ------------------------------------------------------------------------
.control
save v(x) v(xr) v(vrl) v(vrh) v(l)
let step9 = 0.2/512
let lsb = 0.8/2048
let tstep = 0.5n
let t_stop = 100n + 27.5*312.5n + 20n
let n_first = floor((100n + 19.5*312.5n - 1n)/tstep + 0.5)
let n_second = floor((100n + 20.5*312.5n - 1n)/tstep + 0.5)
let n_last = floor((100n + 27.5*312.5n - 1n)/tstep + 0.5)
set t_stop = $&t_stop
set tstep = $&tstep
let window_err_lsb = 0

* Each input lies 2 mV under a coarse boundary and is converted in its own
* window and both neighbours. Every such input uses the same three codes, so
* the boundaries differ only in the window. Windows 1 and 5, where tap5 is
* also vrh or vrl, read low at fast_hot, and these two inputs gave the
* largest spread in a sweep of all fifteen boundaries.
foreach vh 0.348 0.448
  let kown = floor(($vh - 0.2)/0.05)
  let kw = kown - 1
  let lowest = 100
  let highest = -100
  while kw le kown + 1
    if (kw ge 0) and (kw le 15)
      set kw = $&kw
      alterparam vhold = $vh
      alterparam kwin = $kw
      reset

      * The residue is read to a few uV on a 0.375 V node. At the
      * configuration's reltol of 1e-4 two equal runs differed by 0.25 LSB,
      * so this run tightens it after the reset, which reloads the options.
      option reltol=1e-5
      tran $tstep $t_stop 0 50n
      if time[length(time) - 1] lt $t_stop - 1e-9
        echo "error: the transient stopped early in window $kw"
        quit 1
      end
      linearize v(x) v(xr) v(vrl) v(vrh) v(l)

      * residue at the first, second and last evaluation
      let r_first = v(x)[n_first] - v(xr)[n_first]
      let r_second = v(x)[n_second] - v(xr)[n_second]
      let r_last = v(x)[n_last] - v(xr)[n_last]

      * fractional code from the DAC's own step between codes 256 and 256 +- 128
      let s = floor(($vh - 0.125 - 0.05*kw)/step9)
      let c_second = 256*floor(s/256) + 128
      let c_last = 2*floor(s/2) + 1
      let step_x = (r_second - r_first)/(c_second - 256)
      let s_frac = c_last - r_last/step_x
      let err = 128*kw + s_frac - 192 - ($vh - 0.2)/lsb

      * per window
      let mv = 1000*$vh
      let step_uv = 1e6*step_x
      let res_uv = 1e6*r_last
      let vrl_uv = 1e6*(v(vrl)[n_last] - 0.125 - 0.05*kw)
      let vrh_uv = 1e6*(v(vrh)[n_last] - 0.325 - 0.05*kw)
      let l_v = v(l)[n_last]
      set mv = $&mv
      echo "err_v{$mv}_w{$kw}_lsb = $&err"
      echo "step_v{$mv}_w{$kw}_uv = $&step_uv"
      echo "res_v{$mv}_w{$kw}_uv = $&res_uv"
      echo "vrl_v{$mv}_w{$kw}_uv = $&vrl_uv"
      echo "vrh_v{$mv}_w{$kw}_uv = $&vrh_uv"
      echo "l_v{$mv}_w{$kw}_v = $&l_v"
      if err gt highest
        let highest = err
      end
      if err lt lowest
        let lowest = err
      end
      destroy all
    end
    let kw = kw + 1
  end
  if highest - lowest gt window_err_lsb
    let window_err_lsb = highest - lowest
  end
end
echo "window_err_lsb = $&window_err_lsb"
.endc
.end
