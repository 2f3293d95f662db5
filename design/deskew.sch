v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {deskew.sch: per-bit data delay, 4-bit switched loads} -700 -900 0 0 0.4 0.4 {}
L 4 -700 -850 2300 -850 {}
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
L 4 300 -770 2300 -770 {}
T {Inverter chains and keepers} 300 -800 0 0 0.3 0.3 {}
T {Fixed delay: insert inverter pairs between a3 and the output stage, about 10.5 ps a pair at tt.} 300 -740 0 0 0.2 0.2 {}
C {pfet.sym} 500 -650 0 0 {name=NA1P model=pmos_lvt nfin=2}
C {lab_pin.sym} 520 -680 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 480 -650 0 0 {name=l2 lab=inp}
C {lab_pin.sym} 520 -620 0 0 {name=l3 lab=a1}
C {lab_pin.sym} 520 -650 0 0 {name=l4 lab=vdd}
C {nfet.sym} 500 -550 0 0 {name=NA1N model=nmos_lvt nfin=2}
C {lab_pin.sym} 520 -580 0 0 {name=l5 lab=a1}
C {lab_pin.sym} 480 -550 0 0 {name=l6 lab=inp}
C {lab_pin.sym} 520 -520 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 520 -550 0 0 {name=l8 lab=vss}
T {2 fins: sets the step with its loads} 550 -610 0 0 0.2 0.2 {}
C {pfet.sym} 500 -420 0 0 {name=NKA1P model=pmos_lvt nfin=1}
C {lab_pin.sym} 520 -450 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 480 -420 0 0 {name=l10 lab=a1}
C {lab_pin.sym} 520 -390 0 0 {name=l11 lab=b1}
C {lab_pin.sym} 520 -420 0 0 {name=l12 lab=vdd}
C {nfet.sym} 500 -320 0 0 {name=NKA1N model=nmos_lvt nfin=1}
C {lab_pin.sym} 520 -350 0 0 {name=l13 lab=b1}
C {lab_pin.sym} 480 -320 0 0 {name=l14 lab=a1}
C {lab_pin.sym} 520 -290 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 520 -320 0 0 {name=l16 lab=vss}
T {1 fin: keeper, weaker than the stage} 550 -380 0 0 0.2 0.2 {}
C {pfet.sym} 500 -190 0 0 {name=NKB1P model=pmos_lvt nfin=1}
C {lab_pin.sym} 520 -220 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 480 -190 0 0 {name=l18 lab=b1}
C {lab_pin.sym} 520 -160 0 0 {name=l19 lab=a1}
C {lab_pin.sym} 520 -190 0 0 {name=l20 lab=vdd}
C {nfet.sym} 500 -90 0 0 {name=NKB1N model=nmos_lvt nfin=1}
C {lab_pin.sym} 520 -120 0 0 {name=l21 lab=a1}
C {lab_pin.sym} 480 -90 0 0 {name=l22 lab=b1}
C {lab_pin.sym} 520 -60 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 520 -90 0 0 {name=l24 lab=vss}
T {1 fin: keeper, weaker than the stage} 550 -150 0 0 0.2 0.2 {}
C {pfet.sym} 500 40 0 0 {name=NB1P model=pmos_lvt nfin=2}
C {lab_pin.sym} 520 10 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 480 40 0 0 {name=l26 lab=inn}
C {lab_pin.sym} 520 70 0 0 {name=l27 lab=b1}
C {lab_pin.sym} 520 40 0 0 {name=l28 lab=vdd}
C {nfet.sym} 500 140 0 0 {name=NB1N model=nmos_lvt nfin=2}
C {lab_pin.sym} 520 110 0 0 {name=l29 lab=b1}
C {lab_pin.sym} 480 140 0 0 {name=l30 lab=inn}
C {lab_pin.sym} 520 170 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 520 140 0 0 {name=l32 lab=vss}
T {2 fins: sets the step with its loads} 550 80 0 0 0.2 0.2 {}
C {pfet.sym} 1000 -650 0 0 {name=NA2P model=pmos_lvt nfin=2}
C {lab_pin.sym} 1020 -680 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 980 -650 0 0 {name=l34 lab=a1}
C {lab_pin.sym} 1020 -620 0 0 {name=l35 lab=a2}
C {lab_pin.sym} 1020 -650 0 0 {name=l36 lab=vdd}
C {nfet.sym} 1000 -550 0 0 {name=NA2N model=nmos_lvt nfin=2}
C {lab_pin.sym} 1020 -580 0 0 {name=l37 lab=a2}
C {lab_pin.sym} 980 -550 0 0 {name=l38 lab=a1}
C {lab_pin.sym} 1020 -520 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 1020 -550 0 0 {name=l40 lab=vss}
T {2 fins: sets the step with its loads} 1050 -610 0 0 0.2 0.2 {}
C {pfet.sym} 1000 -420 0 0 {name=NKA2P model=pmos_lvt nfin=1}
C {lab_pin.sym} 1020 -450 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 980 -420 0 0 {name=l42 lab=a2}
C {lab_pin.sym} 1020 -390 0 0 {name=l43 lab=b2}
C {lab_pin.sym} 1020 -420 0 0 {name=l44 lab=vdd}
C {nfet.sym} 1000 -320 0 0 {name=NKA2N model=nmos_lvt nfin=1}
C {lab_pin.sym} 1020 -350 0 0 {name=l45 lab=b2}
C {lab_pin.sym} 980 -320 0 0 {name=l46 lab=a2}
C {lab_pin.sym} 1020 -290 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 1020 -320 0 0 {name=l48 lab=vss}
T {1 fin: keeper, weaker than the stage} 1050 -380 0 0 0.2 0.2 {}
C {pfet.sym} 1000 -190 0 0 {name=NKB2P model=pmos_lvt nfin=1}
C {lab_pin.sym} 1020 -220 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 980 -190 0 0 {name=l50 lab=b2}
C {lab_pin.sym} 1020 -160 0 0 {name=l51 lab=a2}
C {lab_pin.sym} 1020 -190 0 0 {name=l52 lab=vdd}
C {nfet.sym} 1000 -90 0 0 {name=NKB2N model=nmos_lvt nfin=1}
C {lab_pin.sym} 1020 -120 0 0 {name=l53 lab=a2}
C {lab_pin.sym} 980 -90 0 0 {name=l54 lab=b2}
C {lab_pin.sym} 1020 -60 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 1020 -90 0 0 {name=l56 lab=vss}
T {1 fin: keeper, weaker than the stage} 1050 -150 0 0 0.2 0.2 {}
C {pfet.sym} 1000 40 0 0 {name=NB2P model=pmos_lvt nfin=2}
C {lab_pin.sym} 1020 10 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 980 40 0 0 {name=l58 lab=b1}
C {lab_pin.sym} 1020 70 0 0 {name=l59 lab=b2}
C {lab_pin.sym} 1020 40 0 0 {name=l60 lab=vdd}
C {nfet.sym} 1000 140 0 0 {name=NB2N model=nmos_lvt nfin=2}
C {lab_pin.sym} 1020 110 0 0 {name=l61 lab=b2}
C {lab_pin.sym} 980 140 0 0 {name=l62 lab=b1}
C {lab_pin.sym} 1020 170 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 1020 140 0 0 {name=l64 lab=vss}
T {2 fins: sets the step with its loads} 1050 80 0 0 0.2 0.2 {}
C {pfet.sym} 1500 -650 0 0 {name=NA3P model=pmos_lvt nfin=2}
C {lab_pin.sym} 1520 -680 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 1480 -650 0 0 {name=l66 lab=a2}
C {lab_pin.sym} 1520 -620 0 0 {name=l67 lab=a3}
C {lab_pin.sym} 1520 -650 0 0 {name=l68 lab=vdd}
C {nfet.sym} 1500 -550 0 0 {name=NA3N model=nmos_lvt nfin=2}
C {lab_pin.sym} 1520 -580 0 0 {name=l69 lab=a3}
C {lab_pin.sym} 1480 -550 0 0 {name=l70 lab=a2}
C {lab_pin.sym} 1520 -520 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 1520 -550 0 0 {name=l72 lab=vss}
T {2 fins: sets the step with its loads} 1550 -610 0 0 0.2 0.2 {}
C {pfet.sym} 1500 -420 0 0 {name=NKA3P model=pmos_lvt nfin=1}
C {lab_pin.sym} 1520 -450 0 0 {name=l73 lab=vdd}
C {lab_pin.sym} 1480 -420 0 0 {name=l74 lab=a3}
C {lab_pin.sym} 1520 -390 0 0 {name=l75 lab=b3}
C {lab_pin.sym} 1520 -420 0 0 {name=l76 lab=vdd}
C {nfet.sym} 1500 -320 0 0 {name=NKA3N model=nmos_lvt nfin=1}
C {lab_pin.sym} 1520 -350 0 0 {name=l77 lab=b3}
C {lab_pin.sym} 1480 -320 0 0 {name=l78 lab=a3}
C {lab_pin.sym} 1520 -290 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 1520 -320 0 0 {name=l80 lab=vss}
T {1 fin: keeper, weaker than the stage} 1550 -380 0 0 0.2 0.2 {}
C {pfet.sym} 1500 -190 0 0 {name=NKB3P model=pmos_lvt nfin=1}
C {lab_pin.sym} 1520 -220 0 0 {name=l81 lab=vdd}
C {lab_pin.sym} 1480 -190 0 0 {name=l82 lab=b3}
C {lab_pin.sym} 1520 -160 0 0 {name=l83 lab=a3}
C {lab_pin.sym} 1520 -190 0 0 {name=l84 lab=vdd}
C {nfet.sym} 1500 -90 0 0 {name=NKB3N model=nmos_lvt nfin=1}
C {lab_pin.sym} 1520 -120 0 0 {name=l85 lab=a3}
C {lab_pin.sym} 1480 -90 0 0 {name=l86 lab=b3}
C {lab_pin.sym} 1520 -60 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 1520 -90 0 0 {name=l88 lab=vss}
T {1 fin: keeper, weaker than the stage} 1550 -150 0 0 0.2 0.2 {}
C {pfet.sym} 1500 40 0 0 {name=NB3P model=pmos_lvt nfin=2}
C {lab_pin.sym} 1520 10 0 0 {name=l89 lab=vdd}
C {lab_pin.sym} 1480 40 0 0 {name=l90 lab=b2}
C {lab_pin.sym} 1520 70 0 0 {name=l91 lab=b3}
C {lab_pin.sym} 1520 40 0 0 {name=l92 lab=vdd}
C {nfet.sym} 1500 140 0 0 {name=NB3N model=nmos_lvt nfin=2}
C {lab_pin.sym} 1520 110 0 0 {name=l93 lab=b3}
C {lab_pin.sym} 1480 140 0 0 {name=l94 lab=b2}
C {lab_pin.sym} 1520 170 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 1520 140 0 0 {name=l96 lab=vss}
T {2 fins: sets the step with its loads} 1550 80 0 0 0.2 0.2 {}
C {pfet.sym} 2000 -650 0 0 {name=NA4P model=pmos_lvt nfin=3}
C {lab_pin.sym} 2020 -680 0 0 {name=l97 lab=vdd}
C {lab_pin.sym} 1980 -650 0 0 {name=l98 lab=a3}
C {lab_pin.sym} 2020 -620 0 0 {name=l99 lab=outp}
C {lab_pin.sym} 2020 -650 0 0 {name=l100 lab=vdd}
C {nfet.sym} 2000 -550 0 0 {name=NA4N model=nmos_lvt nfin=3}
C {lab_pin.sym} 2020 -580 0 0 {name=l101 lab=outp}
C {lab_pin.sym} 1980 -550 0 0 {name=l102 lab=a3}
C {lab_pin.sym} 2020 -520 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 2020 -550 0 0 {name=l104 lab=vss}
T {3 fins: two sampler inputs of 4 fins} 2050 -610 0 0 0.2 0.2 {}
C {pfet.sym} 2000 -420 0 0 {name=NKA4P model=pmos_lvt nfin=1}
C {lab_pin.sym} 2020 -450 0 0 {name=l105 lab=vdd}
C {lab_pin.sym} 1980 -420 0 0 {name=l106 lab=outp}
C {lab_pin.sym} 2020 -390 0 0 {name=l107 lab=outn}
C {lab_pin.sym} 2020 -420 0 0 {name=l108 lab=vdd}
C {nfet.sym} 2000 -320 0 0 {name=NKA4N model=nmos_lvt nfin=1}
C {lab_pin.sym} 2020 -350 0 0 {name=l109 lab=outn}
C {lab_pin.sym} 1980 -320 0 0 {name=l110 lab=outp}
C {lab_pin.sym} 2020 -290 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 2020 -320 0 0 {name=l112 lab=vss}
T {1 fin: keeper, weaker than the stage} 2050 -380 0 0 0.2 0.2 {}
C {pfet.sym} 2000 -190 0 0 {name=NKB4P model=pmos_lvt nfin=1}
C {lab_pin.sym} 2020 -220 0 0 {name=l113 lab=vdd}
C {lab_pin.sym} 1980 -190 0 0 {name=l114 lab=outn}
C {lab_pin.sym} 2020 -160 0 0 {name=l115 lab=outp}
C {lab_pin.sym} 2020 -190 0 0 {name=l116 lab=vdd}
C {nfet.sym} 2000 -90 0 0 {name=NKB4N model=nmos_lvt nfin=1}
C {lab_pin.sym} 2020 -120 0 0 {name=l117 lab=outp}
C {lab_pin.sym} 1980 -90 0 0 {name=l118 lab=outn}
C {lab_pin.sym} 2020 -60 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 2020 -90 0 0 {name=l120 lab=vss}
T {1 fin: keeper, weaker than the stage} 2050 -150 0 0 0.2 0.2 {}
C {pfet.sym} 2000 40 0 0 {name=NB4P model=pmos_lvt nfin=3}
C {lab_pin.sym} 2020 10 0 0 {name=l121 lab=vdd}
C {lab_pin.sym} 1980 40 0 0 {name=l122 lab=b3}
C {lab_pin.sym} 2020 70 0 0 {name=l123 lab=outn}
C {lab_pin.sym} 2020 40 0 0 {name=l124 lab=vdd}
C {nfet.sym} 2000 140 0 0 {name=NB4N model=nmos_lvt nfin=3}
C {lab_pin.sym} 2020 110 0 0 {name=l125 lab=outn}
C {lab_pin.sym} 1980 140 0 0 {name=l126 lab=b3}
C {lab_pin.sym} 2020 170 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 2020 140 0 0 {name=l128 lab=vss}
T {3 fins: two sampler inputs of 4 fins} 2050 80 0 0 0.2 0.2 {}
L 4 300 350 2300 350 {}
T {Switched loads} 300 320 0 0 0.3 0.3 {}
T {Each load is switched through its source and drain, not by a series gate. Its inversion charge shrinks} 300 380 0 0 0.2 0.2 {}
T {at ss, which keeps the step within 2 to 3 ps over corners, where a gate-switched load tracks the inverters} 300 410 0 0 0.2 0.2 {}
T {and its step grows 1.6 times from ff to ss. The unit is 5 fins at a1 and a2, and 1 fin N with 1 fin P at a3,} 300 440 0 0 0.2 0.2 {}
T {so that rise and fall stay equal at the output stage. Bits weigh 1, 2, 4 and 8 units.} 300 470 0 0 0.2 0.2 {}
C {nfet.sym} 500 600 0 0 {name=NLA10 model=nmos_lvt nfin=5}
C {lab_pin.sym} 520 570 0 0 {name=l129 lab=dskb0}
C {lab_pin.sym} 480 600 0 0 {name=l130 lab=a1}
C {lab_pin.sym} 520 630 0 0 {name=l131 lab=dskb0}
C {lab_pin.sym} 520 600 0 0 {name=l132 lab=vss}
C {nfet.sym} 600 600 0 0 {name=NLB10 model=nmos_lvt nfin=5}
C {lab_pin.sym} 620 570 0 0 {name=l133 lab=dskb0}
C {lab_pin.sym} 580 600 0 0 {name=l134 lab=b1}
C {lab_pin.sym} 620 630 0 0 {name=l135 lab=dskb0}
C {lab_pin.sym} 620 600 0 0 {name=l136 lab=vss}
T {bit 0: 5 fins at a1 and b1} 480 660 0 0 0.2 0.2 {}
C {nfet.sym} 1000 600 0 0 {name=NLA11 model=nmos_lvt nfin=10}
C {lab_pin.sym} 1020 570 0 0 {name=l137 lab=dskb1}
C {lab_pin.sym} 980 600 0 0 {name=l138 lab=a1}
C {lab_pin.sym} 1020 630 0 0 {name=l139 lab=dskb1}
C {lab_pin.sym} 1020 600 0 0 {name=l140 lab=vss}
C {nfet.sym} 1100 600 0 0 {name=NLB11 model=nmos_lvt nfin=10}
C {lab_pin.sym} 1120 570 0 0 {name=l141 lab=dskb1}
C {lab_pin.sym} 1080 600 0 0 {name=l142 lab=b1}
C {lab_pin.sym} 1120 630 0 0 {name=l143 lab=dskb1}
C {lab_pin.sym} 1120 600 0 0 {name=l144 lab=vss}
T {bit 1: 10 fins at a1 and b1} 980 660 0 0 0.2 0.2 {}
C {nfet.sym} 1500 600 0 0 {name=NLA12 model=nmos_lvt nfin=20}
C {lab_pin.sym} 1520 570 0 0 {name=l145 lab=dskb2}
C {lab_pin.sym} 1480 600 0 0 {name=l146 lab=a1}
C {lab_pin.sym} 1520 630 0 0 {name=l147 lab=dskb2}
C {lab_pin.sym} 1520 600 0 0 {name=l148 lab=vss}
C {nfet.sym} 1600 600 0 0 {name=NLB12 model=nmos_lvt nfin=20}
C {lab_pin.sym} 1620 570 0 0 {name=l149 lab=dskb2}
C {lab_pin.sym} 1580 600 0 0 {name=l150 lab=b1}
C {lab_pin.sym} 1620 630 0 0 {name=l151 lab=dskb2}
C {lab_pin.sym} 1620 600 0 0 {name=l152 lab=vss}
T {bit 2: 20 fins at a1 and b1} 1480 660 0 0 0.2 0.2 {}
C {nfet.sym} 2000 600 0 0 {name=NLA13 model=nmos_lvt nfin=40}
C {lab_pin.sym} 2020 570 0 0 {name=l153 lab=dskb3}
C {lab_pin.sym} 1980 600 0 0 {name=l154 lab=a1}
C {lab_pin.sym} 2020 630 0 0 {name=l155 lab=dskb3}
C {lab_pin.sym} 2020 600 0 0 {name=l156 lab=vss}
C {nfet.sym} 2100 600 0 0 {name=NLB13 model=nmos_lvt nfin=40}
C {lab_pin.sym} 2120 570 0 0 {name=l157 lab=dskb3}
C {lab_pin.sym} 2080 600 0 0 {name=l158 lab=b1}
C {lab_pin.sym} 2120 630 0 0 {name=l159 lab=dskb3}
C {lab_pin.sym} 2120 600 0 0 {name=l160 lab=vss}
T {bit 3: 40 fins at a1 and b1} 1980 660 0 0 0.2 0.2 {}
C {nfet.sym} 500 900 0 0 {name=NLA20 model=nmos_lvt nfin=5}
C {lab_pin.sym} 520 870 0 0 {name=l161 lab=dskb0}
C {lab_pin.sym} 480 900 0 0 {name=l162 lab=a2}
C {lab_pin.sym} 520 930 0 0 {name=l163 lab=dskb0}
C {lab_pin.sym} 520 900 0 0 {name=l164 lab=vss}
C {nfet.sym} 600 900 0 0 {name=NLB20 model=nmos_lvt nfin=5}
C {lab_pin.sym} 620 870 0 0 {name=l165 lab=dskb0}
C {lab_pin.sym} 580 900 0 0 {name=l166 lab=b2}
C {lab_pin.sym} 620 930 0 0 {name=l167 lab=dskb0}
C {lab_pin.sym} 620 900 0 0 {name=l168 lab=vss}
T {bit 0: 5 fins at a2 and b2} 480 960 0 0 0.2 0.2 {}
C {nfet.sym} 1000 900 0 0 {name=NLA21 model=nmos_lvt nfin=10}
C {lab_pin.sym} 1020 870 0 0 {name=l169 lab=dskb1}
C {lab_pin.sym} 980 900 0 0 {name=l170 lab=a2}
C {lab_pin.sym} 1020 930 0 0 {name=l171 lab=dskb1}
C {lab_pin.sym} 1020 900 0 0 {name=l172 lab=vss}
C {nfet.sym} 1100 900 0 0 {name=NLB21 model=nmos_lvt nfin=10}
C {lab_pin.sym} 1120 870 0 0 {name=l173 lab=dskb1}
C {lab_pin.sym} 1080 900 0 0 {name=l174 lab=b2}
C {lab_pin.sym} 1120 930 0 0 {name=l175 lab=dskb1}
C {lab_pin.sym} 1120 900 0 0 {name=l176 lab=vss}
T {bit 1: 10 fins at a2 and b2} 980 960 0 0 0.2 0.2 {}
C {nfet.sym} 1500 900 0 0 {name=NLA22 model=nmos_lvt nfin=20}
C {lab_pin.sym} 1520 870 0 0 {name=l177 lab=dskb2}
C {lab_pin.sym} 1480 900 0 0 {name=l178 lab=a2}
C {lab_pin.sym} 1520 930 0 0 {name=l179 lab=dskb2}
C {lab_pin.sym} 1520 900 0 0 {name=l180 lab=vss}
C {nfet.sym} 1600 900 0 0 {name=NLB22 model=nmos_lvt nfin=20}
C {lab_pin.sym} 1620 870 0 0 {name=l181 lab=dskb2}
C {lab_pin.sym} 1580 900 0 0 {name=l182 lab=b2}
C {lab_pin.sym} 1620 930 0 0 {name=l183 lab=dskb2}
C {lab_pin.sym} 1620 900 0 0 {name=l184 lab=vss}
T {bit 2: 20 fins at a2 and b2} 1480 960 0 0 0.2 0.2 {}
C {nfet.sym} 2000 900 0 0 {name=NLA23 model=nmos_lvt nfin=40}
C {lab_pin.sym} 2020 870 0 0 {name=l185 lab=dskb3}
C {lab_pin.sym} 1980 900 0 0 {name=l186 lab=a2}
C {lab_pin.sym} 2020 930 0 0 {name=l187 lab=dskb3}
C {lab_pin.sym} 2020 900 0 0 {name=l188 lab=vss}
C {nfet.sym} 2100 900 0 0 {name=NLB23 model=nmos_lvt nfin=40}
C {lab_pin.sym} 2120 870 0 0 {name=l189 lab=dskb3}
C {lab_pin.sym} 2080 900 0 0 {name=l190 lab=b2}
C {lab_pin.sym} 2120 930 0 0 {name=l191 lab=dskb3}
C {lab_pin.sym} 2120 900 0 0 {name=l192 lab=vss}
T {bit 3: 40 fins at a2 and b2} 1980 960 0 0 0.2 0.2 {}
C {nfet.sym} 500 1200 0 0 {name=NLA30 model=nmos_lvt nfin=1}
C {lab_pin.sym} 520 1170 0 0 {name=l193 lab=dskb0}
C {lab_pin.sym} 480 1200 0 0 {name=l194 lab=a3}
C {lab_pin.sym} 520 1230 0 0 {name=l195 lab=dskb0}
C {lab_pin.sym} 520 1200 0 0 {name=l196 lab=vss}
C {pfet.sym} 700 1200 0 0 {name=NMA30 model=pmos_lvt nfin=1}
C {lab_pin.sym} 720 1170 0 0 {name=l197 lab=dskt0}
C {lab_pin.sym} 680 1200 0 0 {name=l198 lab=a3}
C {lab_pin.sym} 720 1230 0 0 {name=l199 lab=dskt0}
C {lab_pin.sym} 720 1200 0 0 {name=l200 lab=vdd}
C {nfet.sym} 600 1200 0 0 {name=NLB30 model=nmos_lvt nfin=1}
C {lab_pin.sym} 620 1170 0 0 {name=l201 lab=dskb0}
C {lab_pin.sym} 580 1200 0 0 {name=l202 lab=b3}
C {lab_pin.sym} 620 1230 0 0 {name=l203 lab=dskb0}
C {lab_pin.sym} 620 1200 0 0 {name=l204 lab=vss}
C {pfet.sym} 800 1200 0 0 {name=NMB30 model=pmos_lvt nfin=1}
C {lab_pin.sym} 820 1170 0 0 {name=l205 lab=dskt0}
C {lab_pin.sym} 780 1200 0 0 {name=l206 lab=b3}
C {lab_pin.sym} 820 1230 0 0 {name=l207 lab=dskt0}
C {lab_pin.sym} 820 1200 0 0 {name=l208 lab=vdd}
T {bit 0: 1 fin N and 1 fin P at a3 and b3} 480 1260 0 0 0.2 0.2 {}
C {nfet.sym} 1000 1200 0 0 {name=NLA31 model=nmos_lvt nfin=2}
C {lab_pin.sym} 1020 1170 0 0 {name=l209 lab=dskb1}
C {lab_pin.sym} 980 1200 0 0 {name=l210 lab=a3}
C {lab_pin.sym} 1020 1230 0 0 {name=l211 lab=dskb1}
C {lab_pin.sym} 1020 1200 0 0 {name=l212 lab=vss}
C {pfet.sym} 1200 1200 0 0 {name=NMA31 model=pmos_lvt nfin=2}
C {lab_pin.sym} 1220 1170 0 0 {name=l213 lab=dskt1}
C {lab_pin.sym} 1180 1200 0 0 {name=l214 lab=a3}
C {lab_pin.sym} 1220 1230 0 0 {name=l215 lab=dskt1}
C {lab_pin.sym} 1220 1200 0 0 {name=l216 lab=vdd}
C {nfet.sym} 1100 1200 0 0 {name=NLB31 model=nmos_lvt nfin=2}
C {lab_pin.sym} 1120 1170 0 0 {name=l217 lab=dskb1}
C {lab_pin.sym} 1080 1200 0 0 {name=l218 lab=b3}
C {lab_pin.sym} 1120 1230 0 0 {name=l219 lab=dskb1}
C {lab_pin.sym} 1120 1200 0 0 {name=l220 lab=vss}
C {pfet.sym} 1300 1200 0 0 {name=NMB31 model=pmos_lvt nfin=2}
C {lab_pin.sym} 1320 1170 0 0 {name=l221 lab=dskt1}
C {lab_pin.sym} 1280 1200 0 0 {name=l222 lab=b3}
C {lab_pin.sym} 1320 1230 0 0 {name=l223 lab=dskt1}
C {lab_pin.sym} 1320 1200 0 0 {name=l224 lab=vdd}
T {bit 1: 2 fins N and 2 fins P at a3 and b3} 980 1260 0 0 0.2 0.2 {}
C {nfet.sym} 1500 1200 0 0 {name=NLA32 model=nmos_lvt nfin=4}
C {lab_pin.sym} 1520 1170 0 0 {name=l225 lab=dskb2}
C {lab_pin.sym} 1480 1200 0 0 {name=l226 lab=a3}
C {lab_pin.sym} 1520 1230 0 0 {name=l227 lab=dskb2}
C {lab_pin.sym} 1520 1200 0 0 {name=l228 lab=vss}
C {pfet.sym} 1700 1200 0 0 {name=NMA32 model=pmos_lvt nfin=4}
C {lab_pin.sym} 1720 1170 0 0 {name=l229 lab=dskt2}
C {lab_pin.sym} 1680 1200 0 0 {name=l230 lab=a3}
C {lab_pin.sym} 1720 1230 0 0 {name=l231 lab=dskt2}
C {lab_pin.sym} 1720 1200 0 0 {name=l232 lab=vdd}
C {nfet.sym} 1600 1200 0 0 {name=NLB32 model=nmos_lvt nfin=4}
C {lab_pin.sym} 1620 1170 0 0 {name=l233 lab=dskb2}
C {lab_pin.sym} 1580 1200 0 0 {name=l234 lab=b3}
C {lab_pin.sym} 1620 1230 0 0 {name=l235 lab=dskb2}
C {lab_pin.sym} 1620 1200 0 0 {name=l236 lab=vss}
C {pfet.sym} 1800 1200 0 0 {name=NMB32 model=pmos_lvt nfin=4}
C {lab_pin.sym} 1820 1170 0 0 {name=l237 lab=dskt2}
C {lab_pin.sym} 1780 1200 0 0 {name=l238 lab=b3}
C {lab_pin.sym} 1820 1230 0 0 {name=l239 lab=dskt2}
C {lab_pin.sym} 1820 1200 0 0 {name=l240 lab=vdd}
T {bit 2: 4 fins N and 4 fins P at a3 and b3} 1480 1260 0 0 0.2 0.2 {}
C {nfet.sym} 2000 1200 0 0 {name=NLA33 model=nmos_lvt nfin=8}
C {lab_pin.sym} 2020 1170 0 0 {name=l241 lab=dskb3}
C {lab_pin.sym} 1980 1200 0 0 {name=l242 lab=a3}
C {lab_pin.sym} 2020 1230 0 0 {name=l243 lab=dskb3}
C {lab_pin.sym} 2020 1200 0 0 {name=l244 lab=vss}
C {pfet.sym} 2200 1200 0 0 {name=NMA33 model=pmos_lvt nfin=8}
C {lab_pin.sym} 2220 1170 0 0 {name=l245 lab=dskt3}
C {lab_pin.sym} 2180 1200 0 0 {name=l246 lab=a3}
C {lab_pin.sym} 2220 1230 0 0 {name=l247 lab=dskt3}
C {lab_pin.sym} 2220 1200 0 0 {name=l248 lab=vdd}
C {nfet.sym} 2100 1200 0 0 {name=NLB33 model=nmos_lvt nfin=8}
C {lab_pin.sym} 2120 1170 0 0 {name=l249 lab=dskb3}
C {lab_pin.sym} 2080 1200 0 0 {name=l250 lab=b3}
C {lab_pin.sym} 2120 1230 0 0 {name=l251 lab=dskb3}
C {lab_pin.sym} 2120 1200 0 0 {name=l252 lab=vss}
C {pfet.sym} 2300 1200 0 0 {name=NMB33 model=pmos_lvt nfin=8}
C {lab_pin.sym} 2320 1170 0 0 {name=l253 lab=dskt3}
C {lab_pin.sym} 2280 1200 0 0 {name=l254 lab=b3}
C {lab_pin.sym} 2320 1230 0 0 {name=l255 lab=dskt3}
C {lab_pin.sym} 2320 1200 0 0 {name=l256 lab=vdd}
T {bit 3: 8 fins N and 8 fins P at a3 and b3} 1980 1260 0 0 0.2 0.2 {}
L 4 300 1530 2300 1530 {}
T {Code inverters} 300 1500 0 0 0.3 0.3 {}
C {pfet.sym} 500 1650 0 0 {name=ND0P model=pmos_lvt nfin=2}
C {lab_pin.sym} 520 1620 0 0 {name=l257 lab=vdd}
C {lab_pin.sym} 480 1650 0 0 {name=l258 lab=dsk0}
C {lab_pin.sym} 520 1680 0 0 {name=l259 lab=dskb0}
C {lab_pin.sym} 520 1650 0 0 {name=l260 lab=vdd}
C {nfet.sym} 500 1750 0 0 {name=ND0N model=nmos_lvt nfin=2}
C {lab_pin.sym} 520 1720 0 0 {name=l261 lab=dskb0}
C {lab_pin.sym} 480 1750 0 0 {name=l262 lab=dsk0}
C {lab_pin.sym} 520 1780 0 0 {name=l263 lab=vss}
C {lab_pin.sym} 520 1750 0 0 {name=l264 lab=vss}
T {2 fins: sinks the NMOS load charge} 550 1690 0 0 0.2 0.2 {}
C {pfet.sym} 500 1880 0 0 {name=NE0P model=pmos_lvt nfin=2}
C {lab_pin.sym} 520 1850 0 0 {name=l265 lab=vdd}
C {lab_pin.sym} 480 1880 0 0 {name=l266 lab=dskb0}
C {lab_pin.sym} 520 1910 0 0 {name=l267 lab=dskt0}
C {lab_pin.sym} 520 1880 0 0 {name=l268 lab=vdd}
C {nfet.sym} 500 1980 0 0 {name=NE0N model=nmos_lvt nfin=2}
C {lab_pin.sym} 520 1950 0 0 {name=l269 lab=dskt0}
C {lab_pin.sym} 480 1980 0 0 {name=l270 lab=dskb0}
C {lab_pin.sym} 520 2010 0 0 {name=l271 lab=vss}
C {lab_pin.sym} 520 1980 0 0 {name=l272 lab=vss}
T {2 fins: feeds the PMOS load charge} 550 1920 0 0 0.2 0.2 {}
C {pfet.sym} 1000 1650 0 0 {name=ND1P model=pmos_lvt nfin=2}
C {lab_pin.sym} 1020 1620 0 0 {name=l273 lab=vdd}
C {lab_pin.sym} 980 1650 0 0 {name=l274 lab=dsk1}
C {lab_pin.sym} 1020 1680 0 0 {name=l275 lab=dskb1}
C {lab_pin.sym} 1020 1650 0 0 {name=l276 lab=vdd}
C {nfet.sym} 1000 1750 0 0 {name=ND1N model=nmos_lvt nfin=2}
C {lab_pin.sym} 1020 1720 0 0 {name=l277 lab=dskb1}
C {lab_pin.sym} 980 1750 0 0 {name=l278 lab=dsk1}
C {lab_pin.sym} 1020 1780 0 0 {name=l279 lab=vss}
C {lab_pin.sym} 1020 1750 0 0 {name=l280 lab=vss}
T {2 fins: sinks the NMOS load charge} 1050 1690 0 0 0.2 0.2 {}
C {pfet.sym} 1000 1880 0 0 {name=NE1P model=pmos_lvt nfin=2}
C {lab_pin.sym} 1020 1850 0 0 {name=l281 lab=vdd}
C {lab_pin.sym} 980 1880 0 0 {name=l282 lab=dskb1}
C {lab_pin.sym} 1020 1910 0 0 {name=l283 lab=dskt1}
C {lab_pin.sym} 1020 1880 0 0 {name=l284 lab=vdd}
C {nfet.sym} 1000 1980 0 0 {name=NE1N model=nmos_lvt nfin=2}
C {lab_pin.sym} 1020 1950 0 0 {name=l285 lab=dskt1}
C {lab_pin.sym} 980 1980 0 0 {name=l286 lab=dskb1}
C {lab_pin.sym} 1020 2010 0 0 {name=l287 lab=vss}
C {lab_pin.sym} 1020 1980 0 0 {name=l288 lab=vss}
T {2 fins: feeds the PMOS load charge} 1050 1920 0 0 0.2 0.2 {}
C {pfet.sym} 1500 1650 0 0 {name=ND2P model=pmos_lvt nfin=2}
C {lab_pin.sym} 1520 1620 0 0 {name=l289 lab=vdd}
C {lab_pin.sym} 1480 1650 0 0 {name=l290 lab=dsk2}
C {lab_pin.sym} 1520 1680 0 0 {name=l291 lab=dskb2}
C {lab_pin.sym} 1520 1650 0 0 {name=l292 lab=vdd}
C {nfet.sym} 1500 1750 0 0 {name=ND2N model=nmos_lvt nfin=2}
C {lab_pin.sym} 1520 1720 0 0 {name=l293 lab=dskb2}
C {lab_pin.sym} 1480 1750 0 0 {name=l294 lab=dsk2}
C {lab_pin.sym} 1520 1780 0 0 {name=l295 lab=vss}
C {lab_pin.sym} 1520 1750 0 0 {name=l296 lab=vss}
T {2 fins: sinks the NMOS load charge} 1550 1690 0 0 0.2 0.2 {}
C {pfet.sym} 1500 1880 0 0 {name=NE2P model=pmos_lvt nfin=2}
C {lab_pin.sym} 1520 1850 0 0 {name=l297 lab=vdd}
C {lab_pin.sym} 1480 1880 0 0 {name=l298 lab=dskb2}
C {lab_pin.sym} 1520 1910 0 0 {name=l299 lab=dskt2}
C {lab_pin.sym} 1520 1880 0 0 {name=l300 lab=vdd}
C {nfet.sym} 1500 1980 0 0 {name=NE2N model=nmos_lvt nfin=2}
C {lab_pin.sym} 1520 1950 0 0 {name=l301 lab=dskt2}
C {lab_pin.sym} 1480 1980 0 0 {name=l302 lab=dskb2}
C {lab_pin.sym} 1520 2010 0 0 {name=l303 lab=vss}
C {lab_pin.sym} 1520 1980 0 0 {name=l304 lab=vss}
T {2 fins: feeds the PMOS load charge} 1550 1920 0 0 0.2 0.2 {}
C {pfet.sym} 2000 1650 0 0 {name=ND3P model=pmos_lvt nfin=2}
C {lab_pin.sym} 2020 1620 0 0 {name=l305 lab=vdd}
C {lab_pin.sym} 1980 1650 0 0 {name=l306 lab=dsk3}
C {lab_pin.sym} 2020 1680 0 0 {name=l307 lab=dskb3}
C {lab_pin.sym} 2020 1650 0 0 {name=l308 lab=vdd}
C {nfet.sym} 2000 1750 0 0 {name=ND3N model=nmos_lvt nfin=2}
C {lab_pin.sym} 2020 1720 0 0 {name=l309 lab=dskb3}
C {lab_pin.sym} 1980 1750 0 0 {name=l310 lab=dsk3}
C {lab_pin.sym} 2020 1780 0 0 {name=l311 lab=vss}
C {lab_pin.sym} 2020 1750 0 0 {name=l312 lab=vss}
T {2 fins: sinks the NMOS load charge} 2050 1690 0 0 0.2 0.2 {}
C {pfet.sym} 2000 1880 0 0 {name=NE3P model=pmos_lvt nfin=2}
C {lab_pin.sym} 2020 1850 0 0 {name=l313 lab=vdd}
C {lab_pin.sym} 1980 1880 0 0 {name=l314 lab=dskb3}
C {lab_pin.sym} 2020 1910 0 0 {name=l315 lab=dskt3}
C {lab_pin.sym} 2020 1880 0 0 {name=l316 lab=vdd}
C {nfet.sym} 2000 1980 0 0 {name=NE3N model=nmos_lvt nfin=2}
C {lab_pin.sym} 2020 1950 0 0 {name=l317 lab=dskt3}
C {lab_pin.sym} 1980 1980 0 0 {name=l318 lab=dskb3}
C {lab_pin.sym} 2020 2010 0 0 {name=l319 lab=vss}
C {lab_pin.sym} 2020 1980 0 0 {name=l320 lab=vss}
T {2 fins: feeds the PMOS load charge} 2050 1920 0 0 0.2 0.2 {}
