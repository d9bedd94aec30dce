v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {elvs_mux.sch   window multiplexer onto the tap bus} 0 -1000 0 0 0.4 0.4 {}
C {ipin.sym} 0 -900 0 0 {name=p1 lab=tap0}
C {ipin.sym} 0 -880 0 0 {name=p2 lab=tap1}
C {ipin.sym} 0 -860 0 0 {name=p3 lab=tap2}
C {ipin.sym} 0 -840 0 0 {name=p4 lab=tap3}
C {ipin.sym} 0 -820 0 0 {name=p5 lab=tap4}
C {ipin.sym} 0 -800 0 0 {name=p6 lab=tap5}
C {ipin.sym} 0 -780 0 0 {name=p7 lab=tap6}
C {ipin.sym} 0 -760 0 0 {name=p8 lab=tap7}
C {ipin.sym} 0 -740 0 0 {name=p9 lab=tap8}
C {ipin.sym} 0 -720 0 0 {name=p10 lab=tap9}
C {ipin.sym} 0 -700 0 0 {name=p11 lab=tap10}
C {ipin.sym} 0 -680 0 0 {name=p12 lab=tap11}
C {ipin.sym} 0 -660 0 0 {name=p13 lab=tap12}
C {ipin.sym} 0 -640 0 0 {name=p14 lab=tap13}
C {ipin.sym} 0 -620 0 0 {name=p15 lab=tap14}
C {ipin.sym} 0 -600 0 0 {name=p16 lab=tap15}
C {ipin.sym} 0 -580 0 0 {name=p17 lab=tap16}
C {ipin.sym} 0 -560 0 0 {name=p18 lab=tap17}
C {ipin.sym} 0 -540 0 0 {name=p19 lab=tap18}
C {ipin.sym} 0 -520 0 0 {name=p20 lab=tap19}
C {ipin.sym} 0 -500 0 0 {name=p21 lab=sel0}
C {ipin.sym} 0 -480 0 0 {name=p22 lab=sel1}
C {ipin.sym} 0 -460 0 0 {name=p23 lab=sel2}
C {ipin.sym} 0 -440 0 0 {name=p24 lab=sel3}
C {ipin.sym} 0 -420 0 0 {name=p25 lab=sel4}
C {ipin.sym} 0 -400 0 0 {name=p26 lab=sel5}
C {ipin.sym} 0 -380 0 0 {name=p27 lab=sel6}
C {ipin.sym} 0 -360 0 0 {name=p28 lab=sel7}
C {ipin.sym} 0 -340 0 0 {name=p29 lab=sel8}
C {ipin.sym} 0 -320 0 0 {name=p30 lab=sel9}
C {ipin.sym} 0 -300 0 0 {name=p31 lab=sel10}
C {ipin.sym} 0 -280 0 0 {name=p32 lab=sel11}
C {ipin.sym} 0 -260 0 0 {name=p33 lab=sel12}
C {ipin.sym} 0 -240 0 0 {name=p34 lab=sel13}
C {ipin.sym} 0 -220 0 0 {name=p35 lab=sel14}
C {ipin.sym} 0 -200 0 0 {name=p36 lab=sel15}
C {iopin.sym} 0 -180 0 0 {name=p37 lab=vrl}
C {iopin.sym} 0 -160 0 0 {name=p38 lab=vrh}
C {iopin.sym} 0 -140 0 0 {name=p39 lab=vdda}
C {iopin.sym} 0 -120 0 0 {name=p40 lab=vss}
T {select complements} 200 -580 0 0 0.2 0.2 {}
T {minimum inverters, one gate load each side} 200 -560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -500 0 0 {name=M1[15:0] l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -530 0 0 {name=l1 lab=vdda}
C {lab_pin.sym} 180 -500 0 0 {name=l2 lab=sel15,sel14,sel13,sel12,sel11,sel10,sel9,sel8,sel7,sel6,sel5,sel4,sel3,sel2,sel1,sel0}
C {lab_pin.sym} 220 -470 0 0 {name=l3 lab=selb15,selb14,selb13,selb12,selb11,selb10,selb9,selb8,selb7,selb6,selb5,selb4,selb3,selb2,selb1,selb0}
C {lab_pin.sym} 220 -500 0 0 {name=l4 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -400 0 0 {name=M2[15:0] l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -430 0 0 {name=l5 lab=selb15,selb14,selb13,selb12,selb11,selb10,selb9,selb8,selb7,selb6,selb5,selb4,selb3,selb2,selb1,selb0}
C {lab_pin.sym} 180 -400 0 0 {name=l6 lab=sel15,sel14,sel13,sel12,sel11,sel10,sel9,sel8,sel7,sel6,sel5,sel4,sel3,sel2,sel1,sel0}
C {lab_pin.sym} 220 -370 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 220 -400 0 0 {name=l8 lab=vss}
T {vrl tree, tap0 .. tap15} 400 -580 0 0 0.2 0.2 {}
T {20 um each side keeps the TG under 3 kOhm at mid-rail, slow_cold 1.08 V} 400 -560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -500 0 0 {name=M3[15:0] l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -530 0 0 {name=l9 lab=tap15,tap14,tap13,tap12,tap11,tap10,tap9,tap8,tap7,tap6,tap5,tap4,tap3,tap2,tap1,tap0}
C {lab_pin.sym} 380 -500 0 0 {name=l10 lab=sel15,sel14,sel13,sel12,sel11,sel10,sel9,sel8,sel7,sel6,sel5,sel4,sel3,sel2,sel1,sel0}
C {lab_pin.sym} 420 -470 0 0 {name=l11 lab=vrl}
C {lab_pin.sym} 420 -500 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -400 0 0 {name=M4[15:0] l=0.13u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -430 0 0 {name=l13 lab=tap15,tap14,tap13,tap12,tap11,tap10,tap9,tap8,tap7,tap6,tap5,tap4,tap3,tap2,tap1,tap0}
C {lab_pin.sym} 380 -400 0 0 {name=l14 lab=selb15,selb14,selb13,selb12,selb11,selb10,selb9,selb8,selb7,selb6,selb5,selb4,selb3,selb2,selb1,selb0}
C {lab_pin.sym} 420 -370 0 0 {name=l15 lab=vrl}
C {lab_pin.sym} 420 -400 0 0 {name=l16 lab=vdda}
T {vrh tree, tap4 .. tap19} 700 -580 0 0 0.2 0.2 {}
T {same 20 um TGs, so both ends settle alike} 700 -560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -500 0 0 {name=M5[15:0] l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -530 0 0 {name=l17 lab=tap19,tap18,tap17,tap16,tap15,tap14,tap13,tap12,tap11,tap10,tap9,tap8,tap7,tap6,tap5,tap4}
C {lab_pin.sym} 680 -500 0 0 {name=l18 lab=sel15,sel14,sel13,sel12,sel11,sel10,sel9,sel8,sel7,sel6,sel5,sel4,sel3,sel2,sel1,sel0}
C {lab_pin.sym} 720 -470 0 0 {name=l19 lab=vrh}
C {lab_pin.sym} 720 -500 0 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -400 0 0 {name=M6[15:0] l=0.13u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -430 0 0 {name=l21 lab=tap19,tap18,tap17,tap16,tap15,tap14,tap13,tap12,tap11,tap10,tap9,tap8,tap7,tap6,tap5,tap4}
C {lab_pin.sym} 680 -400 0 0 {name=l22 lab=selb15,selb14,selb13,selb12,selb11,selb10,selb9,selb8,selb7,selb6,selb5,selb4,selb3,selb2,selb1,selb0}
C {lab_pin.sym} 720 -370 0 0 {name=l23 lab=vrh}
C {lab_pin.sym} 720 -400 0 0 {name=l24 lab=vdda}
T {wire loads of the two window lines} 1000 -580 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 -500 0 0 {name=C1 model=cparasitic C=40f spiceprefix=X}
C {lab_pin.sym} 1000 -530 0 0 {name=l25 lab=vrl}
C {lab_pin.sym} 1000 -470 0 0 {name=l26 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1100 -500 0 0 {name=C2 model=cparasitic C=40f spiceprefix=X}
C {lab_pin.sym} 1100 -530 0 0 {name=l27 lab=vrh}
C {lab_pin.sym} 1100 -470 0 0 {name=l28 lab=vss}
