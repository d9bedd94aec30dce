v {xschem version=3.4.7 file_version=1.2}
G {type=primitive
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -20 80 1240 {}
L 4 -100 0 -80 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=tap0 dir=in}
T {tap0} -75 -5 0 0 0.15 0.15 {}
L 4 -100 20 -80 20 {}
B 5 -102.5 17.5 -97.5 22.5 {name=tap1 dir=in}
T {tap1} -75 15 0 0 0.15 0.15 {}
L 4 -100 40 -80 40 {}
B 5 -102.5 37.5 -97.5 42.5 {name=tap2 dir=in}
T {tap2} -75 35 0 0 0.15 0.15 {}
L 4 -100 60 -80 60 {}
B 5 -102.5 57.5 -97.5 62.5 {name=tap3 dir=in}
T {tap3} -75 55 0 0 0.15 0.15 {}
L 4 -100 80 -80 80 {}
B 5 -102.5 77.5 -97.5 82.5 {name=tap4 dir=in}
T {tap4} -75 75 0 0 0.15 0.15 {}
L 4 -100 100 -80 100 {}
B 5 -102.5 97.5 -97.5 102.5 {name=tap5 dir=in}
T {tap5} -75 95 0 0 0.15 0.15 {}
L 4 -100 120 -80 120 {}
B 5 -102.5 117.5 -97.5 122.5 {name=tap6 dir=in}
T {tap6} -75 115 0 0 0.15 0.15 {}
L 4 -100 140 -80 140 {}
B 5 -102.5 137.5 -97.5 142.5 {name=tap7 dir=in}
T {tap7} -75 135 0 0 0.15 0.15 {}
L 4 -100 160 -80 160 {}
B 5 -102.5 157.5 -97.5 162.5 {name=tap8 dir=in}
T {tap8} -75 155 0 0 0.15 0.15 {}
L 4 -100 180 -80 180 {}
B 5 -102.5 177.5 -97.5 182.5 {name=tap9 dir=in}
T {tap9} -75 175 0 0 0.15 0.15 {}
L 4 -100 200 -80 200 {}
B 5 -102.5 197.5 -97.5 202.5 {name=tap10 dir=in}
T {tap10} -75 195 0 0 0.15 0.15 {}
L 4 -100 220 -80 220 {}
B 5 -102.5 217.5 -97.5 222.5 {name=tap11 dir=in}
T {tap11} -75 215 0 0 0.15 0.15 {}
L 4 -100 240 -80 240 {}
B 5 -102.5 237.5 -97.5 242.5 {name=tap12 dir=in}
T {tap12} -75 235 0 0 0.15 0.15 {}
L 4 -100 260 -80 260 {}
B 5 -102.5 257.5 -97.5 262.5 {name=tap13 dir=in}
T {tap13} -75 255 0 0 0.15 0.15 {}
L 4 -100 280 -80 280 {}
B 5 -102.5 277.5 -97.5 282.5 {name=tap14 dir=in}
T {tap14} -75 275 0 0 0.15 0.15 {}
L 4 -100 300 -80 300 {}
B 5 -102.5 297.5 -97.5 302.5 {name=tap15 dir=in}
T {tap15} -75 295 0 0 0.15 0.15 {}
L 4 -100 320 -80 320 {}
B 5 -102.5 317.5 -97.5 322.5 {name=tap16 dir=in}
T {tap16} -75 315 0 0 0.15 0.15 {}
L 4 -100 340 -80 340 {}
B 5 -102.5 337.5 -97.5 342.5 {name=tap17 dir=in}
T {tap17} -75 335 0 0 0.15 0.15 {}
L 4 -100 360 -80 360 {}
B 5 -102.5 357.5 -97.5 362.5 {name=tap18 dir=in}
T {tap18} -75 355 0 0 0.15 0.15 {}
L 4 -100 380 -80 380 {}
B 5 -102.5 377.5 -97.5 382.5 {name=tap19 dir=in}
T {tap19} -75 375 0 0 0.15 0.15 {}
L 4 -100 400 -80 400 {}
B 5 -102.5 397.5 -97.5 402.5 {name=sel0 dir=in}
T {sel0} -75 395 0 0 0.15 0.15 {}
L 4 -100 420 -80 420 {}
B 5 -102.5 417.5 -97.5 422.5 {name=sel1 dir=in}
T {sel1} -75 415 0 0 0.15 0.15 {}
L 4 -100 440 -80 440 {}
B 5 -102.5 437.5 -97.5 442.5 {name=sel2 dir=in}
T {sel2} -75 435 0 0 0.15 0.15 {}
L 4 -100 460 -80 460 {}
B 5 -102.5 457.5 -97.5 462.5 {name=sel3 dir=in}
T {sel3} -75 455 0 0 0.15 0.15 {}
L 4 -100 480 -80 480 {}
B 5 -102.5 477.5 -97.5 482.5 {name=sel4 dir=in}
T {sel4} -75 475 0 0 0.15 0.15 {}
L 4 -100 500 -80 500 {}
B 5 -102.5 497.5 -97.5 502.5 {name=sel5 dir=in}
T {sel5} -75 495 0 0 0.15 0.15 {}
L 4 -100 520 -80 520 {}
B 5 -102.5 517.5 -97.5 522.5 {name=sel6 dir=in}
T {sel6} -75 515 0 0 0.15 0.15 {}
L 4 -100 540 -80 540 {}
B 5 -102.5 537.5 -97.5 542.5 {name=sel7 dir=in}
T {sel7} -75 535 0 0 0.15 0.15 {}
L 4 -100 560 -80 560 {}
B 5 -102.5 557.5 -97.5 562.5 {name=sel8 dir=in}
T {sel8} -75 555 0 0 0.15 0.15 {}
L 4 -100 580 -80 580 {}
B 5 -102.5 577.5 -97.5 582.5 {name=sel9 dir=in}
T {sel9} -75 575 0 0 0.15 0.15 {}
L 4 -100 600 -80 600 {}
B 5 -102.5 597.5 -97.5 602.5 {name=sel10 dir=in}
T {sel10} -75 595 0 0 0.15 0.15 {}
L 4 -100 620 -80 620 {}
B 5 -102.5 617.5 -97.5 622.5 {name=sel11 dir=in}
T {sel11} -75 615 0 0 0.15 0.15 {}
L 4 -100 640 -80 640 {}
B 5 -102.5 637.5 -97.5 642.5 {name=sel12 dir=in}
T {sel12} -75 635 0 0 0.15 0.15 {}
L 4 -100 660 -80 660 {}
B 5 -102.5 657.5 -97.5 662.5 {name=sel13 dir=in}
T {sel13} -75 655 0 0 0.15 0.15 {}
L 4 -100 680 -80 680 {}
B 5 -102.5 677.5 -97.5 682.5 {name=sel14 dir=in}
T {sel14} -75 675 0 0 0.15 0.15 {}
L 4 -100 700 -80 700 {}
B 5 -102.5 697.5 -97.5 702.5 {name=sel15 dir=in}
T {sel15} -75 695 0 0 0.15 0.15 {}
L 4 -100 720 -80 720 {}
B 5 -102.5 717.5 -97.5 722.5 {name=vrl dir=inout}
T {vrl} -75 715 0 0 0.15 0.15 {}
L 4 -100 740 -80 740 {}
B 5 -102.5 737.5 -97.5 742.5 {name=vrh dir=inout}
T {vrh} -75 735 0 0 0.15 0.15 {}
L 4 -100 760 -80 760 {}
B 5 -102.5 757.5 -97.5 762.5 {name=vdda dir=inout}
T {vdda} -75 755 0 0 0.15 0.15 {}
L 4 -100 780 -80 780 {}
B 5 -102.5 777.5 -97.5 782.5 {name=vss dir=inout}
T {vss} -75 775 0 0 0.15 0.15 {}
L 4 -100 800 -80 800 {}
B 5 -102.5 797.5 -97.5 802.5 {name=b0 dir=inout}
T {b0} -75 795 0 0 0.15 0.15 {}
L 4 -100 820 -80 820 {}
B 5 -102.5 817.5 -97.5 822.5 {name=b1 dir=inout}
T {b1} -75 815 0 0 0.15 0.15 {}
L 4 -100 840 -80 840 {}
B 5 -102.5 837.5 -97.5 842.5 {name=b2 dir=inout}
T {b2} -75 835 0 0 0.15 0.15 {}
L 4 -100 860 -80 860 {}
B 5 -102.5 857.5 -97.5 862.5 {name=b3 dir=inout}
T {b3} -75 855 0 0 0.15 0.15 {}
L 4 -100 880 -80 880 {}
B 5 -102.5 877.5 -97.5 882.5 {name=b4 dir=inout}
T {b4} -75 875 0 0 0.15 0.15 {}
L 4 -100 900 -80 900 {}
B 5 -102.5 897.5 -97.5 902.5 {name=b5 dir=inout}
T {b5} -75 895 0 0 0.15 0.15 {}
L 4 -100 920 -80 920 {}
B 5 -102.5 917.5 -97.5 922.5 {name=b6 dir=inout}
T {b6} -75 915 0 0 0.15 0.15 {}
L 4 -100 940 -80 940 {}
B 5 -102.5 937.5 -97.5 942.5 {name=b7 dir=inout}
T {b7} -75 935 0 0 0.15 0.15 {}
L 4 -100 960 -80 960 {}
B 5 -102.5 957.5 -97.5 962.5 {name=b8 dir=inout}
T {b8} -75 955 0 0 0.15 0.15 {}
L 4 -100 980 -80 980 {}
B 5 -102.5 977.5 -97.5 982.5 {name=trim0 dir=inout}
T {trim0} -75 975 0 0 0.15 0.15 {}
L 4 -100 1000 -80 1000 {}
B 5 -102.5 997.5 -97.5 1002.5 {name=trim1 dir=inout}
T {trim1} -75 995 0 0 0.15 0.15 {}
L 4 -100 1020 -80 1020 {}
B 5 -102.5 1017.5 -97.5 1022.5 {name=trim2 dir=inout}
T {trim2} -75 1015 0 0 0.15 0.15 {}
L 4 -100 1040 -80 1040 {}
B 5 -102.5 1037.5 -97.5 1042.5 {name=trk dir=inout}
T {trk} -75 1035 0 0 0.15 0.15 {}
L 4 -100 1060 -80 1060 {}
B 5 -102.5 1057.5 -97.5 1062.5 {name=hold dir=inout}
T {hold} -75 1055 0 0 0.15 0.15 {}
L 4 -100 1080 -80 1080 {}
B 5 -102.5 1077.5 -97.5 1082.5 {name=xrst dir=inout}
T {xrst} -75 1075 0 0 0.15 0.15 {}
L 4 -100 1100 -80 1100 {}
B 5 -102.5 1097.5 -97.5 1102.5 {name=saclk dir=inout}
T {saclk} -75 1095 0 0 0.15 0.15 {}
L 4 -100 1120 -80 1120 {}
B 5 -102.5 1117.5 -97.5 1122.5 {name=outp dir=inout}
T {outp} -75 1115 0 0 0.15 0.15 {}
L 4 -100 1140 -80 1140 {}
B 5 -102.5 1137.5 -97.5 1142.5 {name=outn dir=inout}
T {outn} -75 1135 0 0 0.15 0.15 {}
L 4 -100 1160 -80 1160 {}
B 5 -102.5 1157.5 -97.5 1162.5 {name=az dir=inout}
T {az} -75 1155 0 0 0.15 0.15 {}
L 4 -100 1180 -80 1180 {}
B 5 -102.5 1177.5 -97.5 1182.5 {name=selramp dir=inout}
T {selramp} -75 1175 0 0 0.15 0.15 {}
L 4 -100 1200 -80 1200 {}
B 5 -102.5 1197.5 -97.5 1202.5 {name=ssen dir=inout}
T {ssen} -75 1195 0 0 0.15 0.15 {}
L 4 -100 1220 -80 1220 {}
B 5 -102.5 1217.5 -97.5 1222.5 {name=ss_out dir=inout}
T {ss_out} -75 1215 0 0 0.15 0.15 {}
T {@symname} -60 -40 0 0 0.25 0.25 {}
T {@name} -60 -60 0 0 0.25 0.25 {}
