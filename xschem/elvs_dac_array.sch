v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {elvs_dac_array.sch   MIM units of the split array} 0 -1400 0 0 0.4 0.4 {}
C {iopin.sym} 0 -1300 0 0 {name=p1 lab=x}
C {iopin.sym} 0 -1280 0 0 {name=p2 lab=l}
C {iopin.sym} 0 -1260 0 0 {name=p3 lab=p0}
C {iopin.sym} 0 -1240 0 0 {name=p4 lab=p1}
C {iopin.sym} 0 -1220 0 0 {name=p5 lab=p2}
C {iopin.sym} 0 -1200 0 0 {name=p6 lab=p3}
C {iopin.sym} 0 -1180 0 0 {name=p7 lab=p4}
C {iopin.sym} 0 -1160 0 0 {name=p8 lab=p5}
C {iopin.sym} 0 -1140 0 0 {name=p9 lab=p6}
C {iopin.sym} 0 -1120 0 0 {name=p10 lab=p7}
C {iopin.sym} 0 -1100 0 0 {name=p11 lab=p8}
C {iopin.sym} 0 -1080 0 0 {name=p12 lab=vrl}
C {iopin.sym} 0 -1060 0 0 {name=p13 lab=t0}
C {iopin.sym} 0 -1040 0 0 {name=p14 lab=t1}
C {iopin.sym} 0 -1020 0 0 {name=p15 lab=t2}
C {iopin.sym} 0 -1000 0 0 {name=p16 lab=vss}
C {iopin.sym} 0 -980 0 0 {name=p17 lab=vcm}
C {iopin.sym} 0 -960 0 0 {name=p18 lab=vref0}
C {iopin.sym} 0 -940 0 0 {name=p19 lab=trk}
C {iopin.sym} 0 -920 0 0 {name=p20 lab=hold}
C {iopin.sym} 0 -900 0 0 {name=p21 lab=xrst}
C {iopin.sym} 0 -880 0 0 {name=p22 lab=saclk}
C {iopin.sym} 0 -860 0 0 {name=p23 lab=outp}
C {iopin.sym} 0 -840 0 0 {name=p24 lab=outn}
C {iopin.sym} 0 -820 0 0 {name=p25 lab=az}
C {iopin.sym} 0 -800 0 0 {name=p26 lab=selramp}
C {iopin.sym} 0 -780 0 0 {name=p27 lab=ssen}
C {iopin.sym} 0 -760 0 0 {name=p28 lab=ss_out}
C {iopin.sym} 0 -740 0 0 {name=p29 lab=vdda}
T {MSB array on x, LSB array on l, unit Cu 6.5 x 6.5 um (about 64 fF, 0.14 LSB sigma of DNL at the major carry)} 200 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 -300 0 0 {name=C1[15:0] model=cap_cmim w=6.5e-6 l=6.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 -330 0 0 {name=l217 lab=x}
C {lab_pin.sym} 200 -270 0 0 {name=l218 lab=p8}
C {sg13g2_pr/cap_cmim.sym} 300 -300 0 0 {name=C2[7:0] model=cap_cmim w=6.5e-6 l=6.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 -330 0 0 {name=l219 lab=x}
C {lab_pin.sym} 300 -270 0 0 {name=l220 lab=p7}
C {sg13g2_pr/cap_cmim.sym} 400 -300 0 0 {name=C3[3:0] model=cap_cmim w=6.5e-6 l=6.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 -330 0 0 {name=l221 lab=x}
C {lab_pin.sym} 400 -270 0 0 {name=l222 lab=p6}
C {sg13g2_pr/cap_cmim.sym} 500 -300 0 0 {name=C4[1:0] model=cap_cmim w=6.5e-6 l=6.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 500 -330 0 0 {name=l223 lab=x}
C {lab_pin.sym} 500 -270 0 0 {name=l224 lab=p5}
C {sg13g2_pr/cap_cmim.sym} 600 -300 0 0 {name=C5 model=cap_cmim w=6.5e-6 l=6.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 -330 0 0 {name=l225 lab=x}
C {lab_pin.sym} 600 -270 0 0 {name=l226 lab=p4}
C {sg13g2_pr/cap_cmim.sym} 700 -300 0 0 {name=C6[7:0] model=cap_cmim w=6.5e-6 l=6.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 700 -330 0 0 {name=l227 lab=l}
C {lab_pin.sym} 700 -270 0 0 {name=l228 lab=p3}
C {sg13g2_pr/cap_cmim.sym} 800 -300 0 0 {name=C7[3:0] model=cap_cmim w=6.5e-6 l=6.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 -330 0 0 {name=l229 lab=l}
C {lab_pin.sym} 800 -270 0 0 {name=l230 lab=p2}
C {sg13g2_pr/cap_cmim.sym} 900 -300 0 0 {name=C8[1:0] model=cap_cmim w=6.5e-6 l=6.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 -330 0 0 {name=l231 lab=l}
C {lab_pin.sym} 900 -270 0 0 {name=l232 lab=p1}
C {sg13g2_pr/cap_cmim.sym} 1000 -300 0 0 {name=C9 model=cap_cmim w=6.5e-6 l=6.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 -330 0 0 {name=l233 lab=l}
C {lab_pin.sym} 1000 -270 0 0 {name=l234 lab=p0}
T {termination} 1100 -360 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1100 -300 0 0 {name=C10 model=cap_cmim w=6.5e-6 l=6.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1100 -330 0 0 {name=l235 lab=l}
C {lab_pin.sym} 1100 -270 0 0 {name=l236 lab=vrl}
T {bridge: sized from the extracted array for best trim code 3; top plate on l, so its bottom-plate parasitic lands on x, where it only scales the attenuation} 1400 -380 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1400 -300 0 0 {name=C11 model=cap_cmim w=6.5e-6 l=6.25e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 -330 0 0 {name=l237 lab=l}
C {lab_pin.sym} 1400 -270 0 0 {name=l238 lab=x}
T {trim units of 1.14 x 1.16 um, about 2.2 fF, 0.5 LSB each (1.14 x 1.14 is under the MIM area rule); top plate on l, and the driven trim net takes the bottom-plate parasitic} 1600 -380 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1600 -300 0 0 {name=C12 model=cap_cmim w=1.14e-6 l=1.16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 -330 0 0 {name=l239 lab=l}
C {lab_pin.sym} 1600 -270 0 0 {name=l240 lab=t0}
C {sg13g2_pr/cap_cmim.sym} 1700 -300 0 0 {name=C13[1:0] model=cap_cmim w=1.14e-6 l=1.16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1700 -330 0 0 {name=l241 lab=l}
C {lab_pin.sym} 1700 -270 0 0 {name=l242 lab=t1}
C {sg13g2_pr/cap_cmim.sym} 1800 -300 0 0 {name=C14[3:0] model=cap_cmim w=1.14e-6 l=1.16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 -330 0 0 {name=l243 lab=l}
C {lab_pin.sym} 1800 -270 0 0 {name=l244 lab=t2}
