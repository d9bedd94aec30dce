v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {elvs_sample.sch   bottom-plate sampling switch and Cs} 0 -760 0 0 0.4 0.4 {}
T {TG: 8 um each side keeps Ron under 8 kOhm over 0.2 to 1.0 V at slow_cold} 0 -700 0 0 0.2 0.2 {}
T {Cs: 32 DAC units, so Cs tracks the 31 + 1 unit DAC} 0 -680 0 0 0.2 0.2 {}
T {x and xr resets: equal 1 um by 0.26 um NMOS on one edge, so their injection cancels; small, because a wide switch leaks x away when x sits off vcm at fast_hot} 0 -660 0 0 0.2 0.2 {}
T {xr carries the Cs + Cd of x, so the injected charge gives the same step} 0 -640 0 0 0.2 0.2 {}
T {hold: 10 um NMOS, 0.4 kOhm to vref0 at slow_cold} 0 -620 0 0 0.2 0.2 {}
C {iopin.sym} 0 -560 0 0 {name=p1 lab=vin}
C {iopin.sym} 0 -540 0 0 {name=p2 lab=x}
C {iopin.sym} 0 -520 0 0 {name=p3 lab=xr}
C {iopin.sym} 0 -500 0 0 {name=p4 lab=vcm}
C {ipin.sym} 0 -480 0 0 {name=p5 lab=s_trk}
C {ipin.sym} 0 -460 0 0 {name=p6 lab=s_xrst}
C {ipin.sym} 0 -440 0 0 {name=p7 lab=s_hold}
C {iopin.sym} 0 -420 0 0 {name=p8 lab=vref0}
C {iopin.sym} 0 -400 0 0 {name=p9 lab=vdda}
C {iopin.sym} 0 -380 0 0 {name=p10 lab=vss}
C {iopin.sym} 0 -360 0 0 {name=p11 lab=saclk}
C {iopin.sym} 0 -340 0 0 {name=p12 lab=outp}
C {iopin.sym} 0 -320 0 0 {name=p13 lab=outn}
C {iopin.sym} 0 -300 0 0 {name=p14 lab=az}
C {iopin.sym} 0 -280 0 0 {name=p15 lab=selramp}
C {iopin.sym} 0 -260 0 0 {name=p16 lab=ssen}
C {iopin.sym} 0 -240 0 0 {name=p17 lab=ss_out}
T {complement of s_trk} 200 -580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -500 0 0 {name=M1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -530 0 0 {name=l1 lab=vdda}
C {lab_pin.sym} 180 -500 0 0 {name=l2 lab=s_trk}
C {lab_pin.sym} 220 -470 0 0 {name=l3 lab=s_trkb}
C {lab_pin.sym} 220 -500 0 0 {name=l4 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -400 0 0 {name=M2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -430 0 0 {name=l5 lab=s_trkb}
C {lab_pin.sym} 180 -400 0 0 {name=l6 lab=s_trk}
C {lab_pin.sym} 220 -370 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 220 -400 0 0 {name=l8 lab=vss}
T {sampling TG} 400 -580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -500 0 0 {name=M3 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -530 0 0 {name=l9 lab=vin}
C {lab_pin.sym} 380 -500 0 0 {name=l10 lab=s_trk}
C {lab_pin.sym} 420 -470 0 0 {name=l11 lab=s}
C {lab_pin.sym} 420 -500 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -400 0 0 {name=M4 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -430 0 0 {name=l13 lab=vin}
C {lab_pin.sym} 380 -400 0 0 {name=l14 lab=s_trkb}
C {lab_pin.sym} 420 -370 0 0 {name=l15 lab=s}
C {lab_pin.sym} 420 -400 0 0 {name=l16 lab=vdda}
T {s to vref0 in conversion} 600 -580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -500 0 0 {name=M5 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -530 0 0 {name=l17 lab=s}
C {lab_pin.sym} 580 -500 0 0 {name=l18 lab=s_hold}
C {lab_pin.sym} 620 -470 0 0 {name=l19 lab=vref0}
C {lab_pin.sym} 620 -500 0 0 {name=l20 lab=vss}
T {Cs, 32 units of 6.5 x 6.5 um} 800 -580 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 -500 0 0 {name=C1[31:0] model=cap_cmim w=6.5e-6 l=6.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 -530 0 0 {name=l21 lab=x}
C {lab_pin.sym} 800 -470 0 0 {name=l22 lab=s}
T {x and xr resets to vcm} 1000 -580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -500 0 0 {name=M6 l=0.26u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -530 0 0 {name=l23 lab=x}
C {lab_pin.sym} 980 -500 0 0 {name=l24 lab=s_xrst}
C {lab_pin.sym} 1020 -470 0 0 {name=l25 lab=vcm}
C {lab_pin.sym} 1020 -500 0 0 {name=l26 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -400 0 0 {name=M7 l=0.26u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -430 0 0 {name=l27 lab=xr}
C {lab_pin.sym} 980 -400 0 0 {name=l28 lab=s_xrst}
C {lab_pin.sym} 1020 -370 0 0 {name=l29 lab=vcm}
C {lab_pin.sym} 1020 -400 0 0 {name=l30 lab=vss}
T {xr replica load, 2 x 2.08 pF} 1200 -580 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 -500 0 0 {name=C2[1:0] model=cap_cmim w=37.2e-6 l=37.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -530 0 0 {name=l31 lab=xr}
C {lab_pin.sym} 1200 -470 0 0 {name=l32 lab=vss}
