elvs_mux on-resistance in every window
* ------------------------------------------------------------------------
* mux_ron.sp   TG resistance of both window lines at every tap
* ------------------------------------------------------------------------
.param vdd=1.2
.param kwin=8

vdda vdda 0 {vdd}

* window kwin selected
vsel0 sel0 0 {vdd*(kwin==0)}
vsel1 sel1 0 {vdd*(kwin==1)}
vsel2 sel2 0 {vdd*(kwin==2)}
vsel3 sel3 0 {vdd*(kwin==3)}
vsel4 sel4 0 {vdd*(kwin==4)}
vsel5 sel5 0 {vdd*(kwin==5)}
vsel6 sel6 0 {vdd*(kwin==6)}
vsel7 sel7 0 {vdd*(kwin==7)}
vsel8 sel8 0 {vdd*(kwin==8)}
vsel9 sel9 0 {vdd*(kwin==9)}
vsel10 sel10 0 {vdd*(kwin==10)}
vsel11 sel11 0 {vdd*(kwin==11)}
vsel12 sel12 0 {vdd*(kwin==12)}
vsel13 sel13 0 {vdd*(kwin==13)}
vsel14 sel14 0 {vdd*(kwin==14)}
vsel15 sel15 0 {vdd*(kwin==15)}
vtap0 tap0 0 0.125
vtap1 tap1 0 0.175
vtap2 tap2 0 0.225
vtap3 tap3 0 0.275
vtap4 tap4 0 0.325
vtap5 tap5 0 0.375
vtap6 tap6 0 0.425
vtap7 tap7 0 0.475
vtap8 tap8 0 0.525
vtap9 tap9 0 0.575
vtap10 tap10 0 0.625
vtap11 tap11 0 0.675
vtap12 tap12 0 0.725
vtap13 tap13 0 0.775
vtap14 tap14 0 0.825
vtap15 tap15 0 0.875
vtap16 tap16 0 0.925
vtap17 tap17 0 0.975
vtap18 tap18 0 1.025
vtap19 tap19 0 1.075

xmux tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 vrl vrh vdda 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 elvs_mux

* 1 uA drawn from each window line reads the on-resistance
ivrl vrl 0 1u
ivrh vrh 0 1u

.control
* window 8 at mid-rail
op
let ron_vrl_ohm = (0.525-v(vrl))/1u
let ron_vrh_ohm = (0.725-v(vrh))/1u
echo "ron_vrl_ohm = $&ron_vrl_ohm"
echo "ron_vrh_ohm = $&ron_vrh_ohm"

* every window, worst of both lines. Vectors belong to the plot of one
* analysis, so the worst case is kept in shell variables.
set ron_max = 0
set ron_window = 0
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam kwin = $k
  reset
  op
  let low = (0.125 + 0.05*$k - v(vrl))/1u
  let high = (0.325 + 0.05*$k - v(vrh))/1u
  if low gt $ron_max
    set ron_max = $&low
    set ron_window = $k
  end
  if high gt $ron_max
    set ron_max = $&high
    set ron_window = $k
  end
end
echo "ron_max_ohm = $ron_max"
echo "ron_max_window = $ron_window"
.endc
.end
