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
C {iopin.sym} 0 -100 0 0 {name=p41 lab=b0}
C {iopin.sym} 0 -80 0 0 {name=p42 lab=b1}
C {iopin.sym} 0 -60 0 0 {name=p43 lab=b2}
C {iopin.sym} 0 -40 0 0 {name=p44 lab=b3}
C {iopin.sym} 0 -20 0 0 {name=p45 lab=b4}
C {iopin.sym} 0 0 0 0 {name=p46 lab=b5}
C {iopin.sym} 0 20 0 0 {name=p47 lab=b6}
C {iopin.sym} 0 40 0 0 {name=p48 lab=b7}
C {iopin.sym} 0 60 0 0 {name=p49 lab=b8}
C {iopin.sym} 0 80 0 0 {name=p50 lab=trim0}
C {iopin.sym} 0 100 0 0 {name=p51 lab=trim1}
C {iopin.sym} 0 120 0 0 {name=p52 lab=trim2}
C {iopin.sym} 0 140 0 0 {name=p53 lab=trk}
C {iopin.sym} 0 160 0 0 {name=p54 lab=hold}
C {iopin.sym} 0 180 0 0 {name=p55 lab=xrst}
C {iopin.sym} 0 200 0 0 {name=p56 lab=saclk}
C {iopin.sym} 0 220 0 0 {name=p57 lab=outp}
C {iopin.sym} 0 240 0 0 {name=p58 lab=outn}
C {iopin.sym} 0 260 0 0 {name=p59 lab=az}
C {iopin.sym} 0 280 0 0 {name=p60 lab=selramp}
C {iopin.sym} 0 300 0 0 {name=p61 lab=ssen}
C {iopin.sym} 0 320 0 0 {name=p62 lab=ss_out}
T {select complements} 200 -580 0 0 0.2 0.2 {}
T {minimum inverters, only for the selects that drive a PMOS} 200 -560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -500 0 0 {name=M1[11:0] l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -530 0 0 {name=l1 lab=vdda}
C {lab_pin.sym} 180 -500 0 0 {name=l2 lab=sel15,sel14,sel13,sel12,sel11,sel10,sel9,sel8,sel7,sel6,sel5,sel4}
C {lab_pin.sym} 220 -470 0 0 {name=l3 lab=selb15,selb14,selb13,selb12,selb11,selb10,selb9,selb8,selb7,selb6,selb5,selb4}
C {lab_pin.sym} 220 -500 0 0 {name=l4 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -400 0 0 {name=M2[11:0] l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -430 0 0 {name=l5 lab=selb15,selb14,selb13,selb12,selb11,selb10,selb9,selb8,selb7,selb6,selb5,selb4}
C {lab_pin.sym} 180 -400 0 0 {name=l6 lab=sel15,sel14,sel13,sel12,sel11,sel10,sel9,sel8,sel7,sel6,sel5,sel4}
C {lab_pin.sym} 220 -370 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 220 -400 0 0 {name=l8 lab=vss}
T {vrl tree, tap0 .. tap15, and vrh tree, tap4 .. tap19} 400 -640 0 0 0.2 0.2 {}
T {Each side of a TG is sized for its own tap: under 2.5 kOhm at slow_cold 1.08 V, and no device where it cannot conduct (NMOS above 0.6 V, PMOS below 0.5 V).} 400 -620 0 0 0.15 0.15 {}
T {The off devices leak into vrl and vrh at fast_hot (PMOS junctions to the well, NMOS with a low terminal), and that current shifts the selected taps through the tap bus, so every um left out counts.} 400 -600 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -500 0 0 {name=M11 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -530 0 0 {name=l101 lab=tap0}
C {lab_pin.sym} 380 -500 0 0 {name=l102 lab=sel0}
C {lab_pin.sym} 420 -470 0 0 {name=l103 lab=vrl}
C {lab_pin.sym} 420 -500 0 0 {name=l104 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 -500 0 0 {name=M12 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -530 0 0 {name=l105 lab=tap1}
C {lab_pin.sym} 500 -500 0 0 {name=l106 lab=sel1}
C {lab_pin.sym} 540 -470 0 0 {name=l107 lab=vrl}
C {lab_pin.sym} 540 -500 0 0 {name=l108 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 -500 0 0 {name=M13 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 -530 0 0 {name=l109 lab=tap2}
C {lab_pin.sym} 620 -500 0 0 {name=l110 lab=sel2}
C {lab_pin.sym} 660 -470 0 0 {name=l111 lab=vrl}
C {lab_pin.sym} 660 -500 0 0 {name=l112 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 -500 0 0 {name=M14 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 -530 0 0 {name=l113 lab=tap3}
C {lab_pin.sym} 740 -500 0 0 {name=l114 lab=sel3}
C {lab_pin.sym} 780 -470 0 0 {name=l115 lab=vrl}
C {lab_pin.sym} 780 -500 0 0 {name=l116 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 -500 0 0 {name=M15 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 -530 0 0 {name=l117 lab=tap4}
C {lab_pin.sym} 860 -500 0 0 {name=l118 lab=sel4}
C {lab_pin.sym} 900 -470 0 0 {name=l119 lab=vrl}
C {lab_pin.sym} 900 -500 0 0 {name=l120 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -500 0 0 {name=M16 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -530 0 0 {name=l121 lab=tap5}
C {lab_pin.sym} 980 -500 0 0 {name=l122 lab=sel5}
C {lab_pin.sym} 1020 -470 0 0 {name=l123 lab=vrl}
C {lab_pin.sym} 1020 -500 0 0 {name=l124 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 -500 0 0 {name=M17 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 -530 0 0 {name=l125 lab=tap6}
C {lab_pin.sym} 1100 -500 0 0 {name=l126 lab=sel6}
C {lab_pin.sym} 1140 -470 0 0 {name=l127 lab=vrl}
C {lab_pin.sym} 1140 -500 0 0 {name=l128 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 -500 0 0 {name=M18 l=0.13u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 -530 0 0 {name=l129 lab=tap7}
C {lab_pin.sym} 1220 -500 0 0 {name=l130 lab=sel7}
C {lab_pin.sym} 1260 -470 0 0 {name=l131 lab=vrl}
C {lab_pin.sym} 1260 -500 0 0 {name=l132 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 -500 0 0 {name=M19 l=0.13u w=30u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 -530 0 0 {name=l133 lab=tap8}
C {lab_pin.sym} 1340 -500 0 0 {name=l134 lab=sel8}
C {lab_pin.sym} 1380 -470 0 0 {name=l135 lab=vrl}
C {lab_pin.sym} 1380 -500 0 0 {name=l136 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 -380 0 0 {name=M20 l=0.13u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 -410 0 0 {name=l137 lab=tap8}
C {lab_pin.sym} 1340 -380 0 0 {name=l138 lab=selb8}
C {lab_pin.sym} 1380 -350 0 0 {name=l139 lab=vrl}
C {lab_pin.sym} 1380 -380 0 0 {name=l140 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 -500 0 0 {name=M21 l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1500 -530 0 0 {name=l141 lab=tap9}
C {lab_pin.sym} 1460 -500 0 0 {name=l142 lab=sel9}
C {lab_pin.sym} 1500 -470 0 0 {name=l143 lab=vrl}
C {lab_pin.sym} 1500 -500 0 0 {name=l144 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 -380 0 0 {name=M22 l=0.13u w=50u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1500 -410 0 0 {name=l145 lab=tap9}
C {lab_pin.sym} 1460 -380 0 0 {name=l146 lab=selb9}
C {lab_pin.sym} 1500 -350 0 0 {name=l147 lab=vrl}
C {lab_pin.sym} 1500 -380 0 0 {name=l148 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -380 0 0 {name=M23 l=0.13u w=30u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -410 0 0 {name=l149 lab=tap10}
C {lab_pin.sym} 1580 -380 0 0 {name=l150 lab=selb10}
C {lab_pin.sym} 1620 -350 0 0 {name=l151 lab=vrl}
C {lab_pin.sym} 1620 -380 0 0 {name=l152 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 1720 -380 0 0 {name=M24 l=0.13u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1740 -410 0 0 {name=l153 lab=tap11}
C {lab_pin.sym} 1700 -380 0 0 {name=l154 lab=selb11}
C {lab_pin.sym} 1740 -350 0 0 {name=l155 lab=vrl}
C {lab_pin.sym} 1740 -380 0 0 {name=l156 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 1840 -380 0 0 {name=M25 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1860 -410 0 0 {name=l157 lab=tap12}
C {lab_pin.sym} 1820 -380 0 0 {name=l158 lab=selb12}
C {lab_pin.sym} 1860 -350 0 0 {name=l159 lab=vrl}
C {lab_pin.sym} 1860 -380 0 0 {name=l160 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 1960 -380 0 0 {name=M26 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 -410 0 0 {name=l161 lab=tap13}
C {lab_pin.sym} 1940 -380 0 0 {name=l162 lab=selb13}
C {lab_pin.sym} 1980 -350 0 0 {name=l163 lab=vrl}
C {lab_pin.sym} 1980 -380 0 0 {name=l164 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 -380 0 0 {name=M27 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 -410 0 0 {name=l165 lab=tap14}
C {lab_pin.sym} 2060 -380 0 0 {name=l166 lab=selb14}
C {lab_pin.sym} 2100 -350 0 0 {name=l167 lab=vrl}
C {lab_pin.sym} 2100 -380 0 0 {name=l168 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -380 0 0 {name=M28 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 -410 0 0 {name=l169 lab=tap15}
C {lab_pin.sym} 2180 -380 0 0 {name=l170 lab=selb15}
C {lab_pin.sym} 2220 -350 0 0 {name=l171 lab=vrl}
C {lab_pin.sym} 2220 -380 0 0 {name=l172 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -200 0 0 {name=M29 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -230 0 0 {name=l173 lab=tap4}
C {lab_pin.sym} 380 -200 0 0 {name=l174 lab=sel0}
C {lab_pin.sym} 420 -170 0 0 {name=l175 lab=vrh}
C {lab_pin.sym} 420 -200 0 0 {name=l176 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 -200 0 0 {name=M30 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -230 0 0 {name=l177 lab=tap5}
C {lab_pin.sym} 500 -200 0 0 {name=l178 lab=sel1}
C {lab_pin.sym} 540 -170 0 0 {name=l179 lab=vrh}
C {lab_pin.sym} 540 -200 0 0 {name=l180 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 -200 0 0 {name=M31 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 -230 0 0 {name=l181 lab=tap6}
C {lab_pin.sym} 620 -200 0 0 {name=l182 lab=sel2}
C {lab_pin.sym} 660 -170 0 0 {name=l183 lab=vrh}
C {lab_pin.sym} 660 -200 0 0 {name=l184 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 -200 0 0 {name=M32 l=0.13u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 -230 0 0 {name=l185 lab=tap7}
C {lab_pin.sym} 740 -200 0 0 {name=l186 lab=sel3}
C {lab_pin.sym} 780 -170 0 0 {name=l187 lab=vrh}
C {lab_pin.sym} 780 -200 0 0 {name=l188 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 -200 0 0 {name=M33 l=0.13u w=30u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 -230 0 0 {name=l189 lab=tap8}
C {lab_pin.sym} 860 -200 0 0 {name=l190 lab=sel4}
C {lab_pin.sym} 900 -170 0 0 {name=l191 lab=vrh}
C {lab_pin.sym} 900 -200 0 0 {name=l192 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 -80 0 0 {name=M34 l=0.13u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 900 -110 0 0 {name=l193 lab=tap8}
C {lab_pin.sym} 860 -80 0 0 {name=l194 lab=selb4}
C {lab_pin.sym} 900 -50 0 0 {name=l195 lab=vrh}
C {lab_pin.sym} 900 -80 0 0 {name=l196 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -200 0 0 {name=M35 l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -230 0 0 {name=l197 lab=tap9}
C {lab_pin.sym} 980 -200 0 0 {name=l198 lab=sel5}
C {lab_pin.sym} 1020 -170 0 0 {name=l199 lab=vrh}
C {lab_pin.sym} 1020 -200 0 0 {name=l200 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -80 0 0 {name=M36 l=0.13u w=50u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -110 0 0 {name=l201 lab=tap9}
C {lab_pin.sym} 980 -80 0 0 {name=l202 lab=selb5}
C {lab_pin.sym} 1020 -50 0 0 {name=l203 lab=vrh}
C {lab_pin.sym} 1020 -80 0 0 {name=l204 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 -80 0 0 {name=M37 l=0.13u w=30u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 -110 0 0 {name=l205 lab=tap10}
C {lab_pin.sym} 1100 -80 0 0 {name=l206 lab=selb6}
C {lab_pin.sym} 1140 -50 0 0 {name=l207 lab=vrh}
C {lab_pin.sym} 1140 -80 0 0 {name=l208 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 -80 0 0 {name=M38 l=0.13u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 -110 0 0 {name=l209 lab=tap11}
C {lab_pin.sym} 1220 -80 0 0 {name=l210 lab=selb7}
C {lab_pin.sym} 1260 -50 0 0 {name=l211 lab=vrh}
C {lab_pin.sym} 1260 -80 0 0 {name=l212 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 -80 0 0 {name=M39 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 -110 0 0 {name=l213 lab=tap12}
C {lab_pin.sym} 1340 -80 0 0 {name=l214 lab=selb8}
C {lab_pin.sym} 1380 -50 0 0 {name=l215 lab=vrh}
C {lab_pin.sym} 1380 -80 0 0 {name=l216 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 -80 0 0 {name=M40 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1500 -110 0 0 {name=l217 lab=tap13}
C {lab_pin.sym} 1460 -80 0 0 {name=l218 lab=selb9}
C {lab_pin.sym} 1500 -50 0 0 {name=l219 lab=vrh}
C {lab_pin.sym} 1500 -80 0 0 {name=l220 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -80 0 0 {name=M41 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -110 0 0 {name=l221 lab=tap14}
C {lab_pin.sym} 1580 -80 0 0 {name=l222 lab=selb10}
C {lab_pin.sym} 1620 -50 0 0 {name=l223 lab=vrh}
C {lab_pin.sym} 1620 -80 0 0 {name=l224 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 1720 -80 0 0 {name=M42 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1740 -110 0 0 {name=l225 lab=tap15}
C {lab_pin.sym} 1700 -80 0 0 {name=l226 lab=selb11}
C {lab_pin.sym} 1740 -50 0 0 {name=l227 lab=vrh}
C {lab_pin.sym} 1740 -80 0 0 {name=l228 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 1840 -80 0 0 {name=M43 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1860 -110 0 0 {name=l229 lab=tap16}
C {lab_pin.sym} 1820 -80 0 0 {name=l230 lab=selb12}
C {lab_pin.sym} 1860 -50 0 0 {name=l231 lab=vrh}
C {lab_pin.sym} 1860 -80 0 0 {name=l232 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 1960 -80 0 0 {name=M44 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 -110 0 0 {name=l233 lab=tap17}
C {lab_pin.sym} 1940 -80 0 0 {name=l234 lab=selb13}
C {lab_pin.sym} 1980 -50 0 0 {name=l235 lab=vrh}
C {lab_pin.sym} 1980 -80 0 0 {name=l236 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 -80 0 0 {name=M45 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 -110 0 0 {name=l237 lab=tap18}
C {lab_pin.sym} 2060 -80 0 0 {name=l238 lab=selb14}
C {lab_pin.sym} 2100 -50 0 0 {name=l239 lab=vrh}
C {lab_pin.sym} 2100 -80 0 0 {name=l240 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -80 0 0 {name=M46 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 -110 0 0 {name=l241 lab=tap19}
C {lab_pin.sym} 2180 -80 0 0 {name=l242 lab=selb15}
C {lab_pin.sym} 2220 -50 0 0 {name=l243 lab=vrh}
C {lab_pin.sym} 2220 -80 0 0 {name=l244 lab=vdda}
