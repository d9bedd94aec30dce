v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {elvs_dac_switch.sch   bottom-plate, trim and l-reset switches} 0 -1400 0 0 0.4 0.4 {}
C {iopin.sym} 0 -1300 0 0 {name=p1 lab=x}
C {iopin.sym} 0 -1280 0 0 {name=p2 lab=l}
C {iopin.sym} 0 -1260 0 0 {name=p3 lab=vrl}
C {iopin.sym} 0 -1240 0 0 {name=p4 lab=vrh}
C {ipin.sym} 0 -1220 0 0 {name=p5 lab=b0}
C {ipin.sym} 0 -1200 0 0 {name=p6 lab=b1}
C {ipin.sym} 0 -1180 0 0 {name=p7 lab=b2}
C {ipin.sym} 0 -1160 0 0 {name=p8 lab=b3}
C {ipin.sym} 0 -1140 0 0 {name=p9 lab=b4}
C {ipin.sym} 0 -1120 0 0 {name=p10 lab=b5}
C {ipin.sym} 0 -1100 0 0 {name=p11 lab=b6}
C {ipin.sym} 0 -1080 0 0 {name=p12 lab=b7}
C {ipin.sym} 0 -1060 0 0 {name=p13 lab=b8}
C {ipin.sym} 0 -1040 0 0 {name=p14 lab=trim0}
C {ipin.sym} 0 -1020 0 0 {name=p15 lab=trim1}
C {ipin.sym} 0 -1000 0 0 {name=p16 lab=trim2}
C {ipin.sym} 0 -980 0 0 {name=p17 lab=s_xrst}
C {iopin.sym} 0 -960 0 0 {name=p18 lab=vcm}
C {iopin.sym} 0 -940 0 0 {name=p19 lab=p0}
C {iopin.sym} 0 -920 0 0 {name=p20 lab=p1}
C {iopin.sym} 0 -900 0 0 {name=p21 lab=p2}
C {iopin.sym} 0 -880 0 0 {name=p22 lab=p3}
C {iopin.sym} 0 -860 0 0 {name=p23 lab=p4}
C {iopin.sym} 0 -840 0 0 {name=p24 lab=p5}
C {iopin.sym} 0 -820 0 0 {name=p25 lab=p6}
C {iopin.sym} 0 -800 0 0 {name=p26 lab=p7}
C {iopin.sym} 0 -780 0 0 {name=p27 lab=p8}
C {iopin.sym} 0 -760 0 0 {name=p28 lab=t0}
C {iopin.sym} 0 -740 0 0 {name=p29 lab=t1}
C {iopin.sym} 0 -720 0 0 {name=p30 lab=t2}
C {iopin.sym} 0 -700 0 0 {name=p31 lab=vdda}
C {iopin.sym} 0 -680 0 0 {name=p32 lab=vss}
C {iopin.sym} 0 -660 0 0 {name=p33 lab=vref0}
C {iopin.sym} 0 -640 0 0 {name=p34 lab=trk}
C {iopin.sym} 0 -620 0 0 {name=p35 lab=hold}
C {iopin.sym} 0 -600 0 0 {name=p36 lab=saclk}
C {iopin.sym} 0 -580 0 0 {name=p37 lab=outp}
C {iopin.sym} 0 -560 0 0 {name=p38 lab=outn}
C {iopin.sym} 0 -540 0 0 {name=p39 lab=az}
C {iopin.sym} 0 -520 0 0 {name=p40 lab=selramp}
C {iopin.sym} 0 -500 0 0 {name=p41 lab=ssen}
C {iopin.sym} 0 -480 0 0 {name=p42 lab=ss_out}
T {bit 8} 200 -1160 0 0 0.2 0.2 {}
T {16 Cu: 20 um keeps the MSB switch under 3 kOhm at mid-rail} 200 -1140 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -1000 0 0 {name=M1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -1030 0 0 {name=l1 lab=vdda}
C {lab_pin.sym} 180 -1000 0 0 {name=l2 lab=b8}
C {lab_pin.sym} 220 -970 0 0 {name=l3 lab=bb8}
C {lab_pin.sym} 220 -1000 0 0 {name=l4 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -900 0 0 {name=M2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -930 0 0 {name=l5 lab=bb8}
C {lab_pin.sym} 180 -900 0 0 {name=l6 lab=b8}
C {lab_pin.sym} 220 -870 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 220 -900 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -800 0 0 {name=M3 l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -830 0 0 {name=l9 lab=vrh}
C {lab_pin.sym} 380 -800 0 0 {name=l10 lab=b8}
C {lab_pin.sym} 420 -770 0 0 {name=l11 lab=p8}
C {lab_pin.sym} 420 -800 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -700 0 0 {name=M4 l=0.13u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -730 0 0 {name=l13 lab=vrh}
C {lab_pin.sym} 380 -700 0 0 {name=l14 lab=bb8}
C {lab_pin.sym} 420 -670 0 0 {name=l15 lab=p8}
C {lab_pin.sym} 420 -700 0 0 {name=l16 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -600 0 0 {name=M5 l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -630 0 0 {name=l17 lab=vrl}
C {lab_pin.sym} 380 -600 0 0 {name=l18 lab=bb8}
C {lab_pin.sym} 420 -570 0 0 {name=l19 lab=p8}
C {lab_pin.sym} 420 -600 0 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -500 0 0 {name=M6 l=0.13u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -530 0 0 {name=l21 lab=vrl}
C {lab_pin.sym} 380 -500 0 0 {name=l22 lab=b8}
C {lab_pin.sym} 420 -470 0 0 {name=l23 lab=p8}
C {lab_pin.sym} 420 -500 0 0 {name=l24 lab=vdda}
T {bit 7} 700 -1160 0 0 0.2 0.2 {}
T {8 Cu: half the MSB switch, same time constant} 700 -1140 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -1000 0 0 {name=M7 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -1030 0 0 {name=l25 lab=vdda}
C {lab_pin.sym} 680 -1000 0 0 {name=l26 lab=b7}
C {lab_pin.sym} 720 -970 0 0 {name=l27 lab=bb7}
C {lab_pin.sym} 720 -1000 0 0 {name=l28 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -900 0 0 {name=M8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -930 0 0 {name=l29 lab=bb7}
C {lab_pin.sym} 680 -900 0 0 {name=l30 lab=b7}
C {lab_pin.sym} 720 -870 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 720 -900 0 0 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -800 0 0 {name=M9 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -830 0 0 {name=l33 lab=vrh}
C {lab_pin.sym} 880 -800 0 0 {name=l34 lab=b7}
C {lab_pin.sym} 920 -770 0 0 {name=l35 lab=p7}
C {lab_pin.sym} 920 -800 0 0 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -700 0 0 {name=M10 l=0.13u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -730 0 0 {name=l37 lab=vrh}
C {lab_pin.sym} 880 -700 0 0 {name=l38 lab=bb7}
C {lab_pin.sym} 920 -670 0 0 {name=l39 lab=p7}
C {lab_pin.sym} 920 -700 0 0 {name=l40 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -600 0 0 {name=M11 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -630 0 0 {name=l41 lab=vrl}
C {lab_pin.sym} 880 -600 0 0 {name=l42 lab=bb7}
C {lab_pin.sym} 920 -570 0 0 {name=l43 lab=p7}
C {lab_pin.sym} 920 -600 0 0 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -500 0 0 {name=M12 l=0.13u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -530 0 0 {name=l45 lab=vrl}
C {lab_pin.sym} 880 -500 0 0 {name=l46 lab=b7}
C {lab_pin.sym} 920 -470 0 0 {name=l47 lab=p7}
C {lab_pin.sym} 920 -500 0 0 {name=l48 lab=vdda}
T {bit 6} 1200 -1160 0 0 0.2 0.2 {}
T {4 Cu: scaled with its load} 1200 -1140 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -1000 0 0 {name=M13 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -1030 0 0 {name=l49 lab=vdda}
C {lab_pin.sym} 1180 -1000 0 0 {name=l50 lab=b6}
C {lab_pin.sym} 1220 -970 0 0 {name=l51 lab=bb6}
C {lab_pin.sym} 1220 -1000 0 0 {name=l52 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -900 0 0 {name=M14 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -930 0 0 {name=l53 lab=bb6}
C {lab_pin.sym} 1180 -900 0 0 {name=l54 lab=b6}
C {lab_pin.sym} 1220 -870 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 1220 -900 0 0 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -800 0 0 {name=M15 l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -830 0 0 {name=l57 lab=vrh}
C {lab_pin.sym} 1380 -800 0 0 {name=l58 lab=b6}
C {lab_pin.sym} 1420 -770 0 0 {name=l59 lab=p6}
C {lab_pin.sym} 1420 -800 0 0 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -700 0 0 {name=M16 l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -730 0 0 {name=l61 lab=vrh}
C {lab_pin.sym} 1380 -700 0 0 {name=l62 lab=bb6}
C {lab_pin.sym} 1420 -670 0 0 {name=l63 lab=p6}
C {lab_pin.sym} 1420 -700 0 0 {name=l64 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -600 0 0 {name=M17 l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -630 0 0 {name=l65 lab=vrl}
C {lab_pin.sym} 1380 -600 0 0 {name=l66 lab=bb6}
C {lab_pin.sym} 1420 -570 0 0 {name=l67 lab=p6}
C {lab_pin.sym} 1420 -600 0 0 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -500 0 0 {name=M18 l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -530 0 0 {name=l69 lab=vrl}
C {lab_pin.sym} 1380 -500 0 0 {name=l70 lab=b6}
C {lab_pin.sym} 1420 -470 0 0 {name=l71 lab=p6}
C {lab_pin.sym} 1420 -500 0 0 {name=l72 lab=vdda}
T {bit 5} 1700 -1160 0 0 0.2 0.2 {}
T {2 Cu: scaled with its load} 1700 -1140 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -1000 0 0 {name=M19 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 -1030 0 0 {name=l73 lab=vdda}
C {lab_pin.sym} 1680 -1000 0 0 {name=l74 lab=b5}
C {lab_pin.sym} 1720 -970 0 0 {name=l75 lab=bb5}
C {lab_pin.sym} 1720 -1000 0 0 {name=l76 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -900 0 0 {name=M20 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 -930 0 0 {name=l77 lab=bb5}
C {lab_pin.sym} 1680 -900 0 0 {name=l78 lab=b5}
C {lab_pin.sym} 1720 -870 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 1720 -900 0 0 {name=l80 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 -800 0 0 {name=M21 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 -830 0 0 {name=l81 lab=vrh}
C {lab_pin.sym} 1880 -800 0 0 {name=l82 lab=b5}
C {lab_pin.sym} 1920 -770 0 0 {name=l83 lab=p5}
C {lab_pin.sym} 1920 -800 0 0 {name=l84 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 -700 0 0 {name=M22 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 -730 0 0 {name=l85 lab=vrh}
C {lab_pin.sym} 1880 -700 0 0 {name=l86 lab=bb5}
C {lab_pin.sym} 1920 -670 0 0 {name=l87 lab=p5}
C {lab_pin.sym} 1920 -700 0 0 {name=l88 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 -600 0 0 {name=M23 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 -630 0 0 {name=l89 lab=vrl}
C {lab_pin.sym} 1880 -600 0 0 {name=l90 lab=bb5}
C {lab_pin.sym} 1920 -570 0 0 {name=l91 lab=p5}
C {lab_pin.sym} 1920 -600 0 0 {name=l92 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 -500 0 0 {name=M24 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 -530 0 0 {name=l93 lab=vrl}
C {lab_pin.sym} 1880 -500 0 0 {name=l94 lab=b5}
C {lab_pin.sym} 1920 -470 0 0 {name=l95 lab=p5}
C {lab_pin.sym} 1920 -500 0 0 {name=l96 lab=vdda}
T {bit 4} 2200 -1160 0 0 0.2 0.2 {}
T {1 Cu: scaled with its load} 2200 -1140 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -1000 0 0 {name=M25 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 -1030 0 0 {name=l97 lab=vdda}
C {lab_pin.sym} 2180 -1000 0 0 {name=l98 lab=b4}
C {lab_pin.sym} 2220 -970 0 0 {name=l99 lab=bb4}
C {lab_pin.sym} 2220 -1000 0 0 {name=l100 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 -900 0 0 {name=M26 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 -930 0 0 {name=l101 lab=bb4}
C {lab_pin.sym} 2180 -900 0 0 {name=l102 lab=b4}
C {lab_pin.sym} 2220 -870 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 2220 -900 0 0 {name=l104 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -800 0 0 {name=M27 l=0.13u w=1.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -830 0 0 {name=l105 lab=vrh}
C {lab_pin.sym} 2380 -800 0 0 {name=l106 lab=b4}
C {lab_pin.sym} 2420 -770 0 0 {name=l107 lab=p4}
C {lab_pin.sym} 2420 -800 0 0 {name=l108 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -700 0 0 {name=M28 l=0.13u w=1.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -730 0 0 {name=l109 lab=vrh}
C {lab_pin.sym} 2380 -700 0 0 {name=l110 lab=bb4}
C {lab_pin.sym} 2420 -670 0 0 {name=l111 lab=p4}
C {lab_pin.sym} 2420 -700 0 0 {name=l112 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -600 0 0 {name=M29 l=0.13u w=1.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -630 0 0 {name=l113 lab=vrl}
C {lab_pin.sym} 2380 -600 0 0 {name=l114 lab=bb4}
C {lab_pin.sym} 2420 -570 0 0 {name=l115 lab=p4}
C {lab_pin.sym} 2420 -600 0 0 {name=l116 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -500 0 0 {name=M30 l=0.13u w=1.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -530 0 0 {name=l117 lab=vrl}
C {lab_pin.sym} 2380 -500 0 0 {name=l118 lab=b4}
C {lab_pin.sym} 2420 -470 0 0 {name=l119 lab=p4}
C {lab_pin.sym} 2420 -500 0 0 {name=l120 lab=vdda}
T {bit 3} 2700 -1160 0 0 0.2 0.2 {}
T {8 Cu on l: l settles behind the bridge, so sized as bit 7 of half weight} 2700 -1140 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 -1000 0 0 {name=M31 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 -1030 0 0 {name=l121 lab=vdda}
C {lab_pin.sym} 2680 -1000 0 0 {name=l122 lab=b3}
C {lab_pin.sym} 2720 -970 0 0 {name=l123 lab=bb3}
C {lab_pin.sym} 2720 -1000 0 0 {name=l124 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 -900 0 0 {name=M32 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 -930 0 0 {name=l125 lab=bb3}
C {lab_pin.sym} 2680 -900 0 0 {name=l126 lab=b3}
C {lab_pin.sym} 2720 -870 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 2720 -900 0 0 {name=l128 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 -800 0 0 {name=M33 l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2920 -830 0 0 {name=l129 lab=vrh}
C {lab_pin.sym} 2880 -800 0 0 {name=l130 lab=b3}
C {lab_pin.sym} 2920 -770 0 0 {name=l131 lab=p3}
C {lab_pin.sym} 2920 -800 0 0 {name=l132 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 -700 0 0 {name=M34 l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2920 -730 0 0 {name=l133 lab=vrh}
C {lab_pin.sym} 2880 -700 0 0 {name=l134 lab=bb3}
C {lab_pin.sym} 2920 -670 0 0 {name=l135 lab=p3}
C {lab_pin.sym} 2920 -700 0 0 {name=l136 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 -600 0 0 {name=M35 l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2920 -630 0 0 {name=l137 lab=vrl}
C {lab_pin.sym} 2880 -600 0 0 {name=l138 lab=bb3}
C {lab_pin.sym} 2920 -570 0 0 {name=l139 lab=p3}
C {lab_pin.sym} 2920 -600 0 0 {name=l140 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 -500 0 0 {name=M36 l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2920 -530 0 0 {name=l141 lab=vrl}
C {lab_pin.sym} 2880 -500 0 0 {name=l142 lab=b3}
C {lab_pin.sym} 2920 -470 0 0 {name=l143 lab=p3}
C {lab_pin.sym} 2920 -500 0 0 {name=l144 lab=vdda}
T {bit 2} 3200 -1160 0 0 0.2 0.2 {}
T {4 Cu on l: scaled with its load} 3200 -1140 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 -1000 0 0 {name=M37 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 -1030 0 0 {name=l145 lab=vdda}
C {lab_pin.sym} 3180 -1000 0 0 {name=l146 lab=b2}
C {lab_pin.sym} 3220 -970 0 0 {name=l147 lab=bb2}
C {lab_pin.sym} 3220 -1000 0 0 {name=l148 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 -900 0 0 {name=M38 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 -930 0 0 {name=l149 lab=bb2}
C {lab_pin.sym} 3180 -900 0 0 {name=l150 lab=b2}
C {lab_pin.sym} 3220 -870 0 0 {name=l151 lab=vss}
C {lab_pin.sym} 3220 -900 0 0 {name=l152 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 -800 0 0 {name=M39 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3420 -830 0 0 {name=l153 lab=vrh}
C {lab_pin.sym} 3380 -800 0 0 {name=l154 lab=b2}
C {lab_pin.sym} 3420 -770 0 0 {name=l155 lab=p2}
C {lab_pin.sym} 3420 -800 0 0 {name=l156 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 -700 0 0 {name=M40 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3420 -730 0 0 {name=l157 lab=vrh}
C {lab_pin.sym} 3380 -700 0 0 {name=l158 lab=bb2}
C {lab_pin.sym} 3420 -670 0 0 {name=l159 lab=p2}
C {lab_pin.sym} 3420 -700 0 0 {name=l160 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 -600 0 0 {name=M41 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3420 -630 0 0 {name=l161 lab=vrl}
C {lab_pin.sym} 3380 -600 0 0 {name=l162 lab=bb2}
C {lab_pin.sym} 3420 -570 0 0 {name=l163 lab=p2}
C {lab_pin.sym} 3420 -600 0 0 {name=l164 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 -500 0 0 {name=M42 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3420 -530 0 0 {name=l165 lab=vrl}
C {lab_pin.sym} 3380 -500 0 0 {name=l166 lab=b2}
C {lab_pin.sym} 3420 -470 0 0 {name=l167 lab=p2}
C {lab_pin.sym} 3420 -500 0 0 {name=l168 lab=vdda}
T {bit 1} 3700 -1160 0 0 0.2 0.2 {}
T {2 Cu on l: scaled with its load} 3700 -1140 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3700 -1000 0 0 {name=M43 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3720 -1030 0 0 {name=l169 lab=vdda}
C {lab_pin.sym} 3680 -1000 0 0 {name=l170 lab=b1}
C {lab_pin.sym} 3720 -970 0 0 {name=l171 lab=bb1}
C {lab_pin.sym} 3720 -1000 0 0 {name=l172 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 3700 -900 0 0 {name=M44 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3720 -930 0 0 {name=l173 lab=bb1}
C {lab_pin.sym} 3680 -900 0 0 {name=l174 lab=b1}
C {lab_pin.sym} 3720 -870 0 0 {name=l175 lab=vss}
C {lab_pin.sym} 3720 -900 0 0 {name=l176 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3900 -800 0 0 {name=M45 l=0.13u w=1.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3920 -830 0 0 {name=l177 lab=vrh}
C {lab_pin.sym} 3880 -800 0 0 {name=l178 lab=b1}
C {lab_pin.sym} 3920 -770 0 0 {name=l179 lab=p1}
C {lab_pin.sym} 3920 -800 0 0 {name=l180 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3900 -700 0 0 {name=M46 l=0.13u w=1.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3920 -730 0 0 {name=l181 lab=vrh}
C {lab_pin.sym} 3880 -700 0 0 {name=l182 lab=bb1}
C {lab_pin.sym} 3920 -670 0 0 {name=l183 lab=p1}
C {lab_pin.sym} 3920 -700 0 0 {name=l184 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 3900 -600 0 0 {name=M47 l=0.13u w=1.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3920 -630 0 0 {name=l185 lab=vrl}
C {lab_pin.sym} 3880 -600 0 0 {name=l186 lab=bb1}
C {lab_pin.sym} 3920 -570 0 0 {name=l187 lab=p1}
C {lab_pin.sym} 3920 -600 0 0 {name=l188 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3900 -500 0 0 {name=M48 l=0.13u w=1.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3920 -530 0 0 {name=l189 lab=vrl}
C {lab_pin.sym} 3880 -500 0 0 {name=l190 lab=b1}
C {lab_pin.sym} 3920 -470 0 0 {name=l191 lab=p1}
C {lab_pin.sym} 3920 -500 0 0 {name=l192 lab=vdda}
T {bit 0} 4200 -1160 0 0 0.2 0.2 {}
T {1 Cu on l: minimum useful TG} 4200 -1140 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 -1000 0 0 {name=M49 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 -1030 0 0 {name=l193 lab=vdda}
C {lab_pin.sym} 4180 -1000 0 0 {name=l194 lab=b0}
C {lab_pin.sym} 4220 -970 0 0 {name=l195 lab=bb0}
C {lab_pin.sym} 4220 -1000 0 0 {name=l196 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 -900 0 0 {name=M50 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 -930 0 0 {name=l197 lab=bb0}
C {lab_pin.sym} 4180 -900 0 0 {name=l198 lab=b0}
C {lab_pin.sym} 4220 -870 0 0 {name=l199 lab=vss}
C {lab_pin.sym} 4220 -900 0 0 {name=l200 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4400 -800 0 0 {name=M51 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4420 -830 0 0 {name=l201 lab=vrh}
C {lab_pin.sym} 4380 -800 0 0 {name=l202 lab=b0}
C {lab_pin.sym} 4420 -770 0 0 {name=l203 lab=p0}
C {lab_pin.sym} 4420 -800 0 0 {name=l204 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4400 -700 0 0 {name=M52 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4420 -730 0 0 {name=l205 lab=vrh}
C {lab_pin.sym} 4380 -700 0 0 {name=l206 lab=bb0}
C {lab_pin.sym} 4420 -670 0 0 {name=l207 lab=p0}
C {lab_pin.sym} 4420 -700 0 0 {name=l208 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 4400 -600 0 0 {name=M53 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4420 -630 0 0 {name=l209 lab=vrl}
C {lab_pin.sym} 4380 -600 0 0 {name=l210 lab=bb0}
C {lab_pin.sym} 4420 -570 0 0 {name=l211 lab=p0}
C {lab_pin.sym} 4420 -600 0 0 {name=l212 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4400 -500 0 0 {name=M54 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4420 -530 0 0 {name=l213 lab=vrl}
C {lab_pin.sym} 4380 -500 0 0 {name=l214 lab=b0}
C {lab_pin.sym} 4420 -470 0 0 {name=l215 lab=p0}
C {lab_pin.sym} 4420 -500 0 0 {name=l216 lab=vdda}
T {trim switches on the x side, where the level stays near vcm; minimum size, because an on switch tunnels gate current into x} 1600 -180 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -100 0 0 {name=M55 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -130 0 0 {name=l245 lab=x}
C {lab_pin.sym} 1580 -100 0 0 {name=l246 lab=trim0}
C {lab_pin.sym} 1620 -70 0 0 {name=l247 lab=t0}
C {lab_pin.sym} 1620 -100 0 0 {name=l248 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -100 0 0 {name=M56 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -130 0 0 {name=l249 lab=x}
C {lab_pin.sym} 1780 -100 0 0 {name=l250 lab=trim1}
C {lab_pin.sym} 1820 -70 0 0 {name=l251 lab=t1}
C {lab_pin.sym} 1820 -100 0 0 {name=l252 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -100 0 0 {name=M57 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -130 0 0 {name=l253 lab=x}
C {lab_pin.sym} 1980 -100 0 0 {name=l254 lab=trim2}
C {lab_pin.sym} 2020 -70 0 0 {name=l255 lab=t2}
C {lab_pin.sym} 2020 -100 0 0 {name=l256 lab=vss}
T {l reset, released with x. Four minimum devices in series: a longer channel leaks more here (halo implant), and the stack keeps the leak from l under 10 pA in window 0 at fast_hot} 2200 -180 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 -100 0 0 {name=M58 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 -130 0 0 {name=l257 lab=l}
C {lab_pin.sym} 2180 -100 0 0 {name=l258 lab=s_xrst}
C {lab_pin.sym} 2220 -70 0 0 {name=l259 lab=lrst1}
C {lab_pin.sym} 2220 -100 0 0 {name=l260 lab=vss}
T {an off trim unit is tied to vcm, so its switch sees no drain-source voltage and x does not leak into the floating plate} 1600 60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 150 0 0 {name=M59 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 120 0 0 {name=l265 lab=vdda}
C {lab_pin.sym} 1580 150 0 0 {name=l266 lab=trim0}
C {lab_pin.sym} 1620 180 0 0 {name=l267 lab=trimb0}
C {lab_pin.sym} 1620 150 0 0 {name=l268 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 250 0 0 {name=M60 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 220 0 0 {name=l269 lab=trimb0}
C {lab_pin.sym} 1580 250 0 0 {name=l270 lab=trim0}
C {lab_pin.sym} 1620 280 0 0 {name=l271 lab=vss}
C {lab_pin.sym} 1620 250 0 0 {name=l272 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 400 0 0 {name=M61 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 370 0 0 {name=l273 lab=t0}
C {lab_pin.sym} 1580 400 0 0 {name=l274 lab=trimb0}
C {lab_pin.sym} 1620 430 0 0 {name=l275 lab=vcm}
C {lab_pin.sym} 1620 400 0 0 {name=l276 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 150 0 0 {name=M62 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 120 0 0 {name=l277 lab=vdda}
C {lab_pin.sym} 1780 150 0 0 {name=l278 lab=trim1}
C {lab_pin.sym} 1820 180 0 0 {name=l279 lab=trimb1}
C {lab_pin.sym} 1820 150 0 0 {name=l280 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 250 0 0 {name=M63 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 220 0 0 {name=l281 lab=trimb1}
C {lab_pin.sym} 1780 250 0 0 {name=l282 lab=trim1}
C {lab_pin.sym} 1820 280 0 0 {name=l283 lab=vss}
C {lab_pin.sym} 1820 250 0 0 {name=l284 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 400 0 0 {name=M64 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 370 0 0 {name=l285 lab=t1}
C {lab_pin.sym} 1780 400 0 0 {name=l286 lab=trimb1}
C {lab_pin.sym} 1820 430 0 0 {name=l287 lab=vcm}
C {lab_pin.sym} 1820 400 0 0 {name=l288 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 150 0 0 {name=M65 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 120 0 0 {name=l289 lab=vdda}
C {lab_pin.sym} 1980 150 0 0 {name=l290 lab=trim2}
C {lab_pin.sym} 2020 180 0 0 {name=l291 lab=trimb2}
C {lab_pin.sym} 2020 150 0 0 {name=l292 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 250 0 0 {name=M66 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 220 0 0 {name=l293 lab=trimb2}
C {lab_pin.sym} 1980 250 0 0 {name=l294 lab=trim2}
C {lab_pin.sym} 2020 280 0 0 {name=l295 lab=vss}
C {lab_pin.sym} 2020 250 0 0 {name=l296 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 400 0 0 {name=M67 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 370 0 0 {name=l297 lab=t2}
C {lab_pin.sym} 1980 400 0 0 {name=l298 lab=trimb2}
C {lab_pin.sym} 2020 430 0 0 {name=l299 lab=vcm}
C {lab_pin.sym} 2020 400 0 0 {name=l300 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -100 0 0 {name=M68 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -130 0 0 {name=l301 lab=lrst1}
C {lab_pin.sym} 2380 -100 0 0 {name=l302 lab=s_xrst}
C {lab_pin.sym} 2420 -70 0 0 {name=l303 lab=lrst2}
C {lab_pin.sym} 2420 -100 0 0 {name=l304 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 -100 0 0 {name=M69 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 -130 0 0 {name=l305 lab=lrst2}
C {lab_pin.sym} 2580 -100 0 0 {name=l306 lab=s_xrst}
C {lab_pin.sym} 2620 -70 0 0 {name=l307 lab=lrst3}
C {lab_pin.sym} 2620 -100 0 0 {name=l308 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 -100 0 0 {name=M70 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 -130 0 0 {name=l309 lab=lrst3}
C {lab_pin.sym} 2780 -100 0 0 {name=l310 lab=s_xrst}
C {lab_pin.sym} 2820 -70 0 0 {name=l311 lab=vcm}
C {lab_pin.sym} 2820 -100 0 0 {name=l312 lab=vss}
