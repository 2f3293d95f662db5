v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dly_fine.sch: 3-bit switched gate loads on inverters} -400 -400 0 0 0.3 0.3 {}
T {select complements} -40 -80 0 0 0.25 0.25 {}
T {static select complement, 1 fin} 60 -10 0 0 0.2 0.2 {}
T {static select complement, 1 fin} 60 90 0 0 0.2 0.2 {}
T {static select complement, 1 fin} 60 190 0 0 0.2 0.2 {}
T {static select complement, 1 fin} 60 290 0 0 0.2 0.2 {}
T {static select complement, 1 fin} 60 390 0 0 0.2 0.2 {}
T {static select complement, 1 fin} 60 490 0 0 0.2 0.2 {}
T {loaded inverters} 380 -80 0 0 0.25 0.25 {}
T {4 fins: light load on the mux output} 480 -10 0 0 0.2 0.2 {}
T {4 fins: light load on the mux output} 480 90 0 0 0.2 0.2 {}
T {9 fins: sets the fine step against the tap} 480 190 0 0 0.2 0.2 {}
T {9 fins: sets the fine step against the tap} 480 290 0 0 0.2 0.2 {}
T {9 fins: sets the fine step against the tap} 480 390 0 0 0.2 0.2 {}
T {9 fins: sets the fine step against the tap} 480 490 0 0 0.2 0.2 {}
T {8 fins: drives the clkbuf input} 480 590 0 0 0.2 0.2 {}
T {8 fins: drives the clkbuf input} 480 690 0 0 0.2 0.2 {}
T {switched loads} 800 -80 0 0 0.25 0.25 {}
T {1 fin pass gate, unit 1 of 1 for c0} 900 -10 0 0 0.2 0.2 {}
T {1 fin pass gate, unit 1 of 1 for c0} 900 90 0 0 0.2 0.2 {}
T {4 fins of gate: same gate to wire mix as a tap} 900 190 0 0 0.2 0.2 {}
T {4 fins of gate: same gate to wire mix as a tap} 900 290 0 0 0.2 0.2 {}
T {1 fin pass gate, unit 1 of 2 for c1} 900 390 0 0 0.2 0.2 {}
T {1 fin pass gate, unit 1 of 2 for c1} 900 490 0 0 0.2 0.2 {}
T {4 fins of gate: same gate to wire mix as a tap} 900 590 0 0 0.2 0.2 {}
T {4 fins of gate: same gate to wire mix as a tap} 900 690 0 0 0.2 0.2 {}
T {1 fin pass gate, unit 2 of 2 for c1} 900 790 0 0 0.2 0.2 {}
T {1 fin pass gate, unit 2 of 2 for c1} 900 890 0 0 0.2 0.2 {}
T {4 fins of gate: same gate to wire mix as a tap} 900 990 0 0 0.2 0.2 {}
T {4 fins of gate: same gate to wire mix as a tap} 900 1090 0 0 0.2 0.2 {}
T {1 fin pass gate, unit 1 of 4 for c2} 900 1190 0 0 0.2 0.2 {}
T {1 fin pass gate, unit 1 of 4 for c2} 900 1290 0 0 0.2 0.2 {}
T {4 fins of gate: same gate to wire mix as a tap} 900 1390 0 0 0.2 0.2 {}
T {4 fins of gate: same gate to wire mix as a tap} 900 1490 0 0 0.2 0.2 {}
T {1 fin pass gate, unit 2 of 4 for c2} 900 1590 0 0 0.2 0.2 {}
T {1 fin pass gate, unit 2 of 4 for c2} 900 1690 0 0 0.2 0.2 {}
T {4 fins of gate: same gate to wire mix as a tap} 900 1790 0 0 0.2 0.2 {}
T {4 fins of gate: same gate to wire mix as a tap} 900 1890 0 0 0.2 0.2 {}
T {1 fin pass gate, unit 3 of 4 for c2} 900 1990 0 0 0.2 0.2 {}
T {1 fin pass gate, unit 3 of 4 for c2} 900 2090 0 0 0.2 0.2 {}
T {4 fins of gate: same gate to wire mix as a tap} 900 2190 0 0 0.2 0.2 {}
T {4 fins of gate: same gate to wire mix as a tap} 900 2290 0 0 0.2 0.2 {}
T {1 fin pass gate, unit 4 of 4 for c2} 900 2390 0 0 0.2 0.2 {}
T {1 fin pass gate, unit 4 of 4 for c2} 1320 -10 0 0 0.2 0.2 {}
T {4 fins of gate: same gate to wire mix as a tap} 1320 90 0 0 0.2 0.2 {}
T {4 fins of gate: same gate to wire mix as a tap} 1320 190 0 0 0.2 0.2 {}
T {1 fin pass gate, unit 1 of 1 for c0} 1320 290 0 0 0.2 0.2 {}
T {1 fin pass gate, unit 1 of 1 for c0} 1320 390 0 0 0.2 0.2 {}
T {4 fins of gate: same gate to wire mix as a tap} 1320 490 0 0 0.2 0.2 {}
T {4 fins of gate: same gate to wire mix as a tap} 1320 590 0 0 0.2 0.2 {}
T {1 fin pass gate, unit 1 of 2 for c1} 1320 690 0 0 0.2 0.2 {}
T {1 fin pass gate, unit 1 of 2 for c1} 1320 790 0 0 0.2 0.2 {}
T {4 fins of gate: same gate to wire mix as a tap} 1320 890 0 0 0.2 0.2 {}
T {4 fins of gate: same gate to wire mix as a tap} 1320 990 0 0 0.2 0.2 {}
T {1 fin pass gate, unit 2 of 2 for c1} 1320 1090 0 0 0.2 0.2 {}
T {1 fin pass gate, unit 2 of 2 for c1} 1320 1190 0 0 0.2 0.2 {}
T {4 fins of gate: same gate to wire mix as a tap} 1320 1290 0 0 0.2 0.2 {}
T {4 fins of gate: same gate to wire mix as a tap} 1320 1390 0 0 0.2 0.2 {}
T {1 fin pass gate, unit 1 of 4 for c2} 1320 1490 0 0 0.2 0.2 {}
T {1 fin pass gate, unit 1 of 4 for c2} 1320 1590 0 0 0.2 0.2 {}
T {4 fins of gate: same gate to wire mix as a tap} 1320 1690 0 0 0.2 0.2 {}
T {4 fins of gate: same gate to wire mix as a tap} 1320 1790 0 0 0.2 0.2 {}
T {1 fin pass gate, unit 2 of 4 for c2} 1320 1890 0 0 0.2 0.2 {}
T {1 fin pass gate, unit 2 of 4 for c2} 1320 1990 0 0 0.2 0.2 {}
T {4 fins of gate: same gate to wire mix as a tap} 1320 2090 0 0 0.2 0.2 {}
T {4 fins of gate: same gate to wire mix as a tap} 1320 2190 0 0 0.2 0.2 {}
T {1 fin pass gate, unit 3 of 4 for c2} 1320 2290 0 0 0.2 0.2 {}
T {1 fin pass gate, unit 3 of 4 for c2} 1320 2390 0 0 0.2 0.2 {}
T {4 fins of gate: same gate to wire mix as a tap} 1740 -10 0 0 0.2 0.2 {}
T {4 fins of gate: same gate to wire mix as a tap} 1740 90 0 0 0.2 0.2 {}
T {1 fin pass gate, unit 4 of 4 for c2} 1740 190 0 0 0.2 0.2 {}
T {1 fin pass gate, unit 4 of 4 for c2} 1740 290 0 0 0.2 0.2 {}
T {4 fins of gate: same gate to wire mix as a tap} 1740 390 0 0 0.2 0.2 {}
T {4 fins of gate: same gate to wire mix as a tap} 1740 490 0 0 0.2 0.2 {}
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
C {pfet.sym} 420 200 0 0 {name=Nf1p model=pmos_lvt nfin=9}
C {lab_pin.sym} 440 170 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 400 200 0 0 {name=l34 lab=a}
C {lab_pin.sym} 440 230 0 0 {name=l35 lab=b}
C {lab_pin.sym} 440 200 0 0 {name=l36 lab=vdd}
C {nfet.sym} 420 300 0 0 {name=Nf1n model=nmos_lvt nfin=9}
C {lab_pin.sym} 440 270 0 0 {name=l37 lab=b}
C {lab_pin.sym} 400 300 0 0 {name=l38 lab=a}
C {lab_pin.sym} 440 330 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 440 300 0 0 {name=l40 lab=vss}
C {pfet.sym} 420 400 0 0 {name=Nf2p model=pmos_lvt nfin=9}
C {lab_pin.sym} 440 370 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 400 400 0 0 {name=l42 lab=b}
C {lab_pin.sym} 440 430 0 0 {name=l43 lab=c}
C {lab_pin.sym} 440 400 0 0 {name=l44 lab=vdd}
C {nfet.sym} 420 500 0 0 {name=Nf2n model=nmos_lvt nfin=9}
C {lab_pin.sym} 440 470 0 0 {name=l45 lab=c}
C {lab_pin.sym} 400 500 0 0 {name=l46 lab=b}
C {lab_pin.sym} 440 530 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 440 500 0 0 {name=l48 lab=vss}
C {pfet.sym} 420 600 0 0 {name=Nf3p model=pmos_lvt nfin=8}
C {lab_pin.sym} 440 570 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 400 600 0 0 {name=l50 lab=c}
C {lab_pin.sym} 440 630 0 0 {name=l51 lab=out}
C {lab_pin.sym} 440 600 0 0 {name=l52 lab=vdd}
C {nfet.sym} 420 700 0 0 {name=Nf3n model=nmos_lvt nfin=8}
C {lab_pin.sym} 440 670 0 0 {name=l53 lab=out}
C {lab_pin.sym} 400 700 0 0 {name=l54 lab=c}
C {lab_pin.sym} 440 730 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 440 700 0 0 {name=l56 lab=vss}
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
C {nfet.sym} 840 200 0 0 {name=Nb0_0cn model=nmos_lvt nfin=4}
C {lab_pin.sym} 860 170 0 0 {name=l65 lab=vss}
C {lab_pin.sym} 820 200 0 0 {name=l66 lab=b0_0}
C {lab_pin.sym} 860 230 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 860 200 0 0 {name=l68 lab=vss}
C {pfet.sym} 840 300 0 0 {name=Nb0_0cp model=pmos_lvt nfin=4}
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
C {nfet.sym} 840 600 0 0 {name=Nb1_0cn model=nmos_lvt nfin=4}
C {lab_pin.sym} 860 570 0 0 {name=l81 lab=vss}
C {lab_pin.sym} 820 600 0 0 {name=l82 lab=b1_0}
C {lab_pin.sym} 860 630 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 860 600 0 0 {name=l84 lab=vss}
C {pfet.sym} 840 700 0 0 {name=Nb1_0cp model=pmos_lvt nfin=4}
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
C {nfet.sym} 840 1000 0 0 {name=Nb1_1cn model=nmos_lvt nfin=4}
C {lab_pin.sym} 860 970 0 0 {name=l97 lab=vss}
C {lab_pin.sym} 820 1000 0 0 {name=l98 lab=b1_1}
C {lab_pin.sym} 860 1030 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 860 1000 0 0 {name=l100 lab=vss}
C {pfet.sym} 840 1100 0 0 {name=Nb1_1cp model=pmos_lvt nfin=4}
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
C {nfet.sym} 840 1400 0 0 {name=Nb2_0cn model=nmos_lvt nfin=4}
C {lab_pin.sym} 860 1370 0 0 {name=l113 lab=vss}
C {lab_pin.sym} 820 1400 0 0 {name=l114 lab=b2_0}
C {lab_pin.sym} 860 1430 0 0 {name=l115 lab=vss}
C {lab_pin.sym} 860 1400 0 0 {name=l116 lab=vss}
C {pfet.sym} 840 1500 0 0 {name=Nb2_0cp model=pmos_lvt nfin=4}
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
C {nfet.sym} 840 1800 0 0 {name=Nb2_1cn model=nmos_lvt nfin=4}
C {lab_pin.sym} 860 1770 0 0 {name=l129 lab=vss}
C {lab_pin.sym} 820 1800 0 0 {name=l130 lab=b2_1}
C {lab_pin.sym} 860 1830 0 0 {name=l131 lab=vss}
C {lab_pin.sym} 860 1800 0 0 {name=l132 lab=vss}
C {pfet.sym} 840 1900 0 0 {name=Nb2_1cp model=pmos_lvt nfin=4}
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
C {nfet.sym} 840 2200 0 0 {name=Nb2_2cn model=nmos_lvt nfin=4}
C {lab_pin.sym} 860 2170 0 0 {name=l145 lab=vss}
C {lab_pin.sym} 820 2200 0 0 {name=l146 lab=b2_2}
C {lab_pin.sym} 860 2230 0 0 {name=l147 lab=vss}
C {lab_pin.sym} 860 2200 0 0 {name=l148 lab=vss}
C {pfet.sym} 840 2300 0 0 {name=Nb2_2cp model=pmos_lvt nfin=4}
C {lab_pin.sym} 860 2270 0 0 {name=l149 lab=vdd}
C {lab_pin.sym} 820 2300 0 0 {name=l150 lab=b2_2}
C {lab_pin.sym} 860 2330 0 0 {name=l151 lab=vdd}
C {lab_pin.sym} 860 2300 0 0 {name=l152 lab=vdd}
C {nfet.sym} 840 2400 0 0 {name=Nb2_3sn model=nmos_lvt nfin=1}
C {lab_pin.sym} 860 2370 0 0 {name=l153 lab=b}
C {lab_pin.sym} 820 2400 0 0 {name=l154 lab=c2}
C {lab_pin.sym} 860 2430 0 0 {name=l155 lab=b2_3}
C {lab_pin.sym} 860 2400 0 0 {name=l156 lab=vss}
C {pfet.sym} 1260 0 0 0 {name=Nb2_3sp model=pmos_lvt nfin=1}
C {lab_pin.sym} 1280 -30 0 0 {name=l157 lab=b2_3}
C {lab_pin.sym} 1240 0 0 0 {name=l158 lab=c2b}
C {lab_pin.sym} 1280 30 0 0 {name=l159 lab=b}
C {lab_pin.sym} 1280 0 0 0 {name=l160 lab=vdd}
C {nfet.sym} 1260 100 0 0 {name=Nb2_3cn model=nmos_lvt nfin=4}
C {lab_pin.sym} 1280 70 0 0 {name=l161 lab=vss}
C {lab_pin.sym} 1240 100 0 0 {name=l162 lab=b2_3}
C {lab_pin.sym} 1280 130 0 0 {name=l163 lab=vss}
C {lab_pin.sym} 1280 100 0 0 {name=l164 lab=vss}
C {pfet.sym} 1260 200 0 0 {name=Nb2_3cp model=pmos_lvt nfin=4}
C {lab_pin.sym} 1280 170 0 0 {name=l165 lab=vdd}
C {lab_pin.sym} 1240 200 0 0 {name=l166 lab=b2_3}
C {lab_pin.sym} 1280 230 0 0 {name=l167 lab=vdd}
C {lab_pin.sym} 1280 200 0 0 {name=l168 lab=vdd}
C {nfet.sym} 1260 300 0 0 {name=Nc0_0sn model=nmos_lvt nfin=1}
C {lab_pin.sym} 1280 270 0 0 {name=l169 lab=c}
C {lab_pin.sym} 1240 300 0 0 {name=l170 lab=c0}
C {lab_pin.sym} 1280 330 0 0 {name=l171 lab=c0_0}
C {lab_pin.sym} 1280 300 0 0 {name=l172 lab=vss}
C {pfet.sym} 1260 400 0 0 {name=Nc0_0sp model=pmos_lvt nfin=1}
C {lab_pin.sym} 1280 370 0 0 {name=l173 lab=c0_0}
C {lab_pin.sym} 1240 400 0 0 {name=l174 lab=c0b}
C {lab_pin.sym} 1280 430 0 0 {name=l175 lab=c}
C {lab_pin.sym} 1280 400 0 0 {name=l176 lab=vdd}
C {nfet.sym} 1260 500 0 0 {name=Nc0_0cn model=nmos_lvt nfin=4}
C {lab_pin.sym} 1280 470 0 0 {name=l177 lab=vss}
C {lab_pin.sym} 1240 500 0 0 {name=l178 lab=c0_0}
C {lab_pin.sym} 1280 530 0 0 {name=l179 lab=vss}
C {lab_pin.sym} 1280 500 0 0 {name=l180 lab=vss}
C {pfet.sym} 1260 600 0 0 {name=Nc0_0cp model=pmos_lvt nfin=4}
C {lab_pin.sym} 1280 570 0 0 {name=l181 lab=vdd}
C {lab_pin.sym} 1240 600 0 0 {name=l182 lab=c0_0}
C {lab_pin.sym} 1280 630 0 0 {name=l183 lab=vdd}
C {lab_pin.sym} 1280 600 0 0 {name=l184 lab=vdd}
C {nfet.sym} 1260 700 0 0 {name=Nc1_0sn model=nmos_lvt nfin=1}
C {lab_pin.sym} 1280 670 0 0 {name=l185 lab=c}
C {lab_pin.sym} 1240 700 0 0 {name=l186 lab=c1}
C {lab_pin.sym} 1280 730 0 0 {name=l187 lab=c1_0}
C {lab_pin.sym} 1280 700 0 0 {name=l188 lab=vss}
C {pfet.sym} 1260 800 0 0 {name=Nc1_0sp model=pmos_lvt nfin=1}
C {lab_pin.sym} 1280 770 0 0 {name=l189 lab=c1_0}
C {lab_pin.sym} 1240 800 0 0 {name=l190 lab=c1b}
C {lab_pin.sym} 1280 830 0 0 {name=l191 lab=c}
C {lab_pin.sym} 1280 800 0 0 {name=l192 lab=vdd}
C {nfet.sym} 1260 900 0 0 {name=Nc1_0cn model=nmos_lvt nfin=4}
C {lab_pin.sym} 1280 870 0 0 {name=l193 lab=vss}
C {lab_pin.sym} 1240 900 0 0 {name=l194 lab=c1_0}
C {lab_pin.sym} 1280 930 0 0 {name=l195 lab=vss}
C {lab_pin.sym} 1280 900 0 0 {name=l196 lab=vss}
C {pfet.sym} 1260 1000 0 0 {name=Nc1_0cp model=pmos_lvt nfin=4}
C {lab_pin.sym} 1280 970 0 0 {name=l197 lab=vdd}
C {lab_pin.sym} 1240 1000 0 0 {name=l198 lab=c1_0}
C {lab_pin.sym} 1280 1030 0 0 {name=l199 lab=vdd}
C {lab_pin.sym} 1280 1000 0 0 {name=l200 lab=vdd}
C {nfet.sym} 1260 1100 0 0 {name=Nc1_1sn model=nmos_lvt nfin=1}
C {lab_pin.sym} 1280 1070 0 0 {name=l201 lab=c}
C {lab_pin.sym} 1240 1100 0 0 {name=l202 lab=c1}
C {lab_pin.sym} 1280 1130 0 0 {name=l203 lab=c1_1}
C {lab_pin.sym} 1280 1100 0 0 {name=l204 lab=vss}
C {pfet.sym} 1260 1200 0 0 {name=Nc1_1sp model=pmos_lvt nfin=1}
C {lab_pin.sym} 1280 1170 0 0 {name=l205 lab=c1_1}
C {lab_pin.sym} 1240 1200 0 0 {name=l206 lab=c1b}
C {lab_pin.sym} 1280 1230 0 0 {name=l207 lab=c}
C {lab_pin.sym} 1280 1200 0 0 {name=l208 lab=vdd}
C {nfet.sym} 1260 1300 0 0 {name=Nc1_1cn model=nmos_lvt nfin=4}
C {lab_pin.sym} 1280 1270 0 0 {name=l209 lab=vss}
C {lab_pin.sym} 1240 1300 0 0 {name=l210 lab=c1_1}
C {lab_pin.sym} 1280 1330 0 0 {name=l211 lab=vss}
C {lab_pin.sym} 1280 1300 0 0 {name=l212 lab=vss}
C {pfet.sym} 1260 1400 0 0 {name=Nc1_1cp model=pmos_lvt nfin=4}
C {lab_pin.sym} 1280 1370 0 0 {name=l213 lab=vdd}
C {lab_pin.sym} 1240 1400 0 0 {name=l214 lab=c1_1}
C {lab_pin.sym} 1280 1430 0 0 {name=l215 lab=vdd}
C {lab_pin.sym} 1280 1400 0 0 {name=l216 lab=vdd}
C {nfet.sym} 1260 1500 0 0 {name=Nc2_0sn model=nmos_lvt nfin=1}
C {lab_pin.sym} 1280 1470 0 0 {name=l217 lab=c}
C {lab_pin.sym} 1240 1500 0 0 {name=l218 lab=c2}
C {lab_pin.sym} 1280 1530 0 0 {name=l219 lab=c2_0}
C {lab_pin.sym} 1280 1500 0 0 {name=l220 lab=vss}
C {pfet.sym} 1260 1600 0 0 {name=Nc2_0sp model=pmos_lvt nfin=1}
C {lab_pin.sym} 1280 1570 0 0 {name=l221 lab=c2_0}
C {lab_pin.sym} 1240 1600 0 0 {name=l222 lab=c2b}
C {lab_pin.sym} 1280 1630 0 0 {name=l223 lab=c}
C {lab_pin.sym} 1280 1600 0 0 {name=l224 lab=vdd}
C {nfet.sym} 1260 1700 0 0 {name=Nc2_0cn model=nmos_lvt nfin=4}
C {lab_pin.sym} 1280 1670 0 0 {name=l225 lab=vss}
C {lab_pin.sym} 1240 1700 0 0 {name=l226 lab=c2_0}
C {lab_pin.sym} 1280 1730 0 0 {name=l227 lab=vss}
C {lab_pin.sym} 1280 1700 0 0 {name=l228 lab=vss}
C {pfet.sym} 1260 1800 0 0 {name=Nc2_0cp model=pmos_lvt nfin=4}
C {lab_pin.sym} 1280 1770 0 0 {name=l229 lab=vdd}
C {lab_pin.sym} 1240 1800 0 0 {name=l230 lab=c2_0}
C {lab_pin.sym} 1280 1830 0 0 {name=l231 lab=vdd}
C {lab_pin.sym} 1280 1800 0 0 {name=l232 lab=vdd}
C {nfet.sym} 1260 1900 0 0 {name=Nc2_1sn model=nmos_lvt nfin=1}
C {lab_pin.sym} 1280 1870 0 0 {name=l233 lab=c}
C {lab_pin.sym} 1240 1900 0 0 {name=l234 lab=c2}
C {lab_pin.sym} 1280 1930 0 0 {name=l235 lab=c2_1}
C {lab_pin.sym} 1280 1900 0 0 {name=l236 lab=vss}
C {pfet.sym} 1260 2000 0 0 {name=Nc2_1sp model=pmos_lvt nfin=1}
C {lab_pin.sym} 1280 1970 0 0 {name=l237 lab=c2_1}
C {lab_pin.sym} 1240 2000 0 0 {name=l238 lab=c2b}
C {lab_pin.sym} 1280 2030 0 0 {name=l239 lab=c}
C {lab_pin.sym} 1280 2000 0 0 {name=l240 lab=vdd}
C {nfet.sym} 1260 2100 0 0 {name=Nc2_1cn model=nmos_lvt nfin=4}
C {lab_pin.sym} 1280 2070 0 0 {name=l241 lab=vss}
C {lab_pin.sym} 1240 2100 0 0 {name=l242 lab=c2_1}
C {lab_pin.sym} 1280 2130 0 0 {name=l243 lab=vss}
C {lab_pin.sym} 1280 2100 0 0 {name=l244 lab=vss}
C {pfet.sym} 1260 2200 0 0 {name=Nc2_1cp model=pmos_lvt nfin=4}
C {lab_pin.sym} 1280 2170 0 0 {name=l245 lab=vdd}
C {lab_pin.sym} 1240 2200 0 0 {name=l246 lab=c2_1}
C {lab_pin.sym} 1280 2230 0 0 {name=l247 lab=vdd}
C {lab_pin.sym} 1280 2200 0 0 {name=l248 lab=vdd}
C {nfet.sym} 1260 2300 0 0 {name=Nc2_2sn model=nmos_lvt nfin=1}
C {lab_pin.sym} 1280 2270 0 0 {name=l249 lab=c}
C {lab_pin.sym} 1240 2300 0 0 {name=l250 lab=c2}
C {lab_pin.sym} 1280 2330 0 0 {name=l251 lab=c2_2}
C {lab_pin.sym} 1280 2300 0 0 {name=l252 lab=vss}
C {pfet.sym} 1260 2400 0 0 {name=Nc2_2sp model=pmos_lvt nfin=1}
C {lab_pin.sym} 1280 2370 0 0 {name=l253 lab=c2_2}
C {lab_pin.sym} 1240 2400 0 0 {name=l254 lab=c2b}
C {lab_pin.sym} 1280 2430 0 0 {name=l255 lab=c}
C {lab_pin.sym} 1280 2400 0 0 {name=l256 lab=vdd}
C {nfet.sym} 1680 0 0 0 {name=Nc2_2cn model=nmos_lvt nfin=4}
C {lab_pin.sym} 1700 -30 0 0 {name=l257 lab=vss}
C {lab_pin.sym} 1660 0 0 0 {name=l258 lab=c2_2}
C {lab_pin.sym} 1700 30 0 0 {name=l259 lab=vss}
C {lab_pin.sym} 1700 0 0 0 {name=l260 lab=vss}
C {pfet.sym} 1680 100 0 0 {name=Nc2_2cp model=pmos_lvt nfin=4}
C {lab_pin.sym} 1700 70 0 0 {name=l261 lab=vdd}
C {lab_pin.sym} 1660 100 0 0 {name=l262 lab=c2_2}
C {lab_pin.sym} 1700 130 0 0 {name=l263 lab=vdd}
C {lab_pin.sym} 1700 100 0 0 {name=l264 lab=vdd}
C {nfet.sym} 1680 200 0 0 {name=Nc2_3sn model=nmos_lvt nfin=1}
C {lab_pin.sym} 1700 170 0 0 {name=l265 lab=c}
C {lab_pin.sym} 1660 200 0 0 {name=l266 lab=c2}
C {lab_pin.sym} 1700 230 0 0 {name=l267 lab=c2_3}
C {lab_pin.sym} 1700 200 0 0 {name=l268 lab=vss}
C {pfet.sym} 1680 300 0 0 {name=Nc2_3sp model=pmos_lvt nfin=1}
C {lab_pin.sym} 1700 270 0 0 {name=l269 lab=c2_3}
C {lab_pin.sym} 1660 300 0 0 {name=l270 lab=c2b}
C {lab_pin.sym} 1700 330 0 0 {name=l271 lab=c}
C {lab_pin.sym} 1700 300 0 0 {name=l272 lab=vdd}
C {nfet.sym} 1680 400 0 0 {name=Nc2_3cn model=nmos_lvt nfin=4}
C {lab_pin.sym} 1700 370 0 0 {name=l273 lab=vss}
C {lab_pin.sym} 1660 400 0 0 {name=l274 lab=c2_3}
C {lab_pin.sym} 1700 430 0 0 {name=l275 lab=vss}
C {lab_pin.sym} 1700 400 0 0 {name=l276 lab=vss}
C {pfet.sym} 1680 500 0 0 {name=Nc2_3cp model=pmos_lvt nfin=4}
C {lab_pin.sym} 1700 470 0 0 {name=l277 lab=vdd}
C {lab_pin.sym} 1660 500 0 0 {name=l278 lab=c2_3}
C {lab_pin.sym} 1700 530 0 0 {name=l279 lab=vdd}
C {lab_pin.sym} 1700 500 0 0 {name=l280 lab=vdd}
