v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {elvs_core.sch   the six leaf cells of one column} 0 -1400 0 0 0.4 0.4 {}
C {ipin.sym} 0 -1300 0 0 {name=p1 lab=vin}
C {ipin.sym} 0 -1280 0 0 {name=p2 lab=ramp}
C {ipin.sym} 0 -1260 0 0 {name=p3 lab=tap0}
C {ipin.sym} 0 -1240 0 0 {name=p4 lab=tap1}
C {ipin.sym} 0 -1220 0 0 {name=p5 lab=tap2}
C {ipin.sym} 0 -1200 0 0 {name=p6 lab=tap3}
C {ipin.sym} 0 -1180 0 0 {name=p7 lab=tap4}
C {ipin.sym} 0 -1160 0 0 {name=p8 lab=tap5}
C {ipin.sym} 0 -1140 0 0 {name=p9 lab=tap6}
C {ipin.sym} 0 -1120 0 0 {name=p10 lab=tap7}
C {ipin.sym} 0 -1100 0 0 {name=p11 lab=tap8}
C {ipin.sym} 0 -1080 0 0 {name=p12 lab=tap9}
C {ipin.sym} 0 -1060 0 0 {name=p13 lab=tap10}
C {ipin.sym} 0 -1040 0 0 {name=p14 lab=tap11}
C {ipin.sym} 0 -1020 0 0 {name=p15 lab=tap12}
C {ipin.sym} 0 -1000 0 0 {name=p16 lab=tap13}
C {ipin.sym} 0 -980 0 0 {name=p17 lab=tap14}
C {ipin.sym} 0 -960 0 0 {name=p18 lab=tap15}
C {ipin.sym} 0 -940 0 0 {name=p19 lab=tap16}
C {ipin.sym} 0 -920 0 0 {name=p20 lab=tap17}
C {ipin.sym} 0 -900 0 0 {name=p21 lab=tap18}
C {ipin.sym} 0 -880 0 0 {name=p22 lab=tap19}
C {ipin.sym} 0 -860 0 0 {name=p23 lab=sel0}
C {ipin.sym} 0 -840 0 0 {name=p24 lab=sel1}
C {ipin.sym} 0 -820 0 0 {name=p25 lab=sel2}
C {ipin.sym} 0 -800 0 0 {name=p26 lab=sel3}
C {ipin.sym} 0 -780 0 0 {name=p27 lab=sel4}
C {ipin.sym} 0 -760 0 0 {name=p28 lab=sel5}
C {ipin.sym} 0 -740 0 0 {name=p29 lab=sel6}
C {ipin.sym} 0 -720 0 0 {name=p30 lab=sel7}
C {ipin.sym} 0 -700 0 0 {name=p31 lab=sel8}
C {ipin.sym} 0 -680 0 0 {name=p32 lab=sel9}
C {ipin.sym} 0 -660 0 0 {name=p33 lab=sel10}
C {ipin.sym} 0 -640 0 0 {name=p34 lab=sel11}
C {ipin.sym} 0 -620 0 0 {name=p35 lab=sel12}
C {ipin.sym} 0 -600 0 0 {name=p36 lab=sel13}
C {ipin.sym} 0 -580 0 0 {name=p37 lab=sel14}
C {ipin.sym} 0 -560 0 0 {name=p38 lab=sel15}
C {ipin.sym} 0 -540 0 0 {name=p39 lab=b0}
C {ipin.sym} 0 -520 0 0 {name=p40 lab=b1}
C {ipin.sym} 0 -500 0 0 {name=p41 lab=b2}
C {ipin.sym} 0 -480 0 0 {name=p42 lab=b3}
C {ipin.sym} 0 -460 0 0 {name=p43 lab=b4}
C {ipin.sym} 0 -440 0 0 {name=p44 lab=b5}
C {ipin.sym} 0 -420 0 0 {name=p45 lab=b6}
C {ipin.sym} 0 -400 0 0 {name=p46 lab=b7}
C {ipin.sym} 0 -380 0 0 {name=p47 lab=b8}
C {ipin.sym} 0 -360 0 0 {name=p48 lab=trim0}
C {ipin.sym} 0 -340 0 0 {name=p49 lab=trim1}
C {ipin.sym} 0 -320 0 0 {name=p50 lab=trim2}
C {ipin.sym} 0 -300 0 0 {name=p51 lab=xrst}
C {ipin.sym} 0 -280 0 0 {name=p52 lab=trk}
C {ipin.sym} 0 -260 0 0 {name=p53 lab=hold}
C {ipin.sym} 0 -240 0 0 {name=p54 lab=saclk}
C {ipin.sym} 0 -220 0 0 {name=p55 lab=az}
C {ipin.sym} 0 -200 0 0 {name=p56 lab=selramp}
C {ipin.sym} 0 -180 0 0 {name=p57 lab=ssen}
C {opin.sym} 0 -160 0 0 {name=p58 lab=outp}
C {opin.sym} 0 -140 0 0 {name=p59 lab=outn}
C {opin.sym} 0 -120 0 0 {name=p60 lab=ss_out}
C {iopin.sym} 0 -100 0 0 {name=p61 lab=vdda}
C {iopin.sym} 0 -80 0 0 {name=p62 lab=vss}
C {elvs_sscmp.sym} 600 -1300 0 0 {name=xsscmp}
C {lab_pin.sym} 500 -1300 0 0 {name=l1 lab=ramp}
C {lab_pin.sym} 500 -1280 0 0 {name=l2 lab=vin}
C {lab_pin.sym} 500 -1260 0 0 {name=l3 lab=az}
C {lab_pin.sym} 500 -1240 0 0 {name=l4 lab=selramp}
C {lab_pin.sym} 500 -1220 0 0 {name=l5 lab=ssen}
C {lab_pin.sym} 500 -1200 0 0 {name=l6 lab=ss_out}
C {lab_pin.sym} 500 -1180 0 0 {name=l7 lab=vdda}
C {lab_pin.sym} 500 -1160 0 0 {name=l8 lab=vss}
C {elvs_sacmp.sym} 1100 -1300 0 0 {name=xsacmp}
C {lab_pin.sym} 1000 -1300 0 0 {name=l9 lab=x}
C {lab_pin.sym} 1000 -1280 0 0 {name=l10 lab=xr}
C {lab_pin.sym} 1000 -1260 0 0 {name=l11 lab=saclk}
C {lab_pin.sym} 1000 -1240 0 0 {name=l12 lab=outp}
C {lab_pin.sym} 1000 -1220 0 0 {name=l13 lab=outn}
C {lab_pin.sym} 1000 -1200 0 0 {name=l14 lab=vdda}
C {lab_pin.sym} 1000 -1180 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 1000 -1160 0 0 {name=l16 lab=vin}
C {lab_pin.sym} 1000 -1140 0 0 {name=l17 lab=az}
C {lab_pin.sym} 1000 -1120 0 0 {name=l18 lab=selramp}
C {lab_pin.sym} 1000 -1100 0 0 {name=l19 lab=ssen}
C {lab_pin.sym} 1000 -1080 0 0 {name=l20 lab=ss_out}
C {elvs_sample.sym} 1600 -1300 0 0 {name=xsample}
C {lab_pin.sym} 1500 -1300 0 0 {name=l21 lab=vin}
C {lab_pin.sym} 1500 -1280 0 0 {name=l22 lab=x}
C {lab_pin.sym} 1500 -1260 0 0 {name=l23 lab=xr}
C {lab_pin.sym} 1500 -1240 0 0 {name=l24 lab=tap5}
C {lab_pin.sym} 1500 -1220 0 0 {name=l25 lab=trk}
C {lab_pin.sym} 1500 -1200 0 0 {name=l26 lab=xrst}
C {lab_pin.sym} 1500 -1180 0 0 {name=l27 lab=hold}
C {lab_pin.sym} 1500 -1160 0 0 {name=l28 lab=tap5}
C {lab_pin.sym} 1500 -1140 0 0 {name=l29 lab=vdda}
C {lab_pin.sym} 1500 -1120 0 0 {name=l30 lab=vss}
C {lab_pin.sym} 1500 -1100 0 0 {name=l31 lab=saclk}
C {lab_pin.sym} 1500 -1080 0 0 {name=l32 lab=outp}
C {lab_pin.sym} 1500 -1060 0 0 {name=l33 lab=outn}
C {lab_pin.sym} 1500 -1040 0 0 {name=l34 lab=az}
C {lab_pin.sym} 1500 -1020 0 0 {name=l35 lab=selramp}
C {lab_pin.sym} 1500 -1000 0 0 {name=l36 lab=ssen}
C {lab_pin.sym} 1500 -980 0 0 {name=l37 lab=ss_out}
C {elvs_dac_array.sym} 2100 -1300 0 0 {name=xdacar}
C {lab_pin.sym} 2000 -1300 0 0 {name=l38 lab=x}
C {lab_pin.sym} 2000 -1280 0 0 {name=l39 lab=l}
C {lab_pin.sym} 2000 -1260 0 0 {name=l40 lab=p0}
C {lab_pin.sym} 2000 -1240 0 0 {name=l41 lab=p1}
C {lab_pin.sym} 2000 -1220 0 0 {name=l42 lab=p2}
C {lab_pin.sym} 2000 -1200 0 0 {name=l43 lab=p3}
C {lab_pin.sym} 2000 -1180 0 0 {name=l44 lab=p4}
C {lab_pin.sym} 2000 -1160 0 0 {name=l45 lab=p5}
C {lab_pin.sym} 2000 -1140 0 0 {name=l46 lab=p6}
C {lab_pin.sym} 2000 -1120 0 0 {name=l47 lab=p7}
C {lab_pin.sym} 2000 -1100 0 0 {name=l48 lab=p8}
C {lab_pin.sym} 2000 -1080 0 0 {name=l49 lab=vrl}
C {lab_pin.sym} 2000 -1060 0 0 {name=l50 lab=t0}
C {lab_pin.sym} 2000 -1040 0 0 {name=l51 lab=t1}
C {lab_pin.sym} 2000 -1020 0 0 {name=l52 lab=t2}
C {lab_pin.sym} 2000 -1000 0 0 {name=l53 lab=vss}
C {lab_pin.sym} 2000 -980 0 0 {name=l54 lab=tap5}
C {lab_pin.sym} 2000 -960 0 0 {name=l55 lab=tap5}
C {lab_pin.sym} 2000 -940 0 0 {name=l56 lab=trk}
C {lab_pin.sym} 2000 -920 0 0 {name=l57 lab=hold}
C {lab_pin.sym} 2000 -900 0 0 {name=l58 lab=xrst}
C {lab_pin.sym} 2000 -880 0 0 {name=l59 lab=saclk}
C {lab_pin.sym} 2000 -860 0 0 {name=l60 lab=outp}
C {lab_pin.sym} 2000 -840 0 0 {name=l61 lab=outn}
C {lab_pin.sym} 2000 -820 0 0 {name=l62 lab=az}
C {lab_pin.sym} 2000 -800 0 0 {name=l63 lab=selramp}
C {lab_pin.sym} 2000 -780 0 0 {name=l64 lab=ssen}
C {lab_pin.sym} 2000 -760 0 0 {name=l65 lab=ss_out}
C {lab_pin.sym} 2000 -740 0 0 {name=l66 lab=vdda}
C {elvs_dac_switch.sym} 2600 -1300 0 0 {name=xdacsw}
C {lab_pin.sym} 2500 -1300 0 0 {name=l67 lab=x}
C {lab_pin.sym} 2500 -1280 0 0 {name=l68 lab=l}
C {lab_pin.sym} 2500 -1260 0 0 {name=l69 lab=vrl}
C {lab_pin.sym} 2500 -1240 0 0 {name=l70 lab=vrh}
C {lab_pin.sym} 2500 -1220 0 0 {name=l71 lab=b0}
C {lab_pin.sym} 2500 -1200 0 0 {name=l72 lab=b1}
C {lab_pin.sym} 2500 -1180 0 0 {name=l73 lab=b2}
C {lab_pin.sym} 2500 -1160 0 0 {name=l74 lab=b3}
C {lab_pin.sym} 2500 -1140 0 0 {name=l75 lab=b4}
C {lab_pin.sym} 2500 -1120 0 0 {name=l76 lab=b5}
C {lab_pin.sym} 2500 -1100 0 0 {name=l77 lab=b6}
C {lab_pin.sym} 2500 -1080 0 0 {name=l78 lab=b7}
C {lab_pin.sym} 2500 -1060 0 0 {name=l79 lab=b8}
C {lab_pin.sym} 2500 -1040 0 0 {name=l80 lab=trim0}
C {lab_pin.sym} 2500 -1020 0 0 {name=l81 lab=trim1}
C {lab_pin.sym} 2500 -1000 0 0 {name=l82 lab=trim2}
C {lab_pin.sym} 2500 -980 0 0 {name=l83 lab=xrst}
C {lab_pin.sym} 2500 -960 0 0 {name=l84 lab=tap5}
C {lab_pin.sym} 2500 -940 0 0 {name=l85 lab=p0}
C {lab_pin.sym} 2500 -920 0 0 {name=l86 lab=p1}
C {lab_pin.sym} 2500 -900 0 0 {name=l87 lab=p2}
C {lab_pin.sym} 2500 -880 0 0 {name=l88 lab=p3}
C {lab_pin.sym} 2500 -860 0 0 {name=l89 lab=p4}
C {lab_pin.sym} 2500 -840 0 0 {name=l90 lab=p5}
C {lab_pin.sym} 2500 -820 0 0 {name=l91 lab=p6}
C {lab_pin.sym} 2500 -800 0 0 {name=l92 lab=p7}
C {lab_pin.sym} 2500 -780 0 0 {name=l93 lab=p8}
C {lab_pin.sym} 2500 -760 0 0 {name=l94 lab=t0}
C {lab_pin.sym} 2500 -740 0 0 {name=l95 lab=t1}
C {lab_pin.sym} 2500 -720 0 0 {name=l96 lab=t2}
C {lab_pin.sym} 2500 -700 0 0 {name=l97 lab=vdda}
C {lab_pin.sym} 2500 -680 0 0 {name=l98 lab=vss}
C {lab_pin.sym} 2500 -660 0 0 {name=l99 lab=tap5}
C {lab_pin.sym} 2500 -640 0 0 {name=l100 lab=trk}
C {lab_pin.sym} 2500 -620 0 0 {name=l101 lab=hold}
C {lab_pin.sym} 2500 -600 0 0 {name=l102 lab=saclk}
C {lab_pin.sym} 2500 -580 0 0 {name=l103 lab=outp}
C {lab_pin.sym} 2500 -560 0 0 {name=l104 lab=outn}
C {lab_pin.sym} 2500 -540 0 0 {name=l105 lab=az}
C {lab_pin.sym} 2500 -520 0 0 {name=l106 lab=selramp}
C {lab_pin.sym} 2500 -500 0 0 {name=l107 lab=ssen}
C {lab_pin.sym} 2500 -480 0 0 {name=l108 lab=ss_out}
C {elvs_mux.sym} 3100 -1300 0 0 {name=xmux}
C {lab_pin.sym} 3000 -1300 0 0 {name=l109 lab=tap0}
C {lab_pin.sym} 3000 -1280 0 0 {name=l110 lab=tap1}
C {lab_pin.sym} 3000 -1260 0 0 {name=l111 lab=tap2}
C {lab_pin.sym} 3000 -1240 0 0 {name=l112 lab=tap3}
C {lab_pin.sym} 3000 -1220 0 0 {name=l113 lab=tap4}
C {lab_pin.sym} 3000 -1200 0 0 {name=l114 lab=tap5}
C {lab_pin.sym} 3000 -1180 0 0 {name=l115 lab=tap6}
C {lab_pin.sym} 3000 -1160 0 0 {name=l116 lab=tap7}
C {lab_pin.sym} 3000 -1140 0 0 {name=l117 lab=tap8}
C {lab_pin.sym} 3000 -1120 0 0 {name=l118 lab=tap9}
C {lab_pin.sym} 3000 -1100 0 0 {name=l119 lab=tap10}
C {lab_pin.sym} 3000 -1080 0 0 {name=l120 lab=tap11}
C {lab_pin.sym} 3000 -1060 0 0 {name=l121 lab=tap12}
C {lab_pin.sym} 3000 -1040 0 0 {name=l122 lab=tap13}
C {lab_pin.sym} 3000 -1020 0 0 {name=l123 lab=tap14}
C {lab_pin.sym} 3000 -1000 0 0 {name=l124 lab=tap15}
C {lab_pin.sym} 3000 -980 0 0 {name=l125 lab=tap16}
C {lab_pin.sym} 3000 -960 0 0 {name=l126 lab=tap17}
C {lab_pin.sym} 3000 -940 0 0 {name=l127 lab=tap18}
C {lab_pin.sym} 3000 -920 0 0 {name=l128 lab=tap19}
C {lab_pin.sym} 3000 -900 0 0 {name=l129 lab=sel0}
C {lab_pin.sym} 3000 -880 0 0 {name=l130 lab=sel1}
C {lab_pin.sym} 3000 -860 0 0 {name=l131 lab=sel2}
C {lab_pin.sym} 3000 -840 0 0 {name=l132 lab=sel3}
C {lab_pin.sym} 3000 -820 0 0 {name=l133 lab=sel4}
C {lab_pin.sym} 3000 -800 0 0 {name=l134 lab=sel5}
C {lab_pin.sym} 3000 -780 0 0 {name=l135 lab=sel6}
C {lab_pin.sym} 3000 -760 0 0 {name=l136 lab=sel7}
C {lab_pin.sym} 3000 -740 0 0 {name=l137 lab=sel8}
C {lab_pin.sym} 3000 -720 0 0 {name=l138 lab=sel9}
C {lab_pin.sym} 3000 -700 0 0 {name=l139 lab=sel10}
C {lab_pin.sym} 3000 -680 0 0 {name=l140 lab=sel11}
C {lab_pin.sym} 3000 -660 0 0 {name=l141 lab=sel12}
C {lab_pin.sym} 3000 -640 0 0 {name=l142 lab=sel13}
C {lab_pin.sym} 3000 -620 0 0 {name=l143 lab=sel14}
C {lab_pin.sym} 3000 -600 0 0 {name=l144 lab=sel15}
C {lab_pin.sym} 3000 -580 0 0 {name=l145 lab=vrl}
C {lab_pin.sym} 3000 -560 0 0 {name=l146 lab=vrh}
C {lab_pin.sym} 3000 -540 0 0 {name=l147 lab=vdda}
C {lab_pin.sym} 3000 -520 0 0 {name=l148 lab=vss}
C {lab_pin.sym} 3000 -500 0 0 {name=l149 lab=b0}
C {lab_pin.sym} 3000 -480 0 0 {name=l150 lab=b1}
C {lab_pin.sym} 3000 -460 0 0 {name=l151 lab=b2}
C {lab_pin.sym} 3000 -440 0 0 {name=l152 lab=b3}
C {lab_pin.sym} 3000 -420 0 0 {name=l153 lab=b4}
C {lab_pin.sym} 3000 -400 0 0 {name=l154 lab=b5}
C {lab_pin.sym} 3000 -380 0 0 {name=l155 lab=b6}
C {lab_pin.sym} 3000 -360 0 0 {name=l156 lab=b7}
C {lab_pin.sym} 3000 -340 0 0 {name=l157 lab=b8}
C {lab_pin.sym} 3000 -320 0 0 {name=l158 lab=trim0}
C {lab_pin.sym} 3000 -300 0 0 {name=l159 lab=trim1}
C {lab_pin.sym} 3000 -280 0 0 {name=l160 lab=trim2}
C {lab_pin.sym} 3000 -260 0 0 {name=l161 lab=trk}
C {lab_pin.sym} 3000 -240 0 0 {name=l162 lab=hold}
C {lab_pin.sym} 3000 -220 0 0 {name=l163 lab=xrst}
C {lab_pin.sym} 3000 -200 0 0 {name=l164 lab=saclk}
C {lab_pin.sym} 3000 -180 0 0 {name=l165 lab=outp}
C {lab_pin.sym} 3000 -160 0 0 {name=l166 lab=outn}
C {lab_pin.sym} 3000 -140 0 0 {name=l167 lab=az}
C {lab_pin.sym} 3000 -120 0 0 {name=l168 lab=selramp}
C {lab_pin.sym} 3000 -100 0 0 {name=l169 lab=ssen}
C {lab_pin.sym} 3000 -80 0 0 {name=l170 lab=ss_out}
