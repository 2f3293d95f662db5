v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dly_fine.sch: switched gate loads on the tap inverters} -400 -400 0 0 0.3 0.3 {}
T {select complements} -40 -80 0 0 0.25 0.25 {}
T {inverters} 380 -80 0 0 0.25 0.25 {}
T {4 fins: buffers the coarse mux from the loaded pair} 480 -10 0 0 0.2 0.2 {}
T {10 fins: seven steps just under one tap} 480 190 0 0 0.2 0.2 {}
T {10 fins: seven steps just under one tap} 480 390 0 0 0.2 0.2 {}
T {restoring stages: clkbuf sees one edge at every code} 480 590 0 0 0.2 0.2 {}
T {6 fins: light load on d keeps seven steps under a tap hot and fast} 480 790 0 0 0.2 0.2 {}
T {11 up, 13 down: drives the clkbuf input gate, uneven so the pair takes off high time, not adds it} 480 990 0 0 0.2 0.2 {}
T {loads on b, one unit per code weight} 800 -80 0 0 0.25 0.25 {}
T {3+3 fins on a net of its own: tracks the tap wire} 900 190 0 0 0.2 0.2 {}
T {loads on c, one unit per code weight} 1640 -80 0 0 0.25 0.25 {}
T {3+3 fins on a net of its own: tracks the tap wire} 1740 190 0 0 0.2 0.2 {}
C {ipin.sym} -380 -300 0 0 {name=p1 lab=in}
C {ipin.sym} -380 -260 0 0 {name=p2 lab=c0}
C {ipin.sym} -380 -220 0 0 {name=p3 lab=c1}
C {ipin.sym} -380 -180 0 0 {name=p4 lab=c2}
C {opin.sym} -380 -140 0 0 {name=p5 lab=out}
C {iopin.sym} -380 -100 0 0 {name=p6 lab=vdd}
C {iopin.sym} -380 -60 0 0 {name=p7 lab=vss}
C {pfet.sym} 0 0 0 0 {name=Nsel0p model=pmos_lvt nfin=1}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=c0}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=c0b}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {nfet.sym} 0 100 0 0 {name=Nsel0n model=nmos_lvt nfin=1}
C {lab_pin.sym} 20 70 0 0 {name=l5 lab=c0b}
C {lab_pin.sym} -20 100 0 0 {name=l6 lab=c0}
C {lab_pin.sym} 20 130 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 100 0 0 {name=l8 lab=vss}
C {pfet.sym} 0 200 0 0 {name=Nsel1p model=pmos_lvt nfin=1}
C {lab_pin.sym} 20 170 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} -20 200 0 0 {name=l10 lab=c1}
C {lab_pin.sym} 20 230 0 0 {name=l11 lab=c1b}
C {lab_pin.sym} 20 200 0 0 {name=l12 lab=vdd}
C {nfet.sym} 0 300 0 0 {name=Nsel1n model=nmos_lvt nfin=1}
C {lab_pin.sym} 20 270 0 0 {name=l13 lab=c1b}
C {lab_pin.sym} -20 300 0 0 {name=l14 lab=c1}
C {lab_pin.sym} 20 330 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 20 300 0 0 {name=l16 lab=vss}
C {pfet.sym} 0 400 0 0 {name=Nsel2p model=pmos_lvt nfin=1}
C {lab_pin.sym} 20 370 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} -20 400 0 0 {name=l18 lab=c2}
C {lab_pin.sym} 20 430 0 0 {name=l19 lab=c2b}
C {lab_pin.sym} 20 400 0 0 {name=l20 lab=vdd}
C {nfet.sym} 0 500 0 0 {name=Nsel2n model=nmos_lvt nfin=1}
C {lab_pin.sym} 20 470 0 0 {name=l21 lab=c2b}
C {lab_pin.sym} -20 500 0 0 {name=l22 lab=c2}
C {lab_pin.sym} 20 530 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 20 500 0 0 {name=l24 lab=vss}
C {pfet.sym} 420 0 0 0 {name=Nf0p model=pmos_lvt nfin=4}
C {lab_pin.sym} 440 -30 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 400 0 0 0 {name=l26 lab=in}
C {lab_pin.sym} 440 30 0 0 {name=l27 lab=a}
C {lab_pin.sym} 440 0 0 0 {name=l28 lab=vdd}
C {nfet.sym} 420 100 0 0 {name=Nf0n model=nmos_lvt nfin=4}
C {lab_pin.sym} 440 70 0 0 {name=l29 lab=a}
C {lab_pin.sym} 400 100 0 0 {name=l30 lab=in}
C {lab_pin.sym} 440 130 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 440 100 0 0 {name=l32 lab=vss}
C {pfet.sym} 420 200 0 0 {name=Nf1p model=pmos_lvt nfin=10}
C {lab_pin.sym} 440 170 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 400 200 0 0 {name=l34 lab=a}
C {lab_pin.sym} 440 230 0 0 {name=l35 lab=b}
C {lab_pin.sym} 440 200 0 0 {name=l36 lab=vdd}
C {nfet.sym} 420 300 0 0 {name=Nf1n model=nmos_lvt nfin=10}
C {lab_pin.sym} 440 270 0 0 {name=l37 lab=b}
C {lab_pin.sym} 400 300 0 0 {name=l38 lab=a}
C {lab_pin.sym} 440 330 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 440 300 0 0 {name=l40 lab=vss}
C {pfet.sym} 420 400 0 0 {name=Nf2p model=pmos_lvt nfin=10}
C {lab_pin.sym} 440 370 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 400 400 0 0 {name=l42 lab=b}
C {lab_pin.sym} 440 430 0 0 {name=l43 lab=c}
C {lab_pin.sym} 440 400 0 0 {name=l44 lab=vdd}
C {nfet.sym} 420 500 0 0 {name=Nf2n model=nmos_lvt nfin=10}
C {lab_pin.sym} 440 470 0 0 {name=l45 lab=c}
C {lab_pin.sym} 400 500 0 0 {name=l46 lab=b}
C {lab_pin.sym} 440 530 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 440 500 0 0 {name=l48 lab=vss}
C {pfet.sym} 420 600 0 0 {name=Nf3p model=pmos_lvt nfin=8}
C {lab_pin.sym} 440 570 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 400 600 0 0 {name=l50 lab=c}
C {lab_pin.sym} 440 630 0 0 {name=l51 lab=d}
C {lab_pin.sym} 440 600 0 0 {name=l52 lab=vdd}
C {nfet.sym} 420 700 0 0 {name=Nf3n model=nmos_lvt nfin=8}
C {lab_pin.sym} 440 670 0 0 {name=l53 lab=d}
C {lab_pin.sym} 400 700 0 0 {name=l54 lab=c}
C {lab_pin.sym} 440 730 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 440 700 0 0 {name=l56 lab=vss}
C {pfet.sym} 420 800 0 0 {name=Nf4p model=pmos_lvt nfin=6}
C {lab_pin.sym} 440 770 0 0 {name=l281 lab=vdd}
C {lab_pin.sym} 400 800 0 0 {name=l282 lab=d}
C {lab_pin.sym} 440 830 0 0 {name=l283 lab=e}
C {lab_pin.sym} 440 800 0 0 {name=l284 lab=vdd}
C {nfet.sym} 420 900 0 0 {name=Nf4n model=nmos_lvt nfin=6}
C {lab_pin.sym} 440 870 0 0 {name=l285 lab=e}
C {lab_pin.sym} 400 900 0 0 {name=l286 lab=d}
C {lab_pin.sym} 440 930 0 0 {name=l287 lab=vss}
C {lab_pin.sym} 440 900 0 0 {name=l288 lab=vss}
C {pfet.sym} 420 1000 0 0 {name=Nf5p model=pmos_lvt nfin=11}
C {lab_pin.sym} 440 970 0 0 {name=l289 lab=vdd}
C {lab_pin.sym} 400 1000 0 0 {name=l290 lab=e}
C {lab_pin.sym} 440 1030 0 0 {name=l291 lab=out}
C {lab_pin.sym} 440 1000 0 0 {name=l292 lab=vdd}
C {nfet.sym} 420 1100 0 0 {name=Nf5n model=nmos_lvt nfin=13}
C {lab_pin.sym} 440 1070 0 0 {name=l293 lab=out}
C {lab_pin.sym} 400 1100 0 0 {name=l294 lab=e}
C {lab_pin.sym} 440 1130 0 0 {name=l295 lab=vss}
C {lab_pin.sym} 440 1100 0 0 {name=l296 lab=vss}
C {nfet.sym} 840 0 0 0 {name=Nb0_0sn model=nmos_lvt nfin=1}
C {lab_pin.sym} 860 -30 0 0 {name=l57 lab=b}
C {lab_pin.sym} 820 0 0 0 {name=l58 lab=c0}
C {lab_pin.sym} 860 30 0 0 {name=l59 lab=b0_0}
C {lab_pin.sym} 860 0 0 0 {name=l60 lab=vss}
C {pfet.sym} 840 100 0 0 {name=Nb0_0sp model=pmos_lvt nfin=1}
C {lab_pin.sym} 860 70 0 0 {name=l61 lab=b0_0}
C {lab_pin.sym} 820 100 0 0 {name=l62 lab=c0b}
C {lab_pin.sym} 860 130 0 0 {name=l63 lab=b}
C {lab_pin.sym} 860 100 0 0 {name=l64 lab=vdd}
C {nfet.sym} 840 200 0 0 {name=Nb0_0cn model=nmos_lvt nfin=3}
C {lab_pin.sym} 860 170 0 0 {name=l65 lab=vss}
C {lab_pin.sym} 820 200 0 0 {name=l66 lab=b0_0}
C {lab_pin.sym} 860 230 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 860 200 0 0 {name=l68 lab=vss}
C {pfet.sym} 840 300 0 0 {name=Nb0_0cp model=pmos_lvt nfin=3}
C {lab_pin.sym} 860 270 0 0 {name=l69 lab=vdd}
C {lab_pin.sym} 820 300 0 0 {name=l70 lab=b0_0}
C {lab_pin.sym} 860 330 0 0 {name=l71 lab=vdd}
C {lab_pin.sym} 860 300 0 0 {name=l72 lab=vdd}
C {nfet.sym} 840 400 0 0 {name=Nb1_0sn model=nmos_lvt nfin=1}
C {lab_pin.sym} 860 370 0 0 {name=l73 lab=b}
C {lab_pin.sym} 820 400 0 0 {name=l74 lab=c1}
C {lab_pin.sym} 860 430 0 0 {name=l75 lab=b1_0}
C {lab_pin.sym} 860 400 0 0 {name=l76 lab=vss}
C {pfet.sym} 840 500 0 0 {name=Nb1_0sp model=pmos_lvt nfin=1}
C {lab_pin.sym} 860 470 0 0 {name=l77 lab=b1_0}
C {lab_pin.sym} 820 500 0 0 {name=l78 lab=c1b}
C {lab_pin.sym} 860 530 0 0 {name=l79 lab=b}
C {lab_pin.sym} 860 500 0 0 {name=l80 lab=vdd}
C {nfet.sym} 840 600 0 0 {name=Nb1_0cn model=nmos_lvt nfin=3}
C {lab_pin.sym} 860 570 0 0 {name=l81 lab=vss}
C {lab_pin.sym} 820 600 0 0 {name=l82 lab=b1_0}
C {lab_pin.sym} 860 630 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 860 600 0 0 {name=l84 lab=vss}
C {pfet.sym} 840 700 0 0 {name=Nb1_0cp model=pmos_lvt nfin=3}
C {lab_pin.sym} 860 670 0 0 {name=l85 lab=vdd}
C {lab_pin.sym} 820 700 0 0 {name=l86 lab=b1_0}
C {lab_pin.sym} 860 730 0 0 {name=l87 lab=vdd}
C {lab_pin.sym} 860 700 0 0 {name=l88 lab=vdd}
C {nfet.sym} 840 800 0 0 {name=Nb1_1sn model=nmos_lvt nfin=1}
C {lab_pin.sym} 860 770 0 0 {name=l89 lab=b}
C {lab_pin.sym} 820 800 0 0 {name=l90 lab=c1}
C {lab_pin.sym} 860 830 0 0 {name=l91 lab=b1_1}
C {lab_pin.sym} 860 800 0 0 {name=l92 lab=vss}
C {pfet.sym} 840 900 0 0 {name=Nb1_1sp model=pmos_lvt nfin=1}
C {lab_pin.sym} 860 870 0 0 {name=l93 lab=b1_1}
C {lab_pin.sym} 820 900 0 0 {name=l94 lab=c1b}
C {lab_pin.sym} 860 930 0 0 {name=l95 lab=b}
C {lab_pin.sym} 860 900 0 0 {name=l96 lab=vdd}
C {nfet.sym} 840 1000 0 0 {name=Nb1_1cn model=nmos_lvt nfin=3}
C {lab_pin.sym} 860 970 0 0 {name=l97 lab=vss}
C {lab_pin.sym} 820 1000 0 0 {name=l98 lab=b1_1}
C {lab_pin.sym} 860 1030 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 860 1000 0 0 {name=l100 lab=vss}
C {pfet.sym} 840 1100 0 0 {name=Nb1_1cp model=pmos_lvt nfin=3}
C {lab_pin.sym} 860 1070 0 0 {name=l101 lab=vdd}
C {lab_pin.sym} 820 1100 0 0 {name=l102 lab=b1_1}
C {lab_pin.sym} 860 1130 0 0 {name=l103 lab=vdd}
C {lab_pin.sym} 860 1100 0 0 {name=l104 lab=vdd}
C {nfet.sym} 840 1200 0 0 {name=Nb2_0sn model=nmos_lvt nfin=1}
C {lab_pin.sym} 860 1170 0 0 {name=l105 lab=b}
C {lab_pin.sym} 820 1200 0 0 {name=l106 lab=c2}
C {lab_pin.sym} 860 1230 0 0 {name=l107 lab=b2_0}
C {lab_pin.sym} 860 1200 0 0 {name=l108 lab=vss}
C {pfet.sym} 840 1300 0 0 {name=Nb2_0sp model=pmos_lvt nfin=1}
C {lab_pin.sym} 860 1270 0 0 {name=l109 lab=b2_0}
C {lab_pin.sym} 820 1300 0 0 {name=l110 lab=c2b}
C {lab_pin.sym} 860 1330 0 0 {name=l111 lab=b}
C {lab_pin.sym} 860 1300 0 0 {name=l112 lab=vdd}
C {nfet.sym} 840 1400 0 0 {name=Nb2_0cn model=nmos_lvt nfin=3}
C {lab_pin.sym} 860 1370 0 0 {name=l113 lab=vss}
C {lab_pin.sym} 820 1400 0 0 {name=l114 lab=b2_0}
C {lab_pin.sym} 860 1430 0 0 {name=l115 lab=vss}
C {lab_pin.sym} 860 1400 0 0 {name=l116 lab=vss}
C {pfet.sym} 840 1500 0 0 {name=Nb2_0cp model=pmos_lvt nfin=3}
C {lab_pin.sym} 860 1470 0 0 {name=l117 lab=vdd}
C {lab_pin.sym} 820 1500 0 0 {name=l118 lab=b2_0}
C {lab_pin.sym} 860 1530 0 0 {name=l119 lab=vdd}
C {lab_pin.sym} 860 1500 0 0 {name=l120 lab=vdd}
C {nfet.sym} 840 1600 0 0 {name=Nb2_1sn model=nmos_lvt nfin=1}
C {lab_pin.sym} 860 1570 0 0 {name=l121 lab=b}
C {lab_pin.sym} 820 1600 0 0 {name=l122 lab=c2}
C {lab_pin.sym} 860 1630 0 0 {name=l123 lab=b2_1}
C {lab_pin.sym} 860 1600 0 0 {name=l124 lab=vss}
C {pfet.sym} 840 1700 0 0 {name=Nb2_1sp model=pmos_lvt nfin=1}
C {lab_pin.sym} 860 1670 0 0 {name=l125 lab=b2_1}
C {lab_pin.sym} 820 1700 0 0 {name=l126 lab=c2b}
C {lab_pin.sym} 860 1730 0 0 {name=l127 lab=b}
C {lab_pin.sym} 860 1700 0 0 {name=l128 lab=vdd}
C {nfet.sym} 840 1800 0 0 {name=Nb2_1cn model=nmos_lvt nfin=3}
C {lab_pin.sym} 860 1770 0 0 {name=l129 lab=vss}
C {lab_pin.sym} 820 1800 0 0 {name=l130 lab=b2_1}
C {lab_pin.sym} 860 1830 0 0 {name=l131 lab=vss}
C {lab_pin.sym} 860 1800 0 0 {name=l132 lab=vss}
C {pfet.sym} 840 1900 0 0 {name=Nb2_1cp model=pmos_lvt nfin=3}
C {lab_pin.sym} 860 1870 0 0 {name=l133 lab=vdd}
C {lab_pin.sym} 820 1900 0 0 {name=l134 lab=b2_1}
C {lab_pin.sym} 860 1930 0 0 {name=l135 lab=vdd}
C {lab_pin.sym} 860 1900 0 0 {name=l136 lab=vdd}
C {nfet.sym} 840 2000 0 0 {name=Nb2_2sn model=nmos_lvt nfin=1}
C {lab_pin.sym} 860 1970 0 0 {name=l137 lab=b}
C {lab_pin.sym} 820 2000 0 0 {name=l138 lab=c2}
C {lab_pin.sym} 860 2030 0 0 {name=l139 lab=b2_2}
C {lab_pin.sym} 860 2000 0 0 {name=l140 lab=vss}
C {pfet.sym} 840 2100 0 0 {name=Nb2_2sp model=pmos_lvt nfin=1}
C {lab_pin.sym} 860 2070 0 0 {name=l141 lab=b2_2}
C {lab_pin.sym} 820 2100 0 0 {name=l142 lab=c2b}
C {lab_pin.sym} 860 2130 0 0 {name=l143 lab=b}
C {lab_pin.sym} 860 2100 0 0 {name=l144 lab=vdd}
C {nfet.sym} 840 2200 0 0 {name=Nb2_2cn model=nmos_lvt nfin=3}
C {lab_pin.sym} 860 2170 0 0 {name=l145 lab=vss}
C {lab_pin.sym} 820 2200 0 0 {name=l146 lab=b2_2}
C {lab_pin.sym} 860 2230 0 0 {name=l147 lab=vss}
C {lab_pin.sym} 860 2200 0 0 {name=l148 lab=vss}
C {pfet.sym} 840 2300 0 0 {name=Nb2_2cp model=pmos_lvt nfin=3}
C {lab_pin.sym} 860 2270 0 0 {name=l149 lab=vdd}
C {lab_pin.sym} 820 2300 0 0 {name=l150 lab=b2_2}
C {lab_pin.sym} 860 2330 0 0 {name=l151 lab=vdd}
C {lab_pin.sym} 860 2300 0 0 {name=l152 lab=vdd}
C {nfet.sym} 840 2400 0 0 {name=Nb2_3sn model=nmos_lvt nfin=1}
C {lab_pin.sym} 860 2370 0 0 {name=l153 lab=b}
C {lab_pin.sym} 820 2400 0 0 {name=l154 lab=c2}
C {lab_pin.sym} 860 2430 0 0 {name=l155 lab=b2_3}
C {lab_pin.sym} 860 2400 0 0 {name=l156 lab=vss}
C {pfet.sym} 840 2500 0 0 {name=Nb2_3sp model=pmos_lvt nfin=1}
C {lab_pin.sym} 860 2470 0 0 {name=l157 lab=b2_3}
C {lab_pin.sym} 820 2500 0 0 {name=l158 lab=c2b}
C {lab_pin.sym} 860 2530 0 0 {name=l159 lab=b}
C {lab_pin.sym} 860 2500 0 0 {name=l160 lab=vdd}
C {nfet.sym} 1260 0 0 0 {name=Nb2_3cn model=nmos_lvt nfin=3}
C {lab_pin.sym} 1280 -30 0 0 {name=l161 lab=vss}
C {lab_pin.sym} 1240 0 0 0 {name=l162 lab=b2_3}
C {lab_pin.sym} 1280 30 0 0 {name=l163 lab=vss}
C {lab_pin.sym} 1280 0 0 0 {name=l164 lab=vss}
C {pfet.sym} 1260 100 0 0 {name=Nb2_3cp model=pmos_lvt nfin=3}
C {lab_pin.sym} 1280 70 0 0 {name=l165 lab=vdd}
C {lab_pin.sym} 1240 100 0 0 {name=l166 lab=b2_3}
C {lab_pin.sym} 1280 130 0 0 {name=l167 lab=vdd}
C {lab_pin.sym} 1280 100 0 0 {name=l168 lab=vdd}
C {nfet.sym} 1680 0 0 0 {name=Nc0_0sn model=nmos_lvt nfin=1}
C {lab_pin.sym} 1700 -30 0 0 {name=l169 lab=c}
C {lab_pin.sym} 1660 0 0 0 {name=l170 lab=c0}
C {lab_pin.sym} 1700 30 0 0 {name=l171 lab=c0_0}
C {lab_pin.sym} 1700 0 0 0 {name=l172 lab=vss}
C {pfet.sym} 1680 100 0 0 {name=Nc0_0sp model=pmos_lvt nfin=1}
C {lab_pin.sym} 1700 70 0 0 {name=l173 lab=c0_0}
C {lab_pin.sym} 1660 100 0 0 {name=l174 lab=c0b}
C {lab_pin.sym} 1700 130 0 0 {name=l175 lab=c}
C {lab_pin.sym} 1700 100 0 0 {name=l176 lab=vdd}
C {nfet.sym} 1680 200 0 0 {name=Nc0_0cn model=nmos_lvt nfin=3}
C {lab_pin.sym} 1700 170 0 0 {name=l177 lab=vss}
C {lab_pin.sym} 1660 200 0 0 {name=l178 lab=c0_0}
C {lab_pin.sym} 1700 230 0 0 {name=l179 lab=vss}
C {lab_pin.sym} 1700 200 0 0 {name=l180 lab=vss}
C {pfet.sym} 1680 300 0 0 {name=Nc0_0cp model=pmos_lvt nfin=3}
C {lab_pin.sym} 1700 270 0 0 {name=l181 lab=vdd}
C {lab_pin.sym} 1660 300 0 0 {name=l182 lab=c0_0}
C {lab_pin.sym} 1700 330 0 0 {name=l183 lab=vdd}
C {lab_pin.sym} 1700 300 0 0 {name=l184 lab=vdd}
C {nfet.sym} 1680 400 0 0 {name=Nc1_0sn model=nmos_lvt nfin=1}
C {lab_pin.sym} 1700 370 0 0 {name=l185 lab=c}
C {lab_pin.sym} 1660 400 0 0 {name=l186 lab=c1}
C {lab_pin.sym} 1700 430 0 0 {name=l187 lab=c1_0}
C {lab_pin.sym} 1700 400 0 0 {name=l188 lab=vss}
C {pfet.sym} 1680 500 0 0 {name=Nc1_0sp model=pmos_lvt nfin=1}
C {lab_pin.sym} 1700 470 0 0 {name=l189 lab=c1_0}
C {lab_pin.sym} 1660 500 0 0 {name=l190 lab=c1b}
C {lab_pin.sym} 1700 530 0 0 {name=l191 lab=c}
C {lab_pin.sym} 1700 500 0 0 {name=l192 lab=vdd}
C {nfet.sym} 1680 600 0 0 {name=Nc1_0cn model=nmos_lvt nfin=3}
C {lab_pin.sym} 1700 570 0 0 {name=l193 lab=vss}
C {lab_pin.sym} 1660 600 0 0 {name=l194 lab=c1_0}
C {lab_pin.sym} 1700 630 0 0 {name=l195 lab=vss}
C {lab_pin.sym} 1700 600 0 0 {name=l196 lab=vss}
C {pfet.sym} 1680 700 0 0 {name=Nc1_0cp model=pmos_lvt nfin=3}
C {lab_pin.sym} 1700 670 0 0 {name=l197 lab=vdd}
C {lab_pin.sym} 1660 700 0 0 {name=l198 lab=c1_0}
C {lab_pin.sym} 1700 730 0 0 {name=l199 lab=vdd}
C {lab_pin.sym} 1700 700 0 0 {name=l200 lab=vdd}
C {nfet.sym} 1680 800 0 0 {name=Nc1_1sn model=nmos_lvt nfin=1}
C {lab_pin.sym} 1700 770 0 0 {name=l201 lab=c}
C {lab_pin.sym} 1660 800 0 0 {name=l202 lab=c1}
C {lab_pin.sym} 1700 830 0 0 {name=l203 lab=c1_1}
C {lab_pin.sym} 1700 800 0 0 {name=l204 lab=vss}
C {pfet.sym} 1680 900 0 0 {name=Nc1_1sp model=pmos_lvt nfin=1}
C {lab_pin.sym} 1700 870 0 0 {name=l205 lab=c1_1}
C {lab_pin.sym} 1660 900 0 0 {name=l206 lab=c1b}
C {lab_pin.sym} 1700 930 0 0 {name=l207 lab=c}
C {lab_pin.sym} 1700 900 0 0 {name=l208 lab=vdd}
C {nfet.sym} 1680 1000 0 0 {name=Nc1_1cn model=nmos_lvt nfin=3}
C {lab_pin.sym} 1700 970 0 0 {name=l209 lab=vss}
C {lab_pin.sym} 1660 1000 0 0 {name=l210 lab=c1_1}
C {lab_pin.sym} 1700 1030 0 0 {name=l211 lab=vss}
C {lab_pin.sym} 1700 1000 0 0 {name=l212 lab=vss}
C {pfet.sym} 1680 1100 0 0 {name=Nc1_1cp model=pmos_lvt nfin=3}
C {lab_pin.sym} 1700 1070 0 0 {name=l213 lab=vdd}
C {lab_pin.sym} 1660 1100 0 0 {name=l214 lab=c1_1}
C {lab_pin.sym} 1700 1130 0 0 {name=l215 lab=vdd}
C {lab_pin.sym} 1700 1100 0 0 {name=l216 lab=vdd}
C {nfet.sym} 1680 1200 0 0 {name=Nc2_0sn model=nmos_lvt nfin=1}
C {lab_pin.sym} 1700 1170 0 0 {name=l217 lab=c}
C {lab_pin.sym} 1660 1200 0 0 {name=l218 lab=c2}
C {lab_pin.sym} 1700 1230 0 0 {name=l219 lab=c2_0}
C {lab_pin.sym} 1700 1200 0 0 {name=l220 lab=vss}
C {pfet.sym} 1680 1300 0 0 {name=Nc2_0sp model=pmos_lvt nfin=1}
C {lab_pin.sym} 1700 1270 0 0 {name=l221 lab=c2_0}
C {lab_pin.sym} 1660 1300 0 0 {name=l222 lab=c2b}
C {lab_pin.sym} 1700 1330 0 0 {name=l223 lab=c}
C {lab_pin.sym} 1700 1300 0 0 {name=l224 lab=vdd}
C {nfet.sym} 1680 1400 0 0 {name=Nc2_0cn model=nmos_lvt nfin=3}
C {lab_pin.sym} 1700 1370 0 0 {name=l225 lab=vss}
C {lab_pin.sym} 1660 1400 0 0 {name=l226 lab=c2_0}
C {lab_pin.sym} 1700 1430 0 0 {name=l227 lab=vss}
C {lab_pin.sym} 1700 1400 0 0 {name=l228 lab=vss}
C {pfet.sym} 1680 1500 0 0 {name=Nc2_0cp model=pmos_lvt nfin=3}
C {lab_pin.sym} 1700 1470 0 0 {name=l229 lab=vdd}
C {lab_pin.sym} 1660 1500 0 0 {name=l230 lab=c2_0}
C {lab_pin.sym} 1700 1530 0 0 {name=l231 lab=vdd}
C {lab_pin.sym} 1700 1500 0 0 {name=l232 lab=vdd}
C {nfet.sym} 1680 1600 0 0 {name=Nc2_1sn model=nmos_lvt nfin=1}
C {lab_pin.sym} 1700 1570 0 0 {name=l233 lab=c}
C {lab_pin.sym} 1660 1600 0 0 {name=l234 lab=c2}
C {lab_pin.sym} 1700 1630 0 0 {name=l235 lab=c2_1}
C {lab_pin.sym} 1700 1600 0 0 {name=l236 lab=vss}
C {pfet.sym} 1680 1700 0 0 {name=Nc2_1sp model=pmos_lvt nfin=1}
C {lab_pin.sym} 1700 1670 0 0 {name=l237 lab=c2_1}
C {lab_pin.sym} 1660 1700 0 0 {name=l238 lab=c2b}
C {lab_pin.sym} 1700 1730 0 0 {name=l239 lab=c}
C {lab_pin.sym} 1700 1700 0 0 {name=l240 lab=vdd}
C {nfet.sym} 1680 1800 0 0 {name=Nc2_1cn model=nmos_lvt nfin=3}
C {lab_pin.sym} 1700 1770 0 0 {name=l241 lab=vss}
C {lab_pin.sym} 1660 1800 0 0 {name=l242 lab=c2_1}
C {lab_pin.sym} 1700 1830 0 0 {name=l243 lab=vss}
C {lab_pin.sym} 1700 1800 0 0 {name=l244 lab=vss}
C {pfet.sym} 1680 1900 0 0 {name=Nc2_1cp model=pmos_lvt nfin=3}
C {lab_pin.sym} 1700 1870 0 0 {name=l245 lab=vdd}
C {lab_pin.sym} 1660 1900 0 0 {name=l246 lab=c2_1}
C {lab_pin.sym} 1700 1930 0 0 {name=l247 lab=vdd}
C {lab_pin.sym} 1700 1900 0 0 {name=l248 lab=vdd}
C {nfet.sym} 1680 2000 0 0 {name=Nc2_2sn model=nmos_lvt nfin=1}
C {lab_pin.sym} 1700 1970 0 0 {name=l249 lab=c}
C {lab_pin.sym} 1660 2000 0 0 {name=l250 lab=c2}
C {lab_pin.sym} 1700 2030 0 0 {name=l251 lab=c2_2}
C {lab_pin.sym} 1700 2000 0 0 {name=l252 lab=vss}
C {pfet.sym} 1680 2100 0 0 {name=Nc2_2sp model=pmos_lvt nfin=1}
C {lab_pin.sym} 1700 2070 0 0 {name=l253 lab=c2_2}
C {lab_pin.sym} 1660 2100 0 0 {name=l254 lab=c2b}
C {lab_pin.sym} 1700 2130 0 0 {name=l255 lab=c}
C {lab_pin.sym} 1700 2100 0 0 {name=l256 lab=vdd}
C {nfet.sym} 1680 2200 0 0 {name=Nc2_2cn model=nmos_lvt nfin=3}
C {lab_pin.sym} 1700 2170 0 0 {name=l257 lab=vss}
C {lab_pin.sym} 1660 2200 0 0 {name=l258 lab=c2_2}
C {lab_pin.sym} 1700 2230 0 0 {name=l259 lab=vss}
C {lab_pin.sym} 1700 2200 0 0 {name=l260 lab=vss}
C {pfet.sym} 1680 2300 0 0 {name=Nc2_2cp model=pmos_lvt nfin=3}
C {lab_pin.sym} 1700 2270 0 0 {name=l261 lab=vdd}
C {lab_pin.sym} 1660 2300 0 0 {name=l262 lab=c2_2}
C {lab_pin.sym} 1700 2330 0 0 {name=l263 lab=vdd}
C {lab_pin.sym} 1700 2300 0 0 {name=l264 lab=vdd}
C {nfet.sym} 1680 2400 0 0 {name=Nc2_3sn model=nmos_lvt nfin=1}
C {lab_pin.sym} 1700 2370 0 0 {name=l265 lab=c}
C {lab_pin.sym} 1660 2400 0 0 {name=l266 lab=c2}
C {lab_pin.sym} 1700 2430 0 0 {name=l267 lab=c2_3}
C {lab_pin.sym} 1700 2400 0 0 {name=l268 lab=vss}
C {pfet.sym} 1680 2500 0 0 {name=Nc2_3sp model=pmos_lvt nfin=1}
C {lab_pin.sym} 1700 2470 0 0 {name=l269 lab=c2_3}
C {lab_pin.sym} 1660 2500 0 0 {name=l270 lab=c2b}
C {lab_pin.sym} 1700 2530 0 0 {name=l271 lab=c}
C {lab_pin.sym} 1700 2500 0 0 {name=l272 lab=vdd}
C {nfet.sym} 2100 0 0 0 {name=Nc2_3cn model=nmos_lvt nfin=3}
C {lab_pin.sym} 2120 -30 0 0 {name=l273 lab=vss}
C {lab_pin.sym} 2080 0 0 0 {name=l274 lab=c2_3}
C {lab_pin.sym} 2120 30 0 0 {name=l275 lab=vss}
C {lab_pin.sym} 2120 0 0 0 {name=l276 lab=vss}
C {pfet.sym} 2100 100 0 0 {name=Nc2_3cp model=pmos_lvt nfin=3}
C {lab_pin.sym} 2120 70 0 0 {name=l277 lab=vdd}
C {lab_pin.sym} 2080 100 0 0 {name=l278 lab=c2_3}
C {lab_pin.sym} 2120 130 0 0 {name=l279 lab=vdd}
C {lab_pin.sym} 2120 100 0 0 {name=l280 lab=vdd}
