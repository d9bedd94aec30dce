v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {elvs_sacmp.sch   PMOS-input StrongARM with NOR latch} 0 -1160 0 0 0.4 0.4 {}
C {ipin.sym} 0 -1040 0 0 {name=p1 lab=inp}
C {ipin.sym} 0 -1020 0 0 {name=p2 lab=inn}
C {ipin.sym} 0 -1000 0 0 {name=p3 lab=clk}
C {opin.sym} 0 -980 0 0 {name=p4 lab=outp}
C {opin.sym} 0 -960 0 0 {name=p5 lab=outn}
C {iopin.sym} 0 -940 0 0 {name=p6 lab=vdda}
C {iopin.sym} 0 -920 0 0 {name=p7 lab=vss}
C {iopin.sym} 0 -900 0 0 {name=p8 lab=vin}
C {iopin.sym} 0 -880 0 0 {name=p9 lab=az}
C {iopin.sym} 0 -860 0 0 {name=p10 lab=selramp}
C {iopin.sym} 0 -840 0 0 {name=p11 lab=ssen}
C {iopin.sym} 0 -820 0 0 {name=p12 lab=ss_out}
T {tail} 300 -1090 0 0 0.3 0.3 {}
T {0.5 x 2 um, on while rst is low, a source of 1 to 4 uA over the corners.} 300 -1060 0 0 0.18 0.18 {}
T {Nothing pulls the tail down in reset. It floats near 0.5 V, where} 300 -1046 0 0 0.18 0.18 {}
T {the source overlap tunnelling cancels part of the drain overlap's.} 300 -1032 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 -1000 0 0 {name=Mtail l=2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 840 -970 0 0 {name=l1 lab=tail}
C {lab_pin.sym} 840 -1030 0 0 {name=l2 lab=vdda}
C {lab_pin.sym} 800 -1000 0 0 {name=l3 lab=rst}
C {lab_pin.sym} 840 -1000 0 0 {name=l4 lab=vdda}
T {input pair} 300 -790 0 0 0.3 0.3 {}
T {6 x 2 um = 12 um2 each, 0.9 mV sigma. In reset the gate current into the} 300 -760 0 0 0.18 0.18 {}
T {drain overlap grows with W, so W is halved to keep x under 10 pA at fast_hot.} 300 -746 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 -700 0 0 {name=Minp l=2u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 840 -670 0 0 {name=l13 lab=dn}
C {lab_pin.sym} 840 -730 0 0 {name=l14 lab=tail}
C {lab_pin.sym} 800 -700 0 0 {name=l15 lab=inp}
C {lab_pin.sym} 840 -700 0 0 {name=l16 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -700 0 0 {name=Minn l=2u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -670 0 0 {name=l17 lab=dp}
C {lab_pin.sym} 1020 -730 0 0 {name=l18 lab=tail}
C {lab_pin.sym} 980 -700 0 0 {name=l19 lab=inn}
C {lab_pin.sym} 1020 -700 0 0 {name=l20 lab=vdda}
T {cross-coupled pair} 300 -490 0 0 0.3 0.3 {}
T {2 x 1 um: the latch adds 0.2 to 0.45 mV sigma at the input.} 300 -460 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 -400 0 0 {name=Mcpp l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 840 -370 0 0 {name=l21 lab=sp}
C {lab_pin.sym} 840 -430 0 0 {name=l22 lab=dp}
C {lab_pin.sym} 800 -400 0 0 {name=l23 lab=sn}
C {lab_pin.sym} 840 -400 0 0 {name=l24 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -400 0 0 {name=Mcpn l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -370 0 0 {name=l25 lab=sn}
C {lab_pin.sym} 1020 -430 0 0 {name=l26 lab=dn}
C {lab_pin.sym} 980 -400 0 0 {name=l27 lab=sp}
C {lab_pin.sym} 1020 -400 0 0 {name=l28 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 -400 0 0 {name=Mcnp l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1200 -430 0 0 {name=l29 lab=sp}
C {lab_pin.sym} 1200 -370 0 0 {name=l30 lab=vss}
C {lab_pin.sym} 1160 -400 0 0 {name=l31 lab=sn}
C {lab_pin.sym} 1200 -400 0 0 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 -400 0 0 {name=Mcnn l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 -430 0 0 {name=l33 lab=sn}
C {lab_pin.sym} 1380 -370 0 0 {name=l34 lab=vss}
C {lab_pin.sym} 1340 -400 0 0 {name=l35 lab=sp}
C {lab_pin.sym} 1380 -400 0 0 {name=l36 lab=vss}
T {reset to vss} 300 -190 0 0 0.3 0.3 {}
T {Mreq shorts sp to sn first, so the falling winner} 300 -160 0 0 0.18 0.18 {}
T {does not kick the loser below vss through the latch gates} 300 -146 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 -100 0 0 {name=Mrdp l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 840 -130 0 0 {name=l37 lab=dp}
C {lab_pin.sym} 840 -70 0 0 {name=l38 lab=vss}
C {lab_pin.sym} 800 -100 0 0 {name=l39 lab=rst}
C {lab_pin.sym} 840 -100 0 0 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -100 0 0 {name=Mrdn l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -130 0 0 {name=l41 lab=dn}
C {lab_pin.sym} 1020 -70 0 0 {name=l42 lab=vss}
C {lab_pin.sym} 980 -100 0 0 {name=l43 lab=rst}
C {lab_pin.sym} 1020 -100 0 0 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 -100 0 0 {name=Mrsp l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1200 -130 0 0 {name=l45 lab=sp}
C {lab_pin.sym} 1200 -70 0 0 {name=l46 lab=vss}
C {lab_pin.sym} 1160 -100 0 0 {name=l47 lab=rst}
C {lab_pin.sym} 1200 -100 0 0 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 -100 0 0 {name=Mrsn l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 -130 0 0 {name=l49 lab=sn}
C {lab_pin.sym} 1380 -70 0 0 {name=l50 lab=vss}
C {lab_pin.sym} 1340 -100 0 0 {name=l51 lab=rst}
C {lab_pin.sym} 1380 -100 0 0 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 -100 0 0 {name=Mreq l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1560 -130 0 0 {name=l53 lab=sp}
C {lab_pin.sym} 1560 -70 0 0 {name=l54 lab=sn}
C {lab_pin.sym} 1520 -100 0 0 {name=l55 lab=rst}
C {lab_pin.sym} 1560 -100 0 0 {name=l56 lab=vss}
T {resolved detect} 300 410 0 0 0.3 0.3 {}
T {setp = sp high and sn low, so a metastable} 300 440 0 0 0.18 0.18 {}
T {common level never sets the latch} 300 454 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 500 0 0 {name=Mipn l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 840 470 0 0 {name=l69 lab=spb}
C {lab_pin.sym} 840 530 0 0 {name=l70 lab=vss}
C {lab_pin.sym} 800 500 0 0 {name=l71 lab=sp}
C {lab_pin.sym} 840 500 0 0 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 500 0 0 {name=Mipp l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 530 0 0 {name=l73 lab=spb}
C {lab_pin.sym} 1020 470 0 0 {name=l74 lab=vdda}
C {lab_pin.sym} 980 500 0 0 {name=l75 lab=sp}
C {lab_pin.sym} 1020 500 0 0 {name=l76 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 500 0 0 {name=Minn2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1200 470 0 0 {name=l77 lab=snb}
C {lab_pin.sym} 1200 530 0 0 {name=l78 lab=vss}
C {lab_pin.sym} 1160 500 0 0 {name=l79 lab=sn}
C {lab_pin.sym} 1200 500 0 0 {name=l80 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 500 0 0 {name=Minp2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 530 0 0 {name=l81 lab=snb}
C {lab_pin.sym} 1380 470 0 0 {name=l82 lab=vdda}
C {lab_pin.sym} 1340 500 0 0 {name=l83 lab=sn}
C {lab_pin.sym} 1380 500 0 0 {name=l84 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 500 0 0 {name=Msp1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1560 470 0 0 {name=l85 lab=setp}
C {lab_pin.sym} 1560 530 0 0 {name=l86 lab=vss}
C {lab_pin.sym} 1520 500 0 0 {name=l87 lab=spb}
C {lab_pin.sym} 1560 500 0 0 {name=l88 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1720 500 0 0 {name=Msp2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1740 470 0 0 {name=l89 lab=setp}
C {lab_pin.sym} 1740 530 0 0 {name=l90 lab=vss}
C {lab_pin.sym} 1700 500 0 0 {name=l91 lab=sn}
C {lab_pin.sym} 1740 500 0 0 {name=l92 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 500 0 0 {name=Msp3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 530 0 0 {name=l93 lab=setp_m}
C {lab_pin.sym} 1920 470 0 0 {name=l94 lab=vdda}
C {lab_pin.sym} 1880 500 0 0 {name=l95 lab=spb}
C {lab_pin.sym} 1920 500 0 0 {name=l96 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 500 0 0 {name=Msp4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 530 0 0 {name=l97 lab=setp}
C {lab_pin.sym} 2100 470 0 0 {name=l98 lab=setp_m}
C {lab_pin.sym} 2060 500 0 0 {name=l99 lab=sn}
C {lab_pin.sym} 2100 500 0 0 {name=l100 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 2260 500 0 0 {name=Msn1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2280 470 0 0 {name=l101 lab=setn}
C {lab_pin.sym} 2280 530 0 0 {name=l102 lab=vss}
C {lab_pin.sym} 2240 500 0 0 {name=l103 lab=snb}
C {lab_pin.sym} 2280 500 0 0 {name=l104 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2440 500 0 0 {name=Msn2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2460 470 0 0 {name=l105 lab=setn}
C {lab_pin.sym} 2460 530 0 0 {name=l106 lab=vss}
C {lab_pin.sym} 2420 500 0 0 {name=l107 lab=sp}
C {lab_pin.sym} 2460 500 0 0 {name=l108 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2620 500 0 0 {name=Msn3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2640 530 0 0 {name=l109 lab=setn_m}
C {lab_pin.sym} 2640 470 0 0 {name=l110 lab=vdda}
C {lab_pin.sym} 2600 500 0 0 {name=l111 lab=snb}
C {lab_pin.sym} 2640 500 0 0 {name=l112 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 500 0 0 {name=Msn4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 530 0 0 {name=l113 lab=setn}
C {lab_pin.sym} 2820 470 0 0 {name=l114 lab=setn_m}
C {lab_pin.sym} 2780 500 0 0 {name=l115 lab=sp}
C {lab_pin.sym} 2820 500 0 0 {name=l116 lab=vdda}
T {NOR SR latch} 300 710 0 0 0.3 0.3 {}
T {outputs hold through reset, when setp = setn = 0} 300 740 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 800 0 0 {name=Mlp1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 840 770 0 0 {name=l117 lab=outp}
C {lab_pin.sym} 840 830 0 0 {name=l118 lab=vss}
C {lab_pin.sym} 800 800 0 0 {name=l119 lab=setn}
C {lab_pin.sym} 840 800 0 0 {name=l120 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 800 0 0 {name=Mlp2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 770 0 0 {name=l121 lab=outp}
C {lab_pin.sym} 1020 830 0 0 {name=l122 lab=vss}
C {lab_pin.sym} 980 800 0 0 {name=l123 lab=outn}
C {lab_pin.sym} 1020 800 0 0 {name=l124 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1180 800 0 0 {name=Mlp3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1200 830 0 0 {name=l125 lab=outp_m}
C {lab_pin.sym} 1200 770 0 0 {name=l126 lab=vdda}
C {lab_pin.sym} 1160 800 0 0 {name=l127 lab=setn}
C {lab_pin.sym} 1200 800 0 0 {name=l128 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 800 0 0 {name=Mlp4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 830 0 0 {name=l129 lab=outp}
C {lab_pin.sym} 1380 770 0 0 {name=l130 lab=outp_m}
C {lab_pin.sym} 1340 800 0 0 {name=l131 lab=outn}
C {lab_pin.sym} 1380 800 0 0 {name=l132 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 800 0 0 {name=Mln1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1560 770 0 0 {name=l133 lab=outn}
C {lab_pin.sym} 1560 830 0 0 {name=l134 lab=vss}
C {lab_pin.sym} 1520 800 0 0 {name=l135 lab=setp}
C {lab_pin.sym} 1560 800 0 0 {name=l136 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1720 800 0 0 {name=Mln2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1740 770 0 0 {name=l137 lab=outn}
C {lab_pin.sym} 1740 830 0 0 {name=l138 lab=vss}
C {lab_pin.sym} 1700 800 0 0 {name=l139 lab=outp}
C {lab_pin.sym} 1740 800 0 0 {name=l140 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 800 0 0 {name=Mln3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 830 0 0 {name=l141 lab=outn_m}
C {lab_pin.sym} 1920 770 0 0 {name=l142 lab=vdda}
C {lab_pin.sym} 1880 800 0 0 {name=l143 lab=setp}
C {lab_pin.sym} 1920 800 0 0 {name=l144 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 800 0 0 {name=Mln4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 830 0 0 {name=l145 lab=outn}
C {lab_pin.sym} 2100 770 0 0 {name=l146 lab=outn_m}
C {lab_pin.sym} 2060 800 0 0 {name=l147 lab=outp}
C {lab_pin.sym} 2100 800 0 0 {name=l148 lab=vdda}
T {done} 300 1010 0 0 0.3 0.3 {}
T {doneb falls once the latch shows the decision} 300 1040 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 1100 0 0 {name=Ma1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 840 1070 0 0 {name=l149 lab=doneb}
C {lab_pin.sym} 840 1130 0 0 {name=l150 lab=done_m1}
C {lab_pin.sym} 800 1100 0 0 {name=l151 lab=setp}
C {lab_pin.sym} 840 1100 0 0 {name=l152 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1100 0 0 {name=Ma2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1070 0 0 {name=l153 lab=done_m1}
C {lab_pin.sym} 1020 1130 0 0 {name=l154 lab=vss}
C {lab_pin.sym} 980 1100 0 0 {name=l155 lab=outp}
C {lab_pin.sym} 1020 1100 0 0 {name=l156 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 1100 0 0 {name=Ma3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1200 1070 0 0 {name=l157 lab=doneb}
C {lab_pin.sym} 1200 1130 0 0 {name=l158 lab=done_m2}
C {lab_pin.sym} 1160 1100 0 0 {name=l159 lab=setn}
C {lab_pin.sym} 1200 1100 0 0 {name=l160 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 1100 0 0 {name=Ma4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 1070 0 0 {name=l161 lab=done_m2}
C {lab_pin.sym} 1380 1130 0 0 {name=l162 lab=vss}
C {lab_pin.sym} 1340 1100 0 0 {name=l163 lab=outn}
C {lab_pin.sym} 1380 1100 0 0 {name=l164 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 1100 0 0 {name=Ma5 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1560 1130 0 0 {name=l165 lab=done_p}
C {lab_pin.sym} 1560 1070 0 0 {name=l166 lab=vdda}
C {lab_pin.sym} 1520 1100 0 0 {name=l167 lab=setp}
C {lab_pin.sym} 1560 1100 0 0 {name=l168 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 1720 1100 0 0 {name=Ma6 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1740 1130 0 0 {name=l169 lab=done_p}
C {lab_pin.sym} 1740 1070 0 0 {name=l170 lab=vdda}
C {lab_pin.sym} 1700 1100 0 0 {name=l171 lab=outp}
C {lab_pin.sym} 1740 1100 0 0 {name=l172 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 1100 0 0 {name=Ma7 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 1130 0 0 {name=l173 lab=doneb}
C {lab_pin.sym} 1920 1070 0 0 {name=l174 lab=done_p}
C {lab_pin.sym} 1880 1100 0 0 {name=l175 lab=setn}
C {lab_pin.sym} 1920 1100 0 0 {name=l176 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 1100 0 0 {name=Ma8 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 1130 0 0 {name=l177 lab=doneb}
C {lab_pin.sym} 2100 1070 0 0 {name=l178 lab=done_p}
C {lab_pin.sym} 2060 1100 0 0 {name=l179 lab=outn}
C {lab_pin.sym} 2100 1100 0 0 {name=l180 lab=vdda}
T {self-timed reset} 300 1310 0 0 0.3 0.3 {}
T {rst = clk low, or a decision made in this phase.} 300 1340 0 0 0.18 0.18 {}
T {The pair then leaves inversion within ns, so its} 300 1354 0 0 0.18 0.18 {}
T {gate current is the small reset-state value.} 300 1368 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 1400 0 0 {name=Mh1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 840 1370 0 0 {name=l181 lab=hold}
C {lab_pin.sym} 840 1430 0 0 {name=l182 lab=hold_m}
C {lab_pin.sym} 800 1400 0 0 {name=l183 lab=doneb}
C {lab_pin.sym} 840 1400 0 0 {name=l184 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1400 0 0 {name=Mh2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1370 0 0 {name=l185 lab=hold_m}
C {lab_pin.sym} 1020 1430 0 0 {name=l186 lab=vss}
C {lab_pin.sym} 980 1400 0 0 {name=l187 lab=holdb}
C {lab_pin.sym} 1020 1400 0 0 {name=l188 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1180 1400 0 0 {name=Mh3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1200 1430 0 0 {name=l189 lab=hold}
C {lab_pin.sym} 1200 1370 0 0 {name=l190 lab=vdda}
C {lab_pin.sym} 1160 1400 0 0 {name=l191 lab=doneb}
C {lab_pin.sym} 1200 1400 0 0 {name=l192 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 1400 0 0 {name=Mh4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 1430 0 0 {name=l193 lab=hold}
C {lab_pin.sym} 1380 1370 0 0 {name=l194 lab=vdda}
C {lab_pin.sym} 1340 1400 0 0 {name=l195 lab=holdb}
C {lab_pin.sym} 1380 1400 0 0 {name=l196 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 1400 0 0 {name=Mg1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1560 1370 0 0 {name=l197 lab=holdb}
C {lab_pin.sym} 1560 1430 0 0 {name=l198 lab=holdb_m}
C {lab_pin.sym} 1520 1400 0 0 {name=l199 lab=clk}
C {lab_pin.sym} 1560 1400 0 0 {name=l200 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1720 1400 0 0 {name=Mg2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1740 1370 0 0 {name=l201 lab=holdb_m}
C {lab_pin.sym} 1740 1430 0 0 {name=l202 lab=vss}
C {lab_pin.sym} 1700 1400 0 0 {name=l203 lab=hold}
C {lab_pin.sym} 1740 1400 0 0 {name=l204 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 1400 0 0 {name=Mg3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 1430 0 0 {name=l205 lab=holdb}
C {lab_pin.sym} 1920 1370 0 0 {name=l206 lab=vdda}
C {lab_pin.sym} 1880 1400 0 0 {name=l207 lab=clk}
C {lab_pin.sym} 1920 1400 0 0 {name=l208 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 1400 0 0 {name=Mg4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 1430 0 0 {name=l209 lab=holdb}
C {lab_pin.sym} 2100 1370 0 0 {name=l210 lab=vdda}
C {lab_pin.sym} 2060 1400 0 0 {name=l211 lab=hold}
C {lab_pin.sym} 2100 1400 0 0 {name=l212 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 2260 1400 0 0 {name=Mr1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2280 1370 0 0 {name=l213 lab=rst}
C {lab_pin.sym} 2280 1430 0 0 {name=l214 lab=rst_m}
C {lab_pin.sym} 2240 1400 0 0 {name=l215 lab=clk}
C {lab_pin.sym} 2280 1400 0 0 {name=l216 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2440 1400 0 0 {name=Mr2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2460 1370 0 0 {name=l217 lab=rst_m}
C {lab_pin.sym} 2460 1430 0 0 {name=l218 lab=vss}
C {lab_pin.sym} 2420 1400 0 0 {name=l219 lab=holdb}
C {lab_pin.sym} 2460 1400 0 0 {name=l220 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2620 1400 0 0 {name=Mr3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2640 1430 0 0 {name=l221 lab=rst}
C {lab_pin.sym} 2640 1370 0 0 {name=l222 lab=vdda}
C {lab_pin.sym} 2600 1400 0 0 {name=l223 lab=clk}
C {lab_pin.sym} 2640 1400 0 0 {name=l224 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 1400 0 0 {name=Mr4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 1430 0 0 {name=l225 lab=rst}
C {lab_pin.sym} 2820 1370 0 0 {name=l226 lab=vdda}
C {lab_pin.sym} 2780 1400 0 0 {name=l227 lab=holdb}
C {lab_pin.sym} 2820 1400 0 0 {name=l228 lab=vdda}
T {integration capacitors} 300 1910 0 0 0.3 0.3 {}
T {135 fF on dp and dn sets the integration time and so the noise} 300 1940 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 820 2000 0 0 {name=C20 model=cap_cmim w=9.5e-6 l=9.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 820 1970 0 0 {name=l247 lab=dp}
C {lab_pin.sym} 820 2030 0 0 {name=l248 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1000 2000 0 0 {name=C21 model=cap_cmim w=9.5e-6 l=9.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 1970 0 0 {name=l249 lab=dn}
C {lab_pin.sym} 1000 2030 0 0 {name=l250 lab=vss}
