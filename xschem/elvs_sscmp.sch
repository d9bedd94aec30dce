v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {elvs_sscmp.sch   auto-zeroed inverter comparator, coarse stage} 0 -900 0 0 0.4 0.4 {}
T {Cos (8.1 x 8.1 um, 100 fF) and the divider (7.7 x 7.7 um, 90 fF) with the inverter gates halve the plate step at inv_in.} 0 -840 0 0 0.2 0.2 {}
T {The inverter, L of 2 and 3 um, draws 0.98 uA at its trip point at tt. Its small PMOS gate limits tunnelling onto Cos to about 160 pA at fast_hot.} 0 -820 0 0 0.2 0.2 {}
T {The auto-zero switch is an NMOS alone, because a PMOS with its source at vdda would leak nA onto inv_in before the trip at fast_hot.} 0 -800 0 0 0.2 0.2 {}
T {The NOR of inv_out, sel_b and en_b holds ss_out low while sel_ramp is low, which covers auto-zero and the half clock after it.} 0 -780 0 0 0.2 0.2 {}
T {Its threshold lies within 35 mV of the inverter trip at every corner, so the ramp delay stays between 19 and 42 ns.} 0 -760 0 0 0.2 0.2 {}
C {ipin.sym} 0 -560 0 0 {name=p1 lab=ramp}
C {ipin.sym} 0 -540 0 0 {name=p2 lab=vin}
C {ipin.sym} 0 -520 0 0 {name=p3 lab=az}
C {ipin.sym} 0 -500 0 0 {name=p4 lab=sel_ramp}
C {ipin.sym} 0 -480 0 0 {name=p5 lab=en}
C {opin.sym} 0 -460 0 0 {name=p6 lab=ss_out}
C {iopin.sym} 0 -440 0 0 {name=p7 lab=vdda}
C {iopin.sym} 0 -420 0 0 {name=p8 lab=vss}
T {local complements} 200 -580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -500 0 0 {name=M1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -530 0 0 {name=l1 lab=vdda}
C {lab_pin.sym} 180 -500 0 0 {name=l2 lab=az}
C {lab_pin.sym} 220 -470 0 0 {name=l3 lab=az_b}
C {lab_pin.sym} 220 -500 0 0 {name=l4 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -500 0 0 {name=M2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -530 0 0 {name=l5 lab=az_b}
C {lab_pin.sym} 380 -500 0 0 {name=l6 lab=az}
C {lab_pin.sym} 420 -470 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 420 -500 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -340 0 0 {name=M3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -370 0 0 {name=l9 lab=vdda}
C {lab_pin.sym} 180 -340 0 0 {name=l10 lab=sel_ramp}
C {lab_pin.sym} 220 -310 0 0 {name=l11 lab=sel_b}
C {lab_pin.sym} 220 -340 0 0 {name=l12 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -340 0 0 {name=M4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -370 0 0 {name=l13 lab=sel_b}
C {lab_pin.sym} 380 -340 0 0 {name=l14 lab=sel_ramp}
C {lab_pin.sym} 420 -310 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 420 -340 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -180 0 0 {name=M5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -210 0 0 {name=l17 lab=vdda}
C {lab_pin.sym} 180 -180 0 0 {name=l18 lab=en}
C {lab_pin.sym} 220 -150 0 0 {name=l19 lab=en_b}
C {lab_pin.sym} 220 -180 0 0 {name=l20 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -180 0 0 {name=M6 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -210 0 0 {name=l21 lab=en_b}
C {lab_pin.sym} 380 -180 0 0 {name=l22 lab=en}
C {lab_pin.sym} 420 -150 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 420 -180 0 0 {name=l24 lab=vss}
T {plate switches, 1 um TGs onto driven nodes} 700 -580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -500 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -530 0 0 {name=l25 lab=vin}
C {lab_pin.sym} 680 -500 0 0 {name=l26 lab=sel_b}
C {lab_pin.sym} 720 -470 0 0 {name=l27 lab=plate}
C {lab_pin.sym} 720 -500 0 0 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -500 0 0 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -530 0 0 {name=l29 lab=vin}
C {lab_pin.sym} 880 -500 0 0 {name=l30 lab=sel_ramp}
C {lab_pin.sym} 920 -470 0 0 {name=l31 lab=plate}
C {lab_pin.sym} 920 -500 0 0 {name=l32 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -340 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -370 0 0 {name=l33 lab=ramp}
C {lab_pin.sym} 680 -340 0 0 {name=l34 lab=sel_ramp}
C {lab_pin.sym} 720 -310 0 0 {name=l35 lab=plate}
C {lab_pin.sym} 720 -340 0 0 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -340 0 0 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -370 0 0 {name=l37 lab=ramp}
C {lab_pin.sym} 880 -340 0 0 {name=l38 lab=sel_b}
C {lab_pin.sym} 920 -310 0 0 {name=l39 lab=plate}
C {lab_pin.sym} 920 -340 0 0 {name=l40 lab=vdda}
T {Cos (PLUS on inv_in) and divider} 1200 -580 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 -500 0 0 {name=C1 model=cap_cmim w=8.1e-6 l=8.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -530 0 0 {name=l41 lab=inv_in}
C {lab_pin.sym} 1200 -470 0 0 {name=l42 lab=plate}
C {sg13g2_pr/cap_cmim.sym} 1400 -500 0 0 {name=C2 model=cap_cmim w=7.7e-6 l=7.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 -530 0 0 {name=l43 lab=inv_in}
C {lab_pin.sym} 1400 -470 0 0 {name=l44 lab=vss}
T {header, long-channel inverter, auto-zero switch} 1700 -580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -500 0 0 {name=M11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 -530 0 0 {name=l45 lab=vdda}
C {lab_pin.sym} 1680 -500 0 0 {name=l46 lab=en_b}
C {lab_pin.sym} 1720 -470 0 0 {name=l47 lab=vhead}
C {lab_pin.sym} 1720 -500 0 0 {name=l48 lab=vdda}
T {no drop at 1 uA} 1660 -455 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 -500 0 0 {name=M12 l=2u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 -530 0 0 {name=l49 lab=vhead}
C {lab_pin.sym} 1880 -500 0 0 {name=l50 lab=inv_in}
C {lab_pin.sym} 1920 -470 0 0 {name=l51 lab=inv_out}
C {lab_pin.sym} 1920 -500 0 0 {name=l52 lab=vdda}
T {trip near vdda/2} 1860 -455 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -340 0 0 {name=M13 l=3u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 -370 0 0 {name=l53 lab=inv_out}
C {lab_pin.sym} 1680 -340 0 0 {name=l54 lab=inv_in}
C {lab_pin.sym} 1720 -310 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 1720 -340 0 0 {name=l56 lab=vss}
T {1 uA at trip, tt} 1660 -295 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 -340 0 0 {name=M14 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 -370 0 0 {name=l57 lab=inv_out}
C {lab_pin.sym} 1880 -340 0 0 {name=l58 lab=az}
C {lab_pin.sym} 1920 -310 0 0 {name=l59 lab=inv_in}
C {lab_pin.sym} 1920 -340 0 0 {name=l60 lab=vss}
T {small injection} 1860 -295 0 0 0.15 0.15 {}
T {second stage, NOR of inv_out, sel_b, en_b} 2200 -580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -500 0 0 {name=M16 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 -530 0 0 {name=l61 lab=vdda}
C {lab_pin.sym} 2180 -500 0 0 {name=l62 lab=inv_out}
C {lab_pin.sym} 2220 -470 0 0 {name=l63 lab=nor_1}
C {lab_pin.sym} 2220 -500 0 0 {name=l64 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -500 0 0 {name=M17 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -530 0 0 {name=l65 lab=ss_out}
C {lab_pin.sym} 2380 -500 0 0 {name=l66 lab=inv_out}
C {lab_pin.sym} 2420 -470 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 2420 -500 0 0 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -340 0 0 {name=M18 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 -370 0 0 {name=l69 lab=nor_1}
C {lab_pin.sym} 2180 -340 0 0 {name=l70 lab=sel_b}
C {lab_pin.sym} 2220 -310 0 0 {name=l71 lab=nor_2}
C {lab_pin.sym} 2220 -340 0 0 {name=l72 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -340 0 0 {name=M19 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -370 0 0 {name=l73 lab=ss_out}
C {lab_pin.sym} 2380 -340 0 0 {name=l74 lab=sel_b}
C {lab_pin.sym} 2420 -310 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 2420 -340 0 0 {name=l76 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -180 0 0 {name=M20 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 -210 0 0 {name=l77 lab=nor_2}
C {lab_pin.sym} 2180 -180 0 0 {name=l78 lab=en_b}
C {lab_pin.sym} 2220 -150 0 0 {name=l79 lab=ss_out}
C {lab_pin.sym} 2220 -180 0 0 {name=l80 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -180 0 0 {name=M21 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -210 0 0 {name=l81 lab=ss_out}
C {lab_pin.sym} 2380 -180 0 0 {name=l82 lab=en_b}
C {lab_pin.sym} 2420 -150 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 2420 -180 0 0 {name=l84 lab=vss}
