v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {deskew.sch: per-bit data delay, 4-bit switched loads} -700 -900 0 0 0.4 0.4 {}
L 4 -700 -850 4900 -850 {}
C {ipin.sym} -600 -700 0 0 {name=p1 lab=inp}
C {ipin.sym} -600 -660 0 0 {name=p2 lab=inn}
C {ipin.sym} -600 -620 0 0 {name=p3 lab=dsk0}
C {ipin.sym} -600 -580 0 0 {name=p4 lab=dsk1}
C {ipin.sym} -600 -540 0 0 {name=p5 lab=dsk2}
C {ipin.sym} -600 -500 0 0 {name=p6 lab=dsk3}
C {opin.sym} -600 -460 0 0 {name=p7 lab=outp}
C {opin.sym} -600 -420 0 0 {name=p8 lab=outn}
C {iopin.sym} -600 -380 0 0 {name=p9 lab=vdd}
C {iopin.sym} -600 -340 0 0 {name=p10 lab=vss}
T {Switched stages} 300 -800 0 0 0.3 0.3 {}
L 4 300 -770 800 -770 {}
T {Keepers follow each loaded pair of stages, where they even out the rise and fall of the NMOS loads.} 300 -750 0 0 0.2 0.2 {}
C {pfet.sym} 500 -628 0 0 {name=NA1P model=pmos_lvt nfin=2}
C {lab_pin.sym} 520 -658 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 480 -628 0 0 {name=l2 lab=inp}
C {lab_pin.sym} 520 -598 0 0 {name=l3 lab=a1}
C {lab_pin.sym} 520 -628 0 0 {name=l4 lab=vdd}
C {nfet.sym} 500 -518 0 0 {name=NA1N model=nmos_lvt nfin=2}
C {lab_pin.sym} 520 -548 0 0 {name=l5 lab=a1}
C {lab_pin.sym} 480 -518 0 0 {name=l6 lab=inp}
C {lab_pin.sym} 520 -488 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 520 -518 0 0 {name=l8 lab=vss}
C {pfet.sym} 500 -408 0 0 {name=NB1P model=pmos_lvt nfin=2}
C {lab_pin.sym} 520 -438 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 480 -408 0 0 {name=l10 lab=inn}
C {lab_pin.sym} 520 -378 0 0 {name=l11 lab=b1}
C {lab_pin.sym} 520 -408 0 0 {name=l12 lab=vdd}
C {nfet.sym} 500 -298 0 0 {name=NB1N model=nmos_lvt nfin=2}
C {lab_pin.sym} 520 -328 0 0 {name=l13 lab=b1}
C {lab_pin.sym} 480 -298 0 0 {name=l14 lab=inn}
C {lab_pin.sym} 520 -268 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 520 -298 0 0 {name=l16 lab=vss}
C {pfet.sym} 500 -188 0 0 {name=NA2P model=pmos_lvt nfin=2}
C {lab_pin.sym} 520 -218 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 480 -188 0 0 {name=l18 lab=a1}
C {lab_pin.sym} 520 -158 0 0 {name=l19 lab=a2}
C {lab_pin.sym} 520 -188 0 0 {name=l20 lab=vdd}
C {nfet.sym} 500 -78 0 0 {name=NA2N model=nmos_lvt nfin=2}
C {lab_pin.sym} 520 -108 0 0 {name=l21 lab=a2}
C {lab_pin.sym} 480 -78 0 0 {name=l22 lab=a1}
C {lab_pin.sym} 520 -48 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 520 -78 0 0 {name=l24 lab=vss}
C {pfet.sym} 500 32 0 0 {name=NB2P model=pmos_lvt nfin=2}
C {lab_pin.sym} 520 2 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 480 32 0 0 {name=l26 lab=b1}
C {lab_pin.sym} 520 62 0 0 {name=l27 lab=b2}
C {lab_pin.sym} 520 32 0 0 {name=l28 lab=vdd}
C {nfet.sym} 500 142 0 0 {name=NB2N model=nmos_lvt nfin=2}
C {lab_pin.sym} 520 112 0 0 {name=l29 lab=b2}
C {lab_pin.sym} 480 142 0 0 {name=l30 lab=b1}
C {lab_pin.sym} 520 172 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 520 142 0 0 {name=l32 lab=vss}
C {pfet.sym} 500 252 0 0 {name=NKA2P model=pmos_lvt nfin=1}
C {lab_pin.sym} 520 222 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 480 252 0 0 {name=l34 lab=a2}
C {lab_pin.sym} 520 282 0 0 {name=l35 lab=b2}
C {lab_pin.sym} 520 252 0 0 {name=l36 lab=vdd}
C {nfet.sym} 500 362 0 0 {name=NKA2N model=nmos_lvt nfin=1}
C {lab_pin.sym} 520 332 0 0 {name=l37 lab=b2}
C {lab_pin.sym} 480 362 0 0 {name=l38 lab=a2}
C {lab_pin.sym} 520 392 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 520 362 0 0 {name=l40 lab=vss}
C {pfet.sym} 500 472 0 0 {name=NKB2P model=pmos_lvt nfin=1}
C {lab_pin.sym} 520 442 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 480 472 0 0 {name=l42 lab=b2}
C {lab_pin.sym} 520 502 0 0 {name=l43 lab=a2}
C {lab_pin.sym} 520 472 0 0 {name=l44 lab=vdd}
C {nfet.sym} 500 582 0 0 {name=NKB2N model=nmos_lvt nfin=1}
C {lab_pin.sym} 520 552 0 0 {name=l45 lab=a2}
C {lab_pin.sym} 480 582 0 0 {name=l46 lab=b2}
C {lab_pin.sym} 520 612 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 520 582 0 0 {name=l48 lab=vss}
C {pfet.sym} 500 692 0 0 {name=NA3P model=pmos_lvt nfin=2}
C {lab_pin.sym} 520 662 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 480 692 0 0 {name=l50 lab=a2}
C {lab_pin.sym} 520 722 0 0 {name=l51 lab=a3}
C {lab_pin.sym} 520 692 0 0 {name=l52 lab=vdd}
C {nfet.sym} 500 802 0 0 {name=NA3N model=nmos_lvt nfin=2}
C {lab_pin.sym} 520 772 0 0 {name=l53 lab=a3}
C {lab_pin.sym} 480 802 0 0 {name=l54 lab=a2}
C {lab_pin.sym} 520 832 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 520 802 0 0 {name=l56 lab=vss}
C {pfet.sym} 500 912 0 0 {name=NB3P model=pmos_lvt nfin=2}
C {lab_pin.sym} 520 882 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 480 912 0 0 {name=l58 lab=b2}
C {lab_pin.sym} 520 942 0 0 {name=l59 lab=b3}
C {lab_pin.sym} 520 912 0 0 {name=l60 lab=vdd}
C {nfet.sym} 500 1022 0 0 {name=NB3N model=nmos_lvt nfin=2}
C {lab_pin.sym} 520 992 0 0 {name=l61 lab=b3}
C {lab_pin.sym} 480 1022 0 0 {name=l62 lab=b2}
C {lab_pin.sym} 520 1052 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 520 1022 0 0 {name=l64 lab=vss}
C {pfet.sym} 500 1132 0 0 {name=NA4P model=pmos_lvt nfin=2}
C {lab_pin.sym} 520 1102 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 480 1132 0 0 {name=l66 lab=a3}
C {lab_pin.sym} 520 1162 0 0 {name=l67 lab=a4}
C {lab_pin.sym} 520 1132 0 0 {name=l68 lab=vdd}
C {nfet.sym} 500 1242 0 0 {name=NA4N model=nmos_lvt nfin=2}
C {lab_pin.sym} 520 1212 0 0 {name=l69 lab=a4}
C {lab_pin.sym} 480 1242 0 0 {name=l70 lab=a3}
C {lab_pin.sym} 520 1272 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 520 1242 0 0 {name=l72 lab=vss}
C {pfet.sym} 500 1352 0 0 {name=NB4P model=pmos_lvt nfin=2}
C {lab_pin.sym} 520 1322 0 0 {name=l73 lab=vdd}
C {lab_pin.sym} 480 1352 0 0 {name=l74 lab=b3}
C {lab_pin.sym} 520 1382 0 0 {name=l75 lab=b4}
C {lab_pin.sym} 520 1352 0 0 {name=l76 lab=vdd}
C {nfet.sym} 500 1462 0 0 {name=NB4N model=nmos_lvt nfin=2}
C {lab_pin.sym} 520 1432 0 0 {name=l77 lab=b4}
C {lab_pin.sym} 480 1462 0 0 {name=l78 lab=b3}
C {lab_pin.sym} 520 1492 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 520 1462 0 0 {name=l80 lab=vss}
C {pfet.sym} 500 1572 0 0 {name=NKA4P model=pmos_lvt nfin=1}
C {lab_pin.sym} 520 1542 0 0 {name=l81 lab=vdd}
C {lab_pin.sym} 480 1572 0 0 {name=l82 lab=a4}
C {lab_pin.sym} 520 1602 0 0 {name=l83 lab=b4}
C {lab_pin.sym} 520 1572 0 0 {name=l84 lab=vdd}
C {nfet.sym} 500 1682 0 0 {name=NKA4N model=nmos_lvt nfin=1}
C {lab_pin.sym} 520 1652 0 0 {name=l85 lab=b4}
C {lab_pin.sym} 480 1682 0 0 {name=l86 lab=a4}
C {lab_pin.sym} 520 1712 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 520 1682 0 0 {name=l88 lab=vss}
C {pfet.sym} 500 1792 0 0 {name=NKB4P model=pmos_lvt nfin=1}
C {lab_pin.sym} 520 1762 0 0 {name=l89 lab=vdd}
C {lab_pin.sym} 480 1792 0 0 {name=l90 lab=b4}
C {lab_pin.sym} 520 1822 0 0 {name=l91 lab=a4}
C {lab_pin.sym} 520 1792 0 0 {name=l92 lab=vdd}
C {nfet.sym} 500 1902 0 0 {name=NKB4N model=nmos_lvt nfin=1}
C {lab_pin.sym} 520 1872 0 0 {name=l93 lab=a4}
C {lab_pin.sym} 480 1902 0 0 {name=l94 lab=b4}
C {lab_pin.sym} 520 1932 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 520 1902 0 0 {name=l96 lab=vss}
T {Fixed delay} 1200 -800 0 0 0.3 0.3 {}
L 4 1200 -770 1700 -770 {}
T {Nine stages of 1-fin inverters keep the wire share of the delay equal to that of the strobe path.} 1200 -750 0 0 0.2 0.2 {}
T {Gate loads alone follow the corners less than the strobe path does and drain loads more,} 1200 -728 0 0 0.2 0.2 {}
T {so four stages carry gate loads (a5 to a8) and four carry drain loads (a9 to a12).} 1200 -706 0 0 0.2 0.2 {}
T {Loads alternate N, P, P, N so that each slow edge is paired with a fast one.} 1200 -684 0 0 0.2 0.2 {}
T {One more fin on all eight loads adds about 5.5 ps at tt.} 1200 -662 0 0 0.2 0.2 {}
C {pfet.sym} 1400 -540 0 0 {name=NA5P model=pmos_lvt nfin=1}
C {lab_pin.sym} 1420 -570 0 0 {name=l97 lab=vdd}
C {lab_pin.sym} 1380 -540 0 0 {name=l98 lab=a4}
C {lab_pin.sym} 1420 -510 0 0 {name=l99 lab=a5}
C {lab_pin.sym} 1420 -540 0 0 {name=l100 lab=vdd}
C {nfet.sym} 1400 -430 0 0 {name=NA5N model=nmos_lvt nfin=1}
C {lab_pin.sym} 1420 -460 0 0 {name=l101 lab=a5}
C {lab_pin.sym} 1380 -430 0 0 {name=l102 lab=a4}
C {lab_pin.sym} 1420 -400 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 1420 -430 0 0 {name=l104 lab=vss}
C {pfet.sym} 1400 -320 0 0 {name=NB5P model=pmos_lvt nfin=1}
C {lab_pin.sym} 1420 -350 0 0 {name=l105 lab=vdd}
C {lab_pin.sym} 1380 -320 0 0 {name=l106 lab=b4}
C {lab_pin.sym} 1420 -290 0 0 {name=l107 lab=b5}
C {lab_pin.sym} 1420 -320 0 0 {name=l108 lab=vdd}
C {nfet.sym} 1400 -210 0 0 {name=NB5N model=nmos_lvt nfin=1}
C {lab_pin.sym} 1420 -240 0 0 {name=l109 lab=b5}
C {lab_pin.sym} 1380 -210 0 0 {name=l110 lab=b4}
C {lab_pin.sym} 1420 -180 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 1420 -210 0 0 {name=l112 lab=vss}
C {nfet.sym} 1400 -100 0 0 {name=NCA5 model=nmos_lvt nfin=10}
C {lab_pin.sym} 1420 -130 0 0 {name=l113 lab=vss}
C {lab_pin.sym} 1380 -100 0 0 {name=l114 lab=a5}
C {lab_pin.sym} 1420 -70 0 0 {name=l115 lab=vss}
C {lab_pin.sym} 1420 -100 0 0 {name=l116 lab=vss}
C {nfet.sym} 1400 10 0 0 {name=NCB5 model=nmos_lvt nfin=10}
C {lab_pin.sym} 1420 -20 0 0 {name=l117 lab=vss}
C {lab_pin.sym} 1380 10 0 0 {name=l118 lab=b5}
C {lab_pin.sym} 1420 40 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 1420 10 0 0 {name=l120 lab=vss}
C {pfet.sym} 1400 120 0 0 {name=NA6P model=pmos_lvt nfin=1}
C {lab_pin.sym} 1420 90 0 0 {name=l121 lab=vdd}
C {lab_pin.sym} 1380 120 0 0 {name=l122 lab=a5}
C {lab_pin.sym} 1420 150 0 0 {name=l123 lab=a6}
C {lab_pin.sym} 1420 120 0 0 {name=l124 lab=vdd}
C {nfet.sym} 1400 230 0 0 {name=NA6N model=nmos_lvt nfin=1}
C {lab_pin.sym} 1420 200 0 0 {name=l125 lab=a6}
C {lab_pin.sym} 1380 230 0 0 {name=l126 lab=a5}
C {lab_pin.sym} 1420 260 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 1420 230 0 0 {name=l128 lab=vss}
C {pfet.sym} 1400 340 0 0 {name=NB6P model=pmos_lvt nfin=1}
C {lab_pin.sym} 1420 310 0 0 {name=l129 lab=vdd}
C {lab_pin.sym} 1380 340 0 0 {name=l130 lab=b5}
C {lab_pin.sym} 1420 370 0 0 {name=l131 lab=b6}
C {lab_pin.sym} 1420 340 0 0 {name=l132 lab=vdd}
C {nfet.sym} 1400 450 0 0 {name=NB6N model=nmos_lvt nfin=1}
C {lab_pin.sym} 1420 420 0 0 {name=l133 lab=b6}
C {lab_pin.sym} 1380 450 0 0 {name=l134 lab=b5}
C {lab_pin.sym} 1420 480 0 0 {name=l135 lab=vss}
C {lab_pin.sym} 1420 450 0 0 {name=l136 lab=vss}
C {pfet.sym} 1400 560 0 0 {name=NCA6 model=pmos_lvt nfin=11}
C {lab_pin.sym} 1420 530 0 0 {name=l137 lab=vdd}
C {lab_pin.sym} 1380 560 0 0 {name=l138 lab=a6}
C {lab_pin.sym} 1420 590 0 0 {name=l139 lab=vdd}
C {lab_pin.sym} 1420 560 0 0 {name=l140 lab=vdd}
C {pfet.sym} 1400 670 0 0 {name=NCB6 model=pmos_lvt nfin=11}
C {lab_pin.sym} 1420 640 0 0 {name=l141 lab=vdd}
C {lab_pin.sym} 1380 670 0 0 {name=l142 lab=b6}
C {lab_pin.sym} 1420 700 0 0 {name=l143 lab=vdd}
C {lab_pin.sym} 1420 670 0 0 {name=l144 lab=vdd}
C {pfet.sym} 1400 780 0 0 {name=NA7P model=pmos_lvt nfin=1}
C {lab_pin.sym} 1420 750 0 0 {name=l145 lab=vdd}
C {lab_pin.sym} 1380 780 0 0 {name=l146 lab=a6}
C {lab_pin.sym} 1420 810 0 0 {name=l147 lab=a7}
C {lab_pin.sym} 1420 780 0 0 {name=l148 lab=vdd}
C {nfet.sym} 1400 890 0 0 {name=NA7N model=nmos_lvt nfin=1}
C {lab_pin.sym} 1420 860 0 0 {name=l149 lab=a7}
C {lab_pin.sym} 1380 890 0 0 {name=l150 lab=a6}
C {lab_pin.sym} 1420 920 0 0 {name=l151 lab=vss}
C {lab_pin.sym} 1420 890 0 0 {name=l152 lab=vss}
C {pfet.sym} 1400 1000 0 0 {name=NB7P model=pmos_lvt nfin=1}
C {lab_pin.sym} 1420 970 0 0 {name=l153 lab=vdd}
C {lab_pin.sym} 1380 1000 0 0 {name=l154 lab=b6}
C {lab_pin.sym} 1420 1030 0 0 {name=l155 lab=b7}
C {lab_pin.sym} 1420 1000 0 0 {name=l156 lab=vdd}
C {nfet.sym} 1400 1110 0 0 {name=NB7N model=nmos_lvt nfin=1}
C {lab_pin.sym} 1420 1080 0 0 {name=l157 lab=b7}
C {lab_pin.sym} 1380 1110 0 0 {name=l158 lab=b6}
C {lab_pin.sym} 1420 1140 0 0 {name=l159 lab=vss}
C {lab_pin.sym} 1420 1110 0 0 {name=l160 lab=vss}
C {pfet.sym} 1400 1220 0 0 {name=NCA7 model=pmos_lvt nfin=11}
C {lab_pin.sym} 1420 1190 0 0 {name=l161 lab=vdd}
C {lab_pin.sym} 1380 1220 0 0 {name=l162 lab=a7}
C {lab_pin.sym} 1420 1250 0 0 {name=l163 lab=vdd}
C {lab_pin.sym} 1420 1220 0 0 {name=l164 lab=vdd}
C {pfet.sym} 1400 1330 0 0 {name=NCB7 model=pmos_lvt nfin=11}
C {lab_pin.sym} 1420 1300 0 0 {name=l165 lab=vdd}
C {lab_pin.sym} 1380 1330 0 0 {name=l166 lab=b7}
C {lab_pin.sym} 1420 1360 0 0 {name=l167 lab=vdd}
C {lab_pin.sym} 1420 1330 0 0 {name=l168 lab=vdd}
C {pfet.sym} 1400 1440 0 0 {name=NA8P model=pmos_lvt nfin=1}
C {lab_pin.sym} 1420 1410 0 0 {name=l169 lab=vdd}
C {lab_pin.sym} 1380 1440 0 0 {name=l170 lab=a7}
C {lab_pin.sym} 1420 1470 0 0 {name=l171 lab=a8}
C {lab_pin.sym} 1420 1440 0 0 {name=l172 lab=vdd}
C {nfet.sym} 1400 1550 0 0 {name=NA8N model=nmos_lvt nfin=1}
C {lab_pin.sym} 1420 1520 0 0 {name=l173 lab=a8}
C {lab_pin.sym} 1380 1550 0 0 {name=l174 lab=a7}
C {lab_pin.sym} 1420 1580 0 0 {name=l175 lab=vss}
C {lab_pin.sym} 1420 1550 0 0 {name=l176 lab=vss}
C {pfet.sym} 1400 1660 0 0 {name=NB8P model=pmos_lvt nfin=1}
C {lab_pin.sym} 1420 1630 0 0 {name=l177 lab=vdd}
C {lab_pin.sym} 1380 1660 0 0 {name=l178 lab=b7}
C {lab_pin.sym} 1420 1690 0 0 {name=l179 lab=b8}
C {lab_pin.sym} 1420 1660 0 0 {name=l180 lab=vdd}
C {nfet.sym} 1400 1770 0 0 {name=NB8N model=nmos_lvt nfin=1}
C {lab_pin.sym} 1420 1740 0 0 {name=l181 lab=b8}
C {lab_pin.sym} 1380 1770 0 0 {name=l182 lab=b7}
C {lab_pin.sym} 1420 1800 0 0 {name=l183 lab=vss}
C {lab_pin.sym} 1420 1770 0 0 {name=l184 lab=vss}
C {nfet.sym} 1400 1880 0 0 {name=NCA8 model=nmos_lvt nfin=10}
C {lab_pin.sym} 1420 1850 0 0 {name=l185 lab=vss}
C {lab_pin.sym} 1380 1880 0 0 {name=l186 lab=a8}
C {lab_pin.sym} 1420 1910 0 0 {name=l187 lab=vss}
C {lab_pin.sym} 1420 1880 0 0 {name=l188 lab=vss}
C {nfet.sym} 1400 1990 0 0 {name=NCB8 model=nmos_lvt nfin=10}
C {lab_pin.sym} 1420 1960 0 0 {name=l189 lab=vss}
C {lab_pin.sym} 1380 1990 0 0 {name=l190 lab=b8}
C {lab_pin.sym} 1420 2020 0 0 {name=l191 lab=vss}
C {lab_pin.sym} 1420 1990 0 0 {name=l192 lab=vss}
C {pfet.sym} 1400 2100 0 0 {name=NA9P model=pmos_lvt nfin=1}
C {lab_pin.sym} 1420 2070 0 0 {name=l193 lab=vdd}
C {lab_pin.sym} 1380 2100 0 0 {name=l194 lab=a8}
C {lab_pin.sym} 1420 2130 0 0 {name=l195 lab=a9}
C {lab_pin.sym} 1420 2100 0 0 {name=l196 lab=vdd}
C {nfet.sym} 1400 2210 0 0 {name=NA9N model=nmos_lvt nfin=1}
C {lab_pin.sym} 1420 2180 0 0 {name=l197 lab=a9}
C {lab_pin.sym} 1380 2210 0 0 {name=l198 lab=a8}
C {lab_pin.sym} 1420 2240 0 0 {name=l199 lab=vss}
C {lab_pin.sym} 1420 2210 0 0 {name=l200 lab=vss}
C {pfet.sym} 1400 2320 0 0 {name=NB9P model=pmos_lvt nfin=1}
C {lab_pin.sym} 1420 2290 0 0 {name=l201 lab=vdd}
C {lab_pin.sym} 1380 2320 0 0 {name=l202 lab=b8}
C {lab_pin.sym} 1420 2350 0 0 {name=l203 lab=b9}
C {lab_pin.sym} 1420 2320 0 0 {name=l204 lab=vdd}
C {nfet.sym} 1400 2430 0 0 {name=NB9N model=nmos_lvt nfin=1}
C {lab_pin.sym} 1420 2400 0 0 {name=l205 lab=b9}
C {lab_pin.sym} 1380 2430 0 0 {name=l206 lab=b8}
C {lab_pin.sym} 1420 2460 0 0 {name=l207 lab=vss}
C {lab_pin.sym} 1420 2430 0 0 {name=l208 lab=vss}
C {nfet.sym} 1400 2540 0 0 {name=NCA9 model=nmos_lvt nfin=8}
C {lab_pin.sym} 1420 2510 0 0 {name=l209 lab=a9}
C {lab_pin.sym} 1380 2540 0 0 {name=l210 lab=vss}
C {lab_pin.sym} 1420 2570 0 0 {name=l211 lab=vss}
C {lab_pin.sym} 1420 2540 0 0 {name=l212 lab=vss}
C {nfet.sym} 1400 2650 0 0 {name=NCB9 model=nmos_lvt nfin=8}
C {lab_pin.sym} 1420 2620 0 0 {name=l213 lab=b9}
C {lab_pin.sym} 1380 2650 0 0 {name=l214 lab=vss}
C {lab_pin.sym} 1420 2680 0 0 {name=l215 lab=vss}
C {lab_pin.sym} 1420 2650 0 0 {name=l216 lab=vss}
C {pfet.sym} 1400 2760 0 0 {name=NA10P model=pmos_lvt nfin=1}
C {lab_pin.sym} 1420 2730 0 0 {name=l217 lab=vdd}
C {lab_pin.sym} 1380 2760 0 0 {name=l218 lab=a9}
C {lab_pin.sym} 1420 2790 0 0 {name=l219 lab=a10}
C {lab_pin.sym} 1420 2760 0 0 {name=l220 lab=vdd}
C {nfet.sym} 1400 2870 0 0 {name=NA10N model=nmos_lvt nfin=1}
C {lab_pin.sym} 1420 2840 0 0 {name=l221 lab=a10}
C {lab_pin.sym} 1380 2870 0 0 {name=l222 lab=a9}
C {lab_pin.sym} 1420 2900 0 0 {name=l223 lab=vss}
C {lab_pin.sym} 1420 2870 0 0 {name=l224 lab=vss}
C {pfet.sym} 1400 2980 0 0 {name=NB10P model=pmos_lvt nfin=1}
C {lab_pin.sym} 1420 2950 0 0 {name=l225 lab=vdd}
C {lab_pin.sym} 1380 2980 0 0 {name=l226 lab=b9}
C {lab_pin.sym} 1420 3010 0 0 {name=l227 lab=b10}
C {lab_pin.sym} 1420 2980 0 0 {name=l228 lab=vdd}
C {nfet.sym} 1400 3090 0 0 {name=NB10N model=nmos_lvt nfin=1}
C {lab_pin.sym} 1420 3060 0 0 {name=l229 lab=b10}
C {lab_pin.sym} 1380 3090 0 0 {name=l230 lab=b9}
C {lab_pin.sym} 1420 3120 0 0 {name=l231 lab=vss}
C {lab_pin.sym} 1420 3090 0 0 {name=l232 lab=vss}
C {pfet.sym} 1400 3200 0 0 {name=NCA10 model=pmos_lvt nfin=7}
C {lab_pin.sym} 1420 3170 0 0 {name=l233 lab=vdd}
C {lab_pin.sym} 1380 3200 0 0 {name=l234 lab=vdd}
C {lab_pin.sym} 1420 3230 0 0 {name=l235 lab=a10}
C {lab_pin.sym} 1420 3200 0 0 {name=l236 lab=vdd}
C {pfet.sym} 1400 3310 0 0 {name=NCB10 model=pmos_lvt nfin=7}
C {lab_pin.sym} 1420 3280 0 0 {name=l237 lab=vdd}
C {lab_pin.sym} 1380 3310 0 0 {name=l238 lab=vdd}
C {lab_pin.sym} 1420 3340 0 0 {name=l239 lab=b10}
C {lab_pin.sym} 1420 3310 0 0 {name=l240 lab=vdd}
C {pfet.sym} 1400 3420 0 0 {name=NA11P model=pmos_lvt nfin=1}
C {lab_pin.sym} 1420 3390 0 0 {name=l241 lab=vdd}
C {lab_pin.sym} 1380 3420 0 0 {name=l242 lab=a10}
C {lab_pin.sym} 1420 3450 0 0 {name=l243 lab=a11}
C {lab_pin.sym} 1420 3420 0 0 {name=l244 lab=vdd}
C {nfet.sym} 1400 3530 0 0 {name=NA11N model=nmos_lvt nfin=1}
C {lab_pin.sym} 1420 3500 0 0 {name=l245 lab=a11}
C {lab_pin.sym} 1380 3530 0 0 {name=l246 lab=a10}
C {lab_pin.sym} 1420 3560 0 0 {name=l247 lab=vss}
C {lab_pin.sym} 1420 3530 0 0 {name=l248 lab=vss}
C {pfet.sym} 1400 3640 0 0 {name=NB11P model=pmos_lvt nfin=1}
C {lab_pin.sym} 1420 3610 0 0 {name=l249 lab=vdd}
C {lab_pin.sym} 1380 3640 0 0 {name=l250 lab=b10}
C {lab_pin.sym} 1420 3670 0 0 {name=l251 lab=b11}
C {lab_pin.sym} 1420 3640 0 0 {name=l252 lab=vdd}
C {nfet.sym} 1400 3750 0 0 {name=NB11N model=nmos_lvt nfin=1}
C {lab_pin.sym} 1420 3720 0 0 {name=l253 lab=b11}
C {lab_pin.sym} 1380 3750 0 0 {name=l254 lab=b10}
C {lab_pin.sym} 1420 3780 0 0 {name=l255 lab=vss}
C {lab_pin.sym} 1420 3750 0 0 {name=l256 lab=vss}
C {pfet.sym} 1400 3860 0 0 {name=NCA11 model=pmos_lvt nfin=7}
C {lab_pin.sym} 1420 3830 0 0 {name=l257 lab=vdd}
C {lab_pin.sym} 1380 3860 0 0 {name=l258 lab=vdd}
C {lab_pin.sym} 1420 3890 0 0 {name=l259 lab=a11}
C {lab_pin.sym} 1420 3860 0 0 {name=l260 lab=vdd}
C {pfet.sym} 1400 3970 0 0 {name=NCB11 model=pmos_lvt nfin=7}
C {lab_pin.sym} 1420 3940 0 0 {name=l261 lab=vdd}
C {lab_pin.sym} 1380 3970 0 0 {name=l262 lab=vdd}
C {lab_pin.sym} 1420 4000 0 0 {name=l263 lab=b11}
C {lab_pin.sym} 1420 3970 0 0 {name=l264 lab=vdd}
C {pfet.sym} 1400 4080 0 0 {name=NA12P model=pmos_lvt nfin=1}
C {lab_pin.sym} 1420 4050 0 0 {name=l265 lab=vdd}
C {lab_pin.sym} 1380 4080 0 0 {name=l266 lab=a11}
C {lab_pin.sym} 1420 4110 0 0 {name=l267 lab=a12}
C {lab_pin.sym} 1420 4080 0 0 {name=l268 lab=vdd}
C {nfet.sym} 1400 4190 0 0 {name=NA12N model=nmos_lvt nfin=1}
C {lab_pin.sym} 1420 4160 0 0 {name=l269 lab=a12}
C {lab_pin.sym} 1380 4190 0 0 {name=l270 lab=a11}
C {lab_pin.sym} 1420 4220 0 0 {name=l271 lab=vss}
C {lab_pin.sym} 1420 4190 0 0 {name=l272 lab=vss}
C {pfet.sym} 1400 4300 0 0 {name=NB12P model=pmos_lvt nfin=1}
C {lab_pin.sym} 1420 4270 0 0 {name=l273 lab=vdd}
C {lab_pin.sym} 1380 4300 0 0 {name=l274 lab=b11}
C {lab_pin.sym} 1420 4330 0 0 {name=l275 lab=b12}
C {lab_pin.sym} 1420 4300 0 0 {name=l276 lab=vdd}
C {nfet.sym} 1400 4410 0 0 {name=NB12N model=nmos_lvt nfin=1}
C {lab_pin.sym} 1420 4380 0 0 {name=l277 lab=b12}
C {lab_pin.sym} 1380 4410 0 0 {name=l278 lab=b11}
C {lab_pin.sym} 1420 4440 0 0 {name=l279 lab=vss}
C {lab_pin.sym} 1420 4410 0 0 {name=l280 lab=vss}
C {nfet.sym} 1400 4520 0 0 {name=NCA12 model=nmos_lvt nfin=8}
C {lab_pin.sym} 1420 4490 0 0 {name=l281 lab=a12}
C {lab_pin.sym} 1380 4520 0 0 {name=l282 lab=vss}
C {lab_pin.sym} 1420 4550 0 0 {name=l283 lab=vss}
C {lab_pin.sym} 1420 4520 0 0 {name=l284 lab=vss}
C {nfet.sym} 1400 4630 0 0 {name=NCB12 model=nmos_lvt nfin=8}
C {lab_pin.sym} 1420 4600 0 0 {name=l285 lab=b12}
C {lab_pin.sym} 1380 4630 0 0 {name=l286 lab=vss}
C {lab_pin.sym} 1420 4660 0 0 {name=l287 lab=vss}
C {lab_pin.sym} 1420 4630 0 0 {name=l288 lab=vss}
C {pfet.sym} 1400 4740 0 0 {name=NA13P model=pmos_lvt nfin=1}
C {lab_pin.sym} 1420 4710 0 0 {name=l289 lab=vdd}
C {lab_pin.sym} 1380 4740 0 0 {name=l290 lab=a12}
C {lab_pin.sym} 1420 4770 0 0 {name=l291 lab=a13}
C {lab_pin.sym} 1420 4740 0 0 {name=l292 lab=vdd}
C {nfet.sym} 1400 4850 0 0 {name=NA13N model=nmos_lvt nfin=1}
C {lab_pin.sym} 1420 4820 0 0 {name=l293 lab=a13}
C {lab_pin.sym} 1380 4850 0 0 {name=l294 lab=a12}
C {lab_pin.sym} 1420 4880 0 0 {name=l295 lab=vss}
C {lab_pin.sym} 1420 4850 0 0 {name=l296 lab=vss}
C {pfet.sym} 1400 4960 0 0 {name=NB13P model=pmos_lvt nfin=1}
C {lab_pin.sym} 1420 4930 0 0 {name=l297 lab=vdd}
C {lab_pin.sym} 1380 4960 0 0 {name=l298 lab=b12}
C {lab_pin.sym} 1420 4990 0 0 {name=l299 lab=b13}
C {lab_pin.sym} 1420 4960 0 0 {name=l300 lab=vdd}
C {nfet.sym} 1400 5070 0 0 {name=NB13N model=nmos_lvt nfin=1}
C {lab_pin.sym} 1420 5040 0 0 {name=l301 lab=b13}
C {lab_pin.sym} 1380 5070 0 0 {name=l302 lab=b12}
C {lab_pin.sym} 1420 5100 0 0 {name=l303 lab=vss}
C {lab_pin.sym} 1420 5070 0 0 {name=l304 lab=vss}
T {Output stage} 2100 -800 0 0 0.3 0.3 {}
L 4 2100 -770 2600 -770 {}
C {pfet.sym} 2300 -650 0 0 {name=NA14P model=pmos_lvt nfin=3}
C {lab_pin.sym} 2320 -680 0 0 {name=l305 lab=vdd}
C {lab_pin.sym} 2280 -650 0 0 {name=l306 lab=a13}
C {lab_pin.sym} 2320 -620 0 0 {name=l307 lab=outp}
C {lab_pin.sym} 2320 -650 0 0 {name=l308 lab=vdd}
C {nfet.sym} 2300 -540 0 0 {name=NA14N model=nmos_lvt nfin=3}
C {lab_pin.sym} 2320 -570 0 0 {name=l309 lab=outp}
C {lab_pin.sym} 2280 -540 0 0 {name=l310 lab=a13}
C {lab_pin.sym} 2320 -510 0 0 {name=l311 lab=vss}
C {lab_pin.sym} 2320 -540 0 0 {name=l312 lab=vss}
C {pfet.sym} 2300 -430 0 0 {name=NB14P model=pmos_lvt nfin=3}
C {lab_pin.sym} 2320 -460 0 0 {name=l313 lab=vdd}
C {lab_pin.sym} 2280 -430 0 0 {name=l314 lab=b13}
C {lab_pin.sym} 2320 -400 0 0 {name=l315 lab=outn}
C {lab_pin.sym} 2320 -430 0 0 {name=l316 lab=vdd}
C {nfet.sym} 2300 -320 0 0 {name=NB14N model=nmos_lvt nfin=3}
C {lab_pin.sym} 2320 -350 0 0 {name=l317 lab=outn}
C {lab_pin.sym} 2280 -320 0 0 {name=l318 lab=b13}
C {lab_pin.sym} 2320 -290 0 0 {name=l319 lab=vss}
C {lab_pin.sym} 2320 -320 0 0 {name=l320 lab=vss}
C {pfet.sym} 2300 -210 0 0 {name=NKA14P model=pmos_lvt nfin=1}
C {lab_pin.sym} 2320 -240 0 0 {name=l321 lab=vdd}
C {lab_pin.sym} 2280 -210 0 0 {name=l322 lab=outp}
C {lab_pin.sym} 2320 -180 0 0 {name=l323 lab=outn}
C {lab_pin.sym} 2320 -210 0 0 {name=l324 lab=vdd}
C {nfet.sym} 2300 -100 0 0 {name=NKA14N model=nmos_lvt nfin=1}
C {lab_pin.sym} 2320 -130 0 0 {name=l325 lab=outn}
C {lab_pin.sym} 2280 -100 0 0 {name=l326 lab=outp}
C {lab_pin.sym} 2320 -70 0 0 {name=l327 lab=vss}
C {lab_pin.sym} 2320 -100 0 0 {name=l328 lab=vss}
C {pfet.sym} 2300 10 0 0 {name=NKB14P model=pmos_lvt nfin=1}
C {lab_pin.sym} 2320 -20 0 0 {name=l329 lab=vdd}
C {lab_pin.sym} 2280 10 0 0 {name=l330 lab=outn}
C {lab_pin.sym} 2320 40 0 0 {name=l331 lab=outp}
C {lab_pin.sym} 2320 10 0 0 {name=l332 lab=vdd}
C {nfet.sym} 2300 120 0 0 {name=NKB14N model=nmos_lvt nfin=1}
C {lab_pin.sym} 2320 90 0 0 {name=l333 lab=outp}
C {lab_pin.sym} 2280 120 0 0 {name=l334 lab=outn}
C {lab_pin.sym} 2320 150 0 0 {name=l335 lab=vss}
C {lab_pin.sym} 2320 120 0 0 {name=l336 lab=vss}
T {Switched loads} 3000 -800 0 0 0.3 0.3 {}
L 4 3000 -770 3500 -770 {}
T {Bits 0 to 2 load a1 and a2 and bit 3 loads a3 and a4, so no node slows under the whole range.} 3000 -750 0 0 0.2 0.2 {}
T {Each NMOS load is switched through its source and drain, which keeps the step nearly flat over corners.} 3000 -728 0 0 0.2 0.2 {}
C {nfet.sym} 3200 -606 0 0 {name=NLA10 model=nmos_lvt nfin=7}
C {lab_pin.sym} 3220 -636 0 0 {name=l337 lab=dskb0}
C {lab_pin.sym} 3180 -606 0 0 {name=l338 lab=a1}
C {lab_pin.sym} 3220 -576 0 0 {name=l339 lab=dskb0}
C {lab_pin.sym} 3220 -606 0 0 {name=l340 lab=vss}
C {nfet.sym} 3200 -496 0 0 {name=NLB10 model=nmos_lvt nfin=7}
C {lab_pin.sym} 3220 -526 0 0 {name=l341 lab=dskb0}
C {lab_pin.sym} 3180 -496 0 0 {name=l342 lab=b1}
C {lab_pin.sym} 3220 -466 0 0 {name=l343 lab=dskb0}
C {lab_pin.sym} 3220 -496 0 0 {name=l344 lab=vss}
C {nfet.sym} 3200 -386 0 0 {name=NLA20 model=nmos_lvt nfin=7}
C {lab_pin.sym} 3220 -416 0 0 {name=l345 lab=dskb0}
C {lab_pin.sym} 3180 -386 0 0 {name=l346 lab=a2}
C {lab_pin.sym} 3220 -356 0 0 {name=l347 lab=dskb0}
C {lab_pin.sym} 3220 -386 0 0 {name=l348 lab=vss}
C {nfet.sym} 3200 -276 0 0 {name=NLB20 model=nmos_lvt nfin=7}
C {lab_pin.sym} 3220 -306 0 0 {name=l349 lab=dskb0}
C {lab_pin.sym} 3180 -276 0 0 {name=l350 lab=b2}
C {lab_pin.sym} 3220 -246 0 0 {name=l351 lab=dskb0}
C {lab_pin.sym} 3220 -276 0 0 {name=l352 lab=vss}
C {nfet.sym} 3200 -166 0 0 {name=NLA11 model=nmos_lvt nfin=14}
C {lab_pin.sym} 3220 -196 0 0 {name=l353 lab=dskb1}
C {lab_pin.sym} 3180 -166 0 0 {name=l354 lab=a1}
C {lab_pin.sym} 3220 -136 0 0 {name=l355 lab=dskb1}
C {lab_pin.sym} 3220 -166 0 0 {name=l356 lab=vss}
C {nfet.sym} 3200 -56 0 0 {name=NLB11 model=nmos_lvt nfin=14}
C {lab_pin.sym} 3220 -86 0 0 {name=l357 lab=dskb1}
C {lab_pin.sym} 3180 -56 0 0 {name=l358 lab=b1}
C {lab_pin.sym} 3220 -26 0 0 {name=l359 lab=dskb1}
C {lab_pin.sym} 3220 -56 0 0 {name=l360 lab=vss}
C {nfet.sym} 3200 54 0 0 {name=NLA21 model=nmos_lvt nfin=14}
C {lab_pin.sym} 3220 24 0 0 {name=l361 lab=dskb1}
C {lab_pin.sym} 3180 54 0 0 {name=l362 lab=a2}
C {lab_pin.sym} 3220 84 0 0 {name=l363 lab=dskb1}
C {lab_pin.sym} 3220 54 0 0 {name=l364 lab=vss}
C {nfet.sym} 3200 164 0 0 {name=NLB21 model=nmos_lvt nfin=14}
C {lab_pin.sym} 3220 134 0 0 {name=l365 lab=dskb1}
C {lab_pin.sym} 3180 164 0 0 {name=l366 lab=b2}
C {lab_pin.sym} 3220 194 0 0 {name=l367 lab=dskb1}
C {lab_pin.sym} 3220 164 0 0 {name=l368 lab=vss}
C {nfet.sym} 3200 274 0 0 {name=NLA12 model=nmos_lvt nfin=28}
C {lab_pin.sym} 3220 244 0 0 {name=l369 lab=dskb2}
C {lab_pin.sym} 3180 274 0 0 {name=l370 lab=a1}
C {lab_pin.sym} 3220 304 0 0 {name=l371 lab=dskb2}
C {lab_pin.sym} 3220 274 0 0 {name=l372 lab=vss}
C {nfet.sym} 3200 384 0 0 {name=NLB12 model=nmos_lvt nfin=28}
C {lab_pin.sym} 3220 354 0 0 {name=l373 lab=dskb2}
C {lab_pin.sym} 3180 384 0 0 {name=l374 lab=b1}
C {lab_pin.sym} 3220 414 0 0 {name=l375 lab=dskb2}
C {lab_pin.sym} 3220 384 0 0 {name=l376 lab=vss}
C {nfet.sym} 3200 494 0 0 {name=NLA22 model=nmos_lvt nfin=28}
C {lab_pin.sym} 3220 464 0 0 {name=l377 lab=dskb2}
C {lab_pin.sym} 3180 494 0 0 {name=l378 lab=a2}
C {lab_pin.sym} 3220 524 0 0 {name=l379 lab=dskb2}
C {lab_pin.sym} 3220 494 0 0 {name=l380 lab=vss}
C {nfet.sym} 3200 604 0 0 {name=NLB22 model=nmos_lvt nfin=28}
C {lab_pin.sym} 3220 574 0 0 {name=l381 lab=dskb2}
C {lab_pin.sym} 3180 604 0 0 {name=l382 lab=b2}
C {lab_pin.sym} 3220 634 0 0 {name=l383 lab=dskb2}
C {lab_pin.sym} 3220 604 0 0 {name=l384 lab=vss}
C {nfet.sym} 3200 714 0 0 {name=NLA33 model=nmos_lvt nfin=56}
C {lab_pin.sym} 3220 684 0 0 {name=l385 lab=dskb3}
C {lab_pin.sym} 3180 714 0 0 {name=l386 lab=a3}
C {lab_pin.sym} 3220 744 0 0 {name=l387 lab=dskb3}
C {lab_pin.sym} 3220 714 0 0 {name=l388 lab=vss}
C {nfet.sym} 3200 824 0 0 {name=NLB33 model=nmos_lvt nfin=56}
C {lab_pin.sym} 3220 794 0 0 {name=l389 lab=dskb3}
C {lab_pin.sym} 3180 824 0 0 {name=l390 lab=b3}
C {lab_pin.sym} 3220 854 0 0 {name=l391 lab=dskb3}
C {lab_pin.sym} 3220 824 0 0 {name=l392 lab=vss}
C {nfet.sym} 3200 934 0 0 {name=NLA43 model=nmos_lvt nfin=56}
C {lab_pin.sym} 3220 904 0 0 {name=l393 lab=dskb3}
C {lab_pin.sym} 3180 934 0 0 {name=l394 lab=a4}
C {lab_pin.sym} 3220 964 0 0 {name=l395 lab=dskb3}
C {lab_pin.sym} 3220 934 0 0 {name=l396 lab=vss}
C {nfet.sym} 3200 1044 0 0 {name=NLB43 model=nmos_lvt nfin=56}
C {lab_pin.sym} 3220 1014 0 0 {name=l397 lab=dskb3}
C {lab_pin.sym} 3180 1044 0 0 {name=l398 lab=b4}
C {lab_pin.sym} 3220 1074 0 0 {name=l399 lab=dskb3}
C {lab_pin.sym} 3220 1044 0 0 {name=l400 lab=vss}
T {Code inverters} 3900 -800 0 0 0.3 0.3 {}
L 4 3900 -770 4400 -770 {}
C {pfet.sym} 4100 -650 0 0 {name=ND0P model=pmos_lvt nfin=2}
C {lab_pin.sym} 4120 -680 0 0 {name=l401 lab=vdd}
C {lab_pin.sym} 4080 -650 0 0 {name=l402 lab=dsk0}
C {lab_pin.sym} 4120 -620 0 0 {name=l403 lab=dskb0}
C {lab_pin.sym} 4120 -650 0 0 {name=l404 lab=vdd}
C {nfet.sym} 4100 -540 0 0 {name=ND0N model=nmos_lvt nfin=2}
C {lab_pin.sym} 4120 -570 0 0 {name=l405 lab=dskb0}
C {lab_pin.sym} 4080 -540 0 0 {name=l406 lab=dsk0}
C {lab_pin.sym} 4120 -510 0 0 {name=l407 lab=vss}
C {lab_pin.sym} 4120 -540 0 0 {name=l408 lab=vss}
C {pfet.sym} 4100 -430 0 0 {name=ND1P model=pmos_lvt nfin=2}
C {lab_pin.sym} 4120 -460 0 0 {name=l409 lab=vdd}
C {lab_pin.sym} 4080 -430 0 0 {name=l410 lab=dsk1}
C {lab_pin.sym} 4120 -400 0 0 {name=l411 lab=dskb1}
C {lab_pin.sym} 4120 -430 0 0 {name=l412 lab=vdd}
C {nfet.sym} 4100 -320 0 0 {name=ND1N model=nmos_lvt nfin=2}
C {lab_pin.sym} 4120 -350 0 0 {name=l413 lab=dskb1}
C {lab_pin.sym} 4080 -320 0 0 {name=l414 lab=dsk1}
C {lab_pin.sym} 4120 -290 0 0 {name=l415 lab=vss}
C {lab_pin.sym} 4120 -320 0 0 {name=l416 lab=vss}
C {pfet.sym} 4100 -210 0 0 {name=ND2P model=pmos_lvt nfin=2}
C {lab_pin.sym} 4120 -240 0 0 {name=l417 lab=vdd}
C {lab_pin.sym} 4080 -210 0 0 {name=l418 lab=dsk2}
C {lab_pin.sym} 4120 -180 0 0 {name=l419 lab=dskb2}
C {lab_pin.sym} 4120 -210 0 0 {name=l420 lab=vdd}
C {nfet.sym} 4100 -100 0 0 {name=ND2N model=nmos_lvt nfin=2}
C {lab_pin.sym} 4120 -130 0 0 {name=l421 lab=dskb2}
C {lab_pin.sym} 4080 -100 0 0 {name=l422 lab=dsk2}
C {lab_pin.sym} 4120 -70 0 0 {name=l423 lab=vss}
C {lab_pin.sym} 4120 -100 0 0 {name=l424 lab=vss}
C {pfet.sym} 4100 10 0 0 {name=ND3P model=pmos_lvt nfin=2}
C {lab_pin.sym} 4120 -20 0 0 {name=l425 lab=vdd}
C {lab_pin.sym} 4080 10 0 0 {name=l426 lab=dsk3}
C {lab_pin.sym} 4120 40 0 0 {name=l427 lab=dskb3}
C {lab_pin.sym} 4120 10 0 0 {name=l428 lab=vdd}
C {nfet.sym} 4100 120 0 0 {name=ND3N model=nmos_lvt nfin=2}
C {lab_pin.sym} 4120 90 0 0 {name=l429 lab=dskb3}
C {lab_pin.sym} 4080 120 0 0 {name=l430 lab=dsk3}
C {lab_pin.sym} 4120 150 0 0 {name=l431 lab=vss}
C {lab_pin.sym} 4120 120 0 0 {name=l432 lab=vss}
