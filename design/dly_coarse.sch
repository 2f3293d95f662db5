v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dly_coarse.sch: binary-weighted inverter-pair taps} -400 -400 0 0 0.3 0.3 {}
T {select complements} -40 -80 0 0 0.25 0.25 {}
T {4 fins: select gates held still under the mux edges} 60 -10 0 0 0.2 0.2 {}
T {c3: one pair or bypass} 380 -80 0 0 0.25 0.25 {}
T {2 fins at fanout 1: tap of 9 ps at tt} 480 -10 0 0 0.2 0.2 {}
T {2 fins: same input load as a tap inverter} 480 390 0 0 0.2 0.2 {}
T {c4: two pairs or bypass} 800 -80 0 0 0.25 0.25 {}
T {c5: four pairs or bypass} 1220 -80 0 0 0.25 0.25 {}
T {c6: eight pairs or bypass} 1640 -80 0 0 0.25 0.25 {}
C {ipin.sym} -380 -300 0 0 {name=p1 lab=in}
C {ipin.sym} -380 -260 0 0 {name=p2 lab=c3}
C {ipin.sym} -380 -220 0 0 {name=p3 lab=c4}
C {ipin.sym} -380 -180 0 0 {name=p4 lab=c5}
C {ipin.sym} -380 -140 0 0 {name=p5 lab=c6}
C {opin.sym} -380 -100 0 0 {name=p6 lab=out}
C {iopin.sym} -380 -60 0 0 {name=p7 lab=vdd}
C {iopin.sym} -380 -20 0 0 {name=p8 lab=vss}
C {pfet.sym} 0 0 0 0 {name=Nsel3p model=pmos_lvt nfin=4}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=c3}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=c3b}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {nfet.sym} 0 100 0 0 {name=Nsel3n model=nmos_lvt nfin=4}
C {lab_pin.sym} 20 70 0 0 {name=l5 lab=c3b}
C {lab_pin.sym} -20 100 0 0 {name=l6 lab=c3}
C {lab_pin.sym} 20 130 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 100 0 0 {name=l8 lab=vss}
C {pfet.sym} 0 200 0 0 {name=Nsel4p model=pmos_lvt nfin=4}
C {lab_pin.sym} 20 170 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} -20 200 0 0 {name=l10 lab=c4}
C {lab_pin.sym} 20 230 0 0 {name=l11 lab=c4b}
C {lab_pin.sym} 20 200 0 0 {name=l12 lab=vdd}
C {nfet.sym} 0 300 0 0 {name=Nsel4n model=nmos_lvt nfin=4}
C {lab_pin.sym} 20 270 0 0 {name=l13 lab=c4b}
C {lab_pin.sym} -20 300 0 0 {name=l14 lab=c4}
C {lab_pin.sym} 20 330 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 20 300 0 0 {name=l16 lab=vss}
C {pfet.sym} 0 400 0 0 {name=Nsel5p model=pmos_lvt nfin=4}
C {lab_pin.sym} 20 370 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} -20 400 0 0 {name=l18 lab=c5}
C {lab_pin.sym} 20 430 0 0 {name=l19 lab=c5b}
C {lab_pin.sym} 20 400 0 0 {name=l20 lab=vdd}
C {nfet.sym} 0 500 0 0 {name=Nsel5n model=nmos_lvt nfin=4}
C {lab_pin.sym} 20 470 0 0 {name=l21 lab=c5b}
C {lab_pin.sym} -20 500 0 0 {name=l22 lab=c5}
C {lab_pin.sym} 20 530 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 20 500 0 0 {name=l24 lab=vss}
C {pfet.sym} 0 600 0 0 {name=Nsel6p model=pmos_lvt nfin=4}
C {lab_pin.sym} 20 570 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} -20 600 0 0 {name=l26 lab=c6}
C {lab_pin.sym} 20 630 0 0 {name=l27 lab=c6b}
C {lab_pin.sym} 20 600 0 0 {name=l28 lab=vdd}
C {nfet.sym} 0 700 0 0 {name=Nsel6n model=nmos_lvt nfin=4}
C {lab_pin.sym} 20 670 0 0 {name=l29 lab=c6b}
C {lab_pin.sym} -20 700 0 0 {name=l30 lab=c6}
C {lab_pin.sym} 20 730 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 20 700 0 0 {name=l32 lab=vss}
C {pfet.sym} 420 0 0 0 {name=Ns0_0p model=pmos_lvt nfin=2}
C {lab_pin.sym} 440 -30 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 400 0 0 0 {name=l34 lab=in}
C {lab_pin.sym} 440 30 0 0 {name=l35 lab=s0_0}
C {lab_pin.sym} 440 0 0 0 {name=l36 lab=vdd}
C {nfet.sym} 420 100 0 0 {name=Ns0_0n model=nmos_lvt nfin=2}
C {lab_pin.sym} 440 70 0 0 {name=l37 lab=s0_0}
C {lab_pin.sym} 400 100 0 0 {name=l38 lab=in}
C {lab_pin.sym} 440 130 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 440 100 0 0 {name=l40 lab=vss}
C {pfet.sym} 420 200 0 0 {name=Ns0_1p model=pmos_lvt nfin=2}
C {lab_pin.sym} 440 170 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 400 200 0 0 {name=l42 lab=s0_0}
C {lab_pin.sym} 440 230 0 0 {name=l43 lab=s0_1}
C {lab_pin.sym} 440 200 0 0 {name=l44 lab=vdd}
C {nfet.sym} 420 300 0 0 {name=Ns0_1n model=nmos_lvt nfin=2}
C {lab_pin.sym} 440 270 0 0 {name=l45 lab=s0_1}
C {lab_pin.sym} 400 300 0 0 {name=l46 lab=s0_0}
C {lab_pin.sym} 440 330 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 440 300 0 0 {name=l48 lab=vss}
C {pfet.sym} 420 400 0 0 {name=Nm0apa model=pmos_lvt nfin=2}
C {lab_pin.sym} 440 370 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 400 400 0 0 {name=l50 lab=s0_1}
C {lab_pin.sym} 440 430 0 0 {name=l51 lab=Nm0a_x}
C {lab_pin.sym} 440 400 0 0 {name=l52 lab=vdd}
C {pfet.sym} 420 500 0 0 {name=Nm0aps model=pmos_lvt nfin=2}
C {lab_pin.sym} 440 470 0 0 {name=l53 lab=Nm0a_x}
C {lab_pin.sym} 400 500 0 0 {name=l54 lab=c3b}
C {lab_pin.sym} 440 530 0 0 {name=l55 lab=x1}
C {lab_pin.sym} 440 500 0 0 {name=l56 lab=vdd}
C {nfet.sym} 420 600 0 0 {name=Nm0ans model=nmos_lvt nfin=2}
C {lab_pin.sym} 440 570 0 0 {name=l57 lab=x1}
C {lab_pin.sym} 400 600 0 0 {name=l58 lab=c3t}
C {lab_pin.sym} 440 630 0 0 {name=l59 lab=Nm0a_y}
C {lab_pin.sym} 440 600 0 0 {name=l60 lab=vss}
C {nfet.sym} 420 700 0 0 {name=Nm0ana model=nmos_lvt nfin=2}
C {lab_pin.sym} 440 670 0 0 {name=l61 lab=Nm0a_y}
C {lab_pin.sym} 400 700 0 0 {name=l62 lab=s0_1}
C {lab_pin.sym} 440 730 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 440 700 0 0 {name=l64 lab=vss}
C {pfet.sym} 420 800 0 0 {name=Nm0bpa model=pmos_lvt nfin=2}
C {lab_pin.sym} 440 770 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 400 800 0 0 {name=l66 lab=in}
C {lab_pin.sym} 440 830 0 0 {name=l67 lab=Nm0b_x}
C {lab_pin.sym} 440 800 0 0 {name=l68 lab=vdd}
C {pfet.sym} 420 900 0 0 {name=Nm0bps model=pmos_lvt nfin=2}
C {lab_pin.sym} 440 870 0 0 {name=l69 lab=Nm0b_x}
C {lab_pin.sym} 400 900 0 0 {name=l70 lab=c3t}
C {lab_pin.sym} 440 930 0 0 {name=l71 lab=x1}
C {lab_pin.sym} 440 900 0 0 {name=l72 lab=vdd}
C {nfet.sym} 420 1000 0 0 {name=Nm0bns model=nmos_lvt nfin=2}
C {lab_pin.sym} 440 970 0 0 {name=l73 lab=x1}
C {lab_pin.sym} 400 1000 0 0 {name=l74 lab=c3b}
C {lab_pin.sym} 440 1030 0 0 {name=l75 lab=Nm0b_y}
C {lab_pin.sym} 440 1000 0 0 {name=l76 lab=vss}
C {nfet.sym} 420 1100 0 0 {name=Nm0bna model=nmos_lvt nfin=2}
C {lab_pin.sym} 440 1070 0 0 {name=l77 lab=Nm0b_y}
C {lab_pin.sym} 400 1100 0 0 {name=l78 lab=in}
C {lab_pin.sym} 440 1130 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 440 1100 0 0 {name=l80 lab=vss}
C {pfet.sym} 840 0 0 0 {name=Ns1_0p model=pmos_lvt nfin=2}
C {lab_pin.sym} 860 -30 0 0 {name=l81 lab=vdd}
C {lab_pin.sym} 820 0 0 0 {name=l82 lab=x1}
C {lab_pin.sym} 860 30 0 0 {name=l83 lab=s1_0}
C {lab_pin.sym} 860 0 0 0 {name=l84 lab=vdd}
C {nfet.sym} 840 100 0 0 {name=Ns1_0n model=nmos_lvt nfin=2}
C {lab_pin.sym} 860 70 0 0 {name=l85 lab=s1_0}
C {lab_pin.sym} 820 100 0 0 {name=l86 lab=x1}
C {lab_pin.sym} 860 130 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 860 100 0 0 {name=l88 lab=vss}
C {pfet.sym} 840 200 0 0 {name=Ns1_1p model=pmos_lvt nfin=2}
C {lab_pin.sym} 860 170 0 0 {name=l89 lab=vdd}
C {lab_pin.sym} 820 200 0 0 {name=l90 lab=s1_0}
C {lab_pin.sym} 860 230 0 0 {name=l91 lab=s1_1}
C {lab_pin.sym} 860 200 0 0 {name=l92 lab=vdd}
C {nfet.sym} 840 300 0 0 {name=Ns1_1n model=nmos_lvt nfin=2}
C {lab_pin.sym} 860 270 0 0 {name=l93 lab=s1_1}
C {lab_pin.sym} 820 300 0 0 {name=l94 lab=s1_0}
C {lab_pin.sym} 860 330 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 860 300 0 0 {name=l96 lab=vss}
C {pfet.sym} 840 400 0 0 {name=Ns1_2p model=pmos_lvt nfin=2}
C {lab_pin.sym} 860 370 0 0 {name=l97 lab=vdd}
C {lab_pin.sym} 820 400 0 0 {name=l98 lab=s1_1}
C {lab_pin.sym} 860 430 0 0 {name=l99 lab=s1_2}
C {lab_pin.sym} 860 400 0 0 {name=l100 lab=vdd}
C {nfet.sym} 840 500 0 0 {name=Ns1_2n model=nmos_lvt nfin=2}
C {lab_pin.sym} 860 470 0 0 {name=l101 lab=s1_2}
C {lab_pin.sym} 820 500 0 0 {name=l102 lab=s1_1}
C {lab_pin.sym} 860 530 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 860 500 0 0 {name=l104 lab=vss}
C {pfet.sym} 840 600 0 0 {name=Ns1_3p model=pmos_lvt nfin=2}
C {lab_pin.sym} 860 570 0 0 {name=l105 lab=vdd}
C {lab_pin.sym} 820 600 0 0 {name=l106 lab=s1_2}
C {lab_pin.sym} 860 630 0 0 {name=l107 lab=s1_3}
C {lab_pin.sym} 860 600 0 0 {name=l108 lab=vdd}
C {nfet.sym} 840 700 0 0 {name=Ns1_3n model=nmos_lvt nfin=2}
C {lab_pin.sym} 860 670 0 0 {name=l109 lab=s1_3}
C {lab_pin.sym} 820 700 0 0 {name=l110 lab=s1_2}
C {lab_pin.sym} 860 730 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 860 700 0 0 {name=l112 lab=vss}
C {pfet.sym} 840 800 0 0 {name=Nm1apa model=pmos_lvt nfin=2}
C {lab_pin.sym} 860 770 0 0 {name=l113 lab=vdd}
C {lab_pin.sym} 820 800 0 0 {name=l114 lab=s1_3}
C {lab_pin.sym} 860 830 0 0 {name=l115 lab=Nm1a_x}
C {lab_pin.sym} 860 800 0 0 {name=l116 lab=vdd}
C {pfet.sym} 840 900 0 0 {name=Nm1aps model=pmos_lvt nfin=2}
C {lab_pin.sym} 860 870 0 0 {name=l117 lab=Nm1a_x}
C {lab_pin.sym} 820 900 0 0 {name=l118 lab=c4b}
C {lab_pin.sym} 860 930 0 0 {name=l119 lab=x2}
C {lab_pin.sym} 860 900 0 0 {name=l120 lab=vdd}
C {nfet.sym} 840 1000 0 0 {name=Nm1ans model=nmos_lvt nfin=2}
C {lab_pin.sym} 860 970 0 0 {name=l121 lab=x2}
C {lab_pin.sym} 820 1000 0 0 {name=l122 lab=c4t}
C {lab_pin.sym} 860 1030 0 0 {name=l123 lab=Nm1a_y}
C {lab_pin.sym} 860 1000 0 0 {name=l124 lab=vss}
C {nfet.sym} 840 1100 0 0 {name=Nm1ana model=nmos_lvt nfin=2}
C {lab_pin.sym} 860 1070 0 0 {name=l125 lab=Nm1a_y}
C {lab_pin.sym} 820 1100 0 0 {name=l126 lab=s1_3}
C {lab_pin.sym} 860 1130 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 860 1100 0 0 {name=l128 lab=vss}
C {pfet.sym} 840 1200 0 0 {name=Nm1bpa model=pmos_lvt nfin=2}
C {lab_pin.sym} 860 1170 0 0 {name=l129 lab=vdd}
C {lab_pin.sym} 820 1200 0 0 {name=l130 lab=x1}
C {lab_pin.sym} 860 1230 0 0 {name=l131 lab=Nm1b_x}
C {lab_pin.sym} 860 1200 0 0 {name=l132 lab=vdd}
C {pfet.sym} 840 1300 0 0 {name=Nm1bps model=pmos_lvt nfin=2}
C {lab_pin.sym} 860 1270 0 0 {name=l133 lab=Nm1b_x}
C {lab_pin.sym} 820 1300 0 0 {name=l134 lab=c4t}
C {lab_pin.sym} 860 1330 0 0 {name=l135 lab=x2}
C {lab_pin.sym} 860 1300 0 0 {name=l136 lab=vdd}
C {nfet.sym} 840 1400 0 0 {name=Nm1bns model=nmos_lvt nfin=2}
C {lab_pin.sym} 860 1370 0 0 {name=l137 lab=x2}
C {lab_pin.sym} 820 1400 0 0 {name=l138 lab=c4b}
C {lab_pin.sym} 860 1430 0 0 {name=l139 lab=Nm1b_y}
C {lab_pin.sym} 860 1400 0 0 {name=l140 lab=vss}
C {nfet.sym} 840 1500 0 0 {name=Nm1bna model=nmos_lvt nfin=2}
C {lab_pin.sym} 860 1470 0 0 {name=l141 lab=Nm1b_y}
C {lab_pin.sym} 820 1500 0 0 {name=l142 lab=x1}
C {lab_pin.sym} 860 1530 0 0 {name=l143 lab=vss}
C {lab_pin.sym} 860 1500 0 0 {name=l144 lab=vss}
C {pfet.sym} 1260 0 0 0 {name=Ns2_0p model=pmos_lvt nfin=2}
C {lab_pin.sym} 1280 -30 0 0 {name=l145 lab=vdd}
C {lab_pin.sym} 1240 0 0 0 {name=l146 lab=x2}
C {lab_pin.sym} 1280 30 0 0 {name=l147 lab=s2_0}
C {lab_pin.sym} 1280 0 0 0 {name=l148 lab=vdd}
C {nfet.sym} 1260 100 0 0 {name=Ns2_0n model=nmos_lvt nfin=2}
C {lab_pin.sym} 1280 70 0 0 {name=l149 lab=s2_0}
C {lab_pin.sym} 1240 100 0 0 {name=l150 lab=x2}
C {lab_pin.sym} 1280 130 0 0 {name=l151 lab=vss}
C {lab_pin.sym} 1280 100 0 0 {name=l152 lab=vss}
C {pfet.sym} 1260 200 0 0 {name=Ns2_1p model=pmos_lvt nfin=2}
C {lab_pin.sym} 1280 170 0 0 {name=l153 lab=vdd}
C {lab_pin.sym} 1240 200 0 0 {name=l154 lab=s2_0}
C {lab_pin.sym} 1280 230 0 0 {name=l155 lab=s2_1}
C {lab_pin.sym} 1280 200 0 0 {name=l156 lab=vdd}
C {nfet.sym} 1260 300 0 0 {name=Ns2_1n model=nmos_lvt nfin=2}
C {lab_pin.sym} 1280 270 0 0 {name=l157 lab=s2_1}
C {lab_pin.sym} 1240 300 0 0 {name=l158 lab=s2_0}
C {lab_pin.sym} 1280 330 0 0 {name=l159 lab=vss}
C {lab_pin.sym} 1280 300 0 0 {name=l160 lab=vss}
C {pfet.sym} 1260 400 0 0 {name=Ns2_2p model=pmos_lvt nfin=2}
C {lab_pin.sym} 1280 370 0 0 {name=l161 lab=vdd}
C {lab_pin.sym} 1240 400 0 0 {name=l162 lab=s2_1}
C {lab_pin.sym} 1280 430 0 0 {name=l163 lab=s2_2}
C {lab_pin.sym} 1280 400 0 0 {name=l164 lab=vdd}
C {nfet.sym} 1260 500 0 0 {name=Ns2_2n model=nmos_lvt nfin=2}
C {lab_pin.sym} 1280 470 0 0 {name=l165 lab=s2_2}
C {lab_pin.sym} 1240 500 0 0 {name=l166 lab=s2_1}
C {lab_pin.sym} 1280 530 0 0 {name=l167 lab=vss}
C {lab_pin.sym} 1280 500 0 0 {name=l168 lab=vss}
C {pfet.sym} 1260 600 0 0 {name=Ns2_3p model=pmos_lvt nfin=2}
C {lab_pin.sym} 1280 570 0 0 {name=l169 lab=vdd}
C {lab_pin.sym} 1240 600 0 0 {name=l170 lab=s2_2}
C {lab_pin.sym} 1280 630 0 0 {name=l171 lab=s2_3}
C {lab_pin.sym} 1280 600 0 0 {name=l172 lab=vdd}
C {nfet.sym} 1260 700 0 0 {name=Ns2_3n model=nmos_lvt nfin=2}
C {lab_pin.sym} 1280 670 0 0 {name=l173 lab=s2_3}
C {lab_pin.sym} 1240 700 0 0 {name=l174 lab=s2_2}
C {lab_pin.sym} 1280 730 0 0 {name=l175 lab=vss}
C {lab_pin.sym} 1280 700 0 0 {name=l176 lab=vss}
C {pfet.sym} 1260 800 0 0 {name=Ns2_4p model=pmos_lvt nfin=2}
C {lab_pin.sym} 1280 770 0 0 {name=l177 lab=vdd}
C {lab_pin.sym} 1240 800 0 0 {name=l178 lab=s2_3}
C {lab_pin.sym} 1280 830 0 0 {name=l179 lab=s2_4}
C {lab_pin.sym} 1280 800 0 0 {name=l180 lab=vdd}
C {nfet.sym} 1260 900 0 0 {name=Ns2_4n model=nmos_lvt nfin=2}
C {lab_pin.sym} 1280 870 0 0 {name=l181 lab=s2_4}
C {lab_pin.sym} 1240 900 0 0 {name=l182 lab=s2_3}
C {lab_pin.sym} 1280 930 0 0 {name=l183 lab=vss}
C {lab_pin.sym} 1280 900 0 0 {name=l184 lab=vss}
C {pfet.sym} 1260 1000 0 0 {name=Ns2_5p model=pmos_lvt nfin=2}
C {lab_pin.sym} 1280 970 0 0 {name=l185 lab=vdd}
C {lab_pin.sym} 1240 1000 0 0 {name=l186 lab=s2_4}
C {lab_pin.sym} 1280 1030 0 0 {name=l187 lab=s2_5}
C {lab_pin.sym} 1280 1000 0 0 {name=l188 lab=vdd}
C {nfet.sym} 1260 1100 0 0 {name=Ns2_5n model=nmos_lvt nfin=2}
C {lab_pin.sym} 1280 1070 0 0 {name=l189 lab=s2_5}
C {lab_pin.sym} 1240 1100 0 0 {name=l190 lab=s2_4}
C {lab_pin.sym} 1280 1130 0 0 {name=l191 lab=vss}
C {lab_pin.sym} 1280 1100 0 0 {name=l192 lab=vss}
C {pfet.sym} 1260 1200 0 0 {name=Ns2_6p model=pmos_lvt nfin=2}
C {lab_pin.sym} 1280 1170 0 0 {name=l193 lab=vdd}
C {lab_pin.sym} 1240 1200 0 0 {name=l194 lab=s2_5}
C {lab_pin.sym} 1280 1230 0 0 {name=l195 lab=s2_6}
C {lab_pin.sym} 1280 1200 0 0 {name=l196 lab=vdd}
C {nfet.sym} 1260 1300 0 0 {name=Ns2_6n model=nmos_lvt nfin=2}
C {lab_pin.sym} 1280 1270 0 0 {name=l197 lab=s2_6}
C {lab_pin.sym} 1240 1300 0 0 {name=l198 lab=s2_5}
C {lab_pin.sym} 1280 1330 0 0 {name=l199 lab=vss}
C {lab_pin.sym} 1280 1300 0 0 {name=l200 lab=vss}
C {pfet.sym} 1260 1400 0 0 {name=Ns2_7p model=pmos_lvt nfin=2}
C {lab_pin.sym} 1280 1370 0 0 {name=l201 lab=vdd}
C {lab_pin.sym} 1240 1400 0 0 {name=l202 lab=s2_6}
C {lab_pin.sym} 1280 1430 0 0 {name=l203 lab=s2_7}
C {lab_pin.sym} 1280 1400 0 0 {name=l204 lab=vdd}
C {nfet.sym} 1260 1500 0 0 {name=Ns2_7n model=nmos_lvt nfin=2}
C {lab_pin.sym} 1280 1470 0 0 {name=l205 lab=s2_7}
C {lab_pin.sym} 1240 1500 0 0 {name=l206 lab=s2_6}
C {lab_pin.sym} 1280 1530 0 0 {name=l207 lab=vss}
C {lab_pin.sym} 1280 1500 0 0 {name=l208 lab=vss}
C {pfet.sym} 1260 1600 0 0 {name=Nm2apa model=pmos_lvt nfin=2}
C {lab_pin.sym} 1280 1570 0 0 {name=l209 lab=vdd}
C {lab_pin.sym} 1240 1600 0 0 {name=l210 lab=s2_7}
C {lab_pin.sym} 1280 1630 0 0 {name=l211 lab=Nm2a_x}
C {lab_pin.sym} 1280 1600 0 0 {name=l212 lab=vdd}
C {pfet.sym} 1260 1700 0 0 {name=Nm2aps model=pmos_lvt nfin=2}
C {lab_pin.sym} 1280 1670 0 0 {name=l213 lab=Nm2a_x}
C {lab_pin.sym} 1240 1700 0 0 {name=l214 lab=c5b}
C {lab_pin.sym} 1280 1730 0 0 {name=l215 lab=x3}
C {lab_pin.sym} 1280 1700 0 0 {name=l216 lab=vdd}
C {nfet.sym} 1260 1800 0 0 {name=Nm2ans model=nmos_lvt nfin=2}
C {lab_pin.sym} 1280 1770 0 0 {name=l217 lab=x3}
C {lab_pin.sym} 1240 1800 0 0 {name=l218 lab=c5t}
C {lab_pin.sym} 1280 1830 0 0 {name=l219 lab=Nm2a_y}
C {lab_pin.sym} 1280 1800 0 0 {name=l220 lab=vss}
C {nfet.sym} 1260 1900 0 0 {name=Nm2ana model=nmos_lvt nfin=2}
C {lab_pin.sym} 1280 1870 0 0 {name=l221 lab=Nm2a_y}
C {lab_pin.sym} 1240 1900 0 0 {name=l222 lab=s2_7}
C {lab_pin.sym} 1280 1930 0 0 {name=l223 lab=vss}
C {lab_pin.sym} 1280 1900 0 0 {name=l224 lab=vss}
C {pfet.sym} 1260 2000 0 0 {name=Nm2bpa model=pmos_lvt nfin=2}
C {lab_pin.sym} 1280 1970 0 0 {name=l225 lab=vdd}
C {lab_pin.sym} 1240 2000 0 0 {name=l226 lab=x2}
C {lab_pin.sym} 1280 2030 0 0 {name=l227 lab=Nm2b_x}
C {lab_pin.sym} 1280 2000 0 0 {name=l228 lab=vdd}
C {pfet.sym} 1260 2100 0 0 {name=Nm2bps model=pmos_lvt nfin=2}
C {lab_pin.sym} 1280 2070 0 0 {name=l229 lab=Nm2b_x}
C {lab_pin.sym} 1240 2100 0 0 {name=l230 lab=c5t}
C {lab_pin.sym} 1280 2130 0 0 {name=l231 lab=x3}
C {lab_pin.sym} 1280 2100 0 0 {name=l232 lab=vdd}
C {nfet.sym} 1260 2200 0 0 {name=Nm2bns model=nmos_lvt nfin=2}
C {lab_pin.sym} 1280 2170 0 0 {name=l233 lab=x3}
C {lab_pin.sym} 1240 2200 0 0 {name=l234 lab=c5b}
C {lab_pin.sym} 1280 2230 0 0 {name=l235 lab=Nm2b_y}
C {lab_pin.sym} 1280 2200 0 0 {name=l236 lab=vss}
C {nfet.sym} 1260 2300 0 0 {name=Nm2bna model=nmos_lvt nfin=2}
C {lab_pin.sym} 1280 2270 0 0 {name=l237 lab=Nm2b_y}
C {lab_pin.sym} 1240 2300 0 0 {name=l238 lab=x2}
C {lab_pin.sym} 1280 2330 0 0 {name=l239 lab=vss}
C {lab_pin.sym} 1280 2300 0 0 {name=l240 lab=vss}
C {pfet.sym} 1680 0 0 0 {name=Ns3_0p model=pmos_lvt nfin=2}
C {lab_pin.sym} 1700 -30 0 0 {name=l241 lab=vdd}
C {lab_pin.sym} 1660 0 0 0 {name=l242 lab=x3}
C {lab_pin.sym} 1700 30 0 0 {name=l243 lab=s3_0}
C {lab_pin.sym} 1700 0 0 0 {name=l244 lab=vdd}
C {nfet.sym} 1680 100 0 0 {name=Ns3_0n model=nmos_lvt nfin=2}
C {lab_pin.sym} 1700 70 0 0 {name=l245 lab=s3_0}
C {lab_pin.sym} 1660 100 0 0 {name=l246 lab=x3}
C {lab_pin.sym} 1700 130 0 0 {name=l247 lab=vss}
C {lab_pin.sym} 1700 100 0 0 {name=l248 lab=vss}
C {pfet.sym} 1680 200 0 0 {name=Ns3_1p model=pmos_lvt nfin=2}
C {lab_pin.sym} 1700 170 0 0 {name=l249 lab=vdd}
C {lab_pin.sym} 1660 200 0 0 {name=l250 lab=s3_0}
C {lab_pin.sym} 1700 230 0 0 {name=l251 lab=s3_1}
C {lab_pin.sym} 1700 200 0 0 {name=l252 lab=vdd}
C {nfet.sym} 1680 300 0 0 {name=Ns3_1n model=nmos_lvt nfin=2}
C {lab_pin.sym} 1700 270 0 0 {name=l253 lab=s3_1}
C {lab_pin.sym} 1660 300 0 0 {name=l254 lab=s3_0}
C {lab_pin.sym} 1700 330 0 0 {name=l255 lab=vss}
C {lab_pin.sym} 1700 300 0 0 {name=l256 lab=vss}
C {pfet.sym} 1680 400 0 0 {name=Ns3_2p model=pmos_lvt nfin=2}
C {lab_pin.sym} 1700 370 0 0 {name=l257 lab=vdd}
C {lab_pin.sym} 1660 400 0 0 {name=l258 lab=s3_1}
C {lab_pin.sym} 1700 430 0 0 {name=l259 lab=s3_2}
C {lab_pin.sym} 1700 400 0 0 {name=l260 lab=vdd}
C {nfet.sym} 1680 500 0 0 {name=Ns3_2n model=nmos_lvt nfin=2}
C {lab_pin.sym} 1700 470 0 0 {name=l261 lab=s3_2}
C {lab_pin.sym} 1660 500 0 0 {name=l262 lab=s3_1}
C {lab_pin.sym} 1700 530 0 0 {name=l263 lab=vss}
C {lab_pin.sym} 1700 500 0 0 {name=l264 lab=vss}
C {pfet.sym} 1680 600 0 0 {name=Ns3_3p model=pmos_lvt nfin=2}
C {lab_pin.sym} 1700 570 0 0 {name=l265 lab=vdd}
C {lab_pin.sym} 1660 600 0 0 {name=l266 lab=s3_2}
C {lab_pin.sym} 1700 630 0 0 {name=l267 lab=s3_3}
C {lab_pin.sym} 1700 600 0 0 {name=l268 lab=vdd}
C {nfet.sym} 1680 700 0 0 {name=Ns3_3n model=nmos_lvt nfin=2}
C {lab_pin.sym} 1700 670 0 0 {name=l269 lab=s3_3}
C {lab_pin.sym} 1660 700 0 0 {name=l270 lab=s3_2}
C {lab_pin.sym} 1700 730 0 0 {name=l271 lab=vss}
C {lab_pin.sym} 1700 700 0 0 {name=l272 lab=vss}
C {pfet.sym} 1680 800 0 0 {name=Ns3_4p model=pmos_lvt nfin=2}
C {lab_pin.sym} 1700 770 0 0 {name=l273 lab=vdd}
C {lab_pin.sym} 1660 800 0 0 {name=l274 lab=s3_3}
C {lab_pin.sym} 1700 830 0 0 {name=l275 lab=s3_4}
C {lab_pin.sym} 1700 800 0 0 {name=l276 lab=vdd}
C {nfet.sym} 1680 900 0 0 {name=Ns3_4n model=nmos_lvt nfin=2}
C {lab_pin.sym} 1700 870 0 0 {name=l277 lab=s3_4}
C {lab_pin.sym} 1660 900 0 0 {name=l278 lab=s3_3}
C {lab_pin.sym} 1700 930 0 0 {name=l279 lab=vss}
C {lab_pin.sym} 1700 900 0 0 {name=l280 lab=vss}
C {pfet.sym} 1680 1000 0 0 {name=Ns3_5p model=pmos_lvt nfin=2}
C {lab_pin.sym} 1700 970 0 0 {name=l281 lab=vdd}
C {lab_pin.sym} 1660 1000 0 0 {name=l282 lab=s3_4}
C {lab_pin.sym} 1700 1030 0 0 {name=l283 lab=s3_5}
C {lab_pin.sym} 1700 1000 0 0 {name=l284 lab=vdd}
C {nfet.sym} 1680 1100 0 0 {name=Ns3_5n model=nmos_lvt nfin=2}
C {lab_pin.sym} 1700 1070 0 0 {name=l285 lab=s3_5}
C {lab_pin.sym} 1660 1100 0 0 {name=l286 lab=s3_4}
C {lab_pin.sym} 1700 1130 0 0 {name=l287 lab=vss}
C {lab_pin.sym} 1700 1100 0 0 {name=l288 lab=vss}
C {pfet.sym} 1680 1200 0 0 {name=Ns3_6p model=pmos_lvt nfin=2}
C {lab_pin.sym} 1700 1170 0 0 {name=l289 lab=vdd}
C {lab_pin.sym} 1660 1200 0 0 {name=l290 lab=s3_5}
C {lab_pin.sym} 1700 1230 0 0 {name=l291 lab=s3_6}
C {lab_pin.sym} 1700 1200 0 0 {name=l292 lab=vdd}
C {nfet.sym} 1680 1300 0 0 {name=Ns3_6n model=nmos_lvt nfin=2}
C {lab_pin.sym} 1700 1270 0 0 {name=l293 lab=s3_6}
C {lab_pin.sym} 1660 1300 0 0 {name=l294 lab=s3_5}
C {lab_pin.sym} 1700 1330 0 0 {name=l295 lab=vss}
C {lab_pin.sym} 1700 1300 0 0 {name=l296 lab=vss}
C {pfet.sym} 1680 1400 0 0 {name=Ns3_7p model=pmos_lvt nfin=2}
C {lab_pin.sym} 1700 1370 0 0 {name=l297 lab=vdd}
C {lab_pin.sym} 1660 1400 0 0 {name=l298 lab=s3_6}
C {lab_pin.sym} 1700 1430 0 0 {name=l299 lab=s3_7}
C {lab_pin.sym} 1700 1400 0 0 {name=l300 lab=vdd}
C {nfet.sym} 1680 1500 0 0 {name=Ns3_7n model=nmos_lvt nfin=2}
C {lab_pin.sym} 1700 1470 0 0 {name=l301 lab=s3_7}
C {lab_pin.sym} 1660 1500 0 0 {name=l302 lab=s3_6}
C {lab_pin.sym} 1700 1530 0 0 {name=l303 lab=vss}
C {lab_pin.sym} 1700 1500 0 0 {name=l304 lab=vss}
C {pfet.sym} 1680 1600 0 0 {name=Ns3_8p model=pmos_lvt nfin=2}
C {lab_pin.sym} 1700 1570 0 0 {name=l305 lab=vdd}
C {lab_pin.sym} 1660 1600 0 0 {name=l306 lab=s3_7}
C {lab_pin.sym} 1700 1630 0 0 {name=l307 lab=s3_8}
C {lab_pin.sym} 1700 1600 0 0 {name=l308 lab=vdd}
C {nfet.sym} 1680 1700 0 0 {name=Ns3_8n model=nmos_lvt nfin=2}
C {lab_pin.sym} 1700 1670 0 0 {name=l309 lab=s3_8}
C {lab_pin.sym} 1660 1700 0 0 {name=l310 lab=s3_7}
C {lab_pin.sym} 1700 1730 0 0 {name=l311 lab=vss}
C {lab_pin.sym} 1700 1700 0 0 {name=l312 lab=vss}
C {pfet.sym} 1680 1800 0 0 {name=Ns3_9p model=pmos_lvt nfin=2}
C {lab_pin.sym} 1700 1770 0 0 {name=l313 lab=vdd}
C {lab_pin.sym} 1660 1800 0 0 {name=l314 lab=s3_8}
C {lab_pin.sym} 1700 1830 0 0 {name=l315 lab=s3_9}
C {lab_pin.sym} 1700 1800 0 0 {name=l316 lab=vdd}
C {nfet.sym} 1680 1900 0 0 {name=Ns3_9n model=nmos_lvt nfin=2}
C {lab_pin.sym} 1700 1870 0 0 {name=l317 lab=s3_9}
C {lab_pin.sym} 1660 1900 0 0 {name=l318 lab=s3_8}
C {lab_pin.sym} 1700 1930 0 0 {name=l319 lab=vss}
C {lab_pin.sym} 1700 1900 0 0 {name=l320 lab=vss}
C {pfet.sym} 1680 2000 0 0 {name=Ns3_10p model=pmos_lvt nfin=2}
C {lab_pin.sym} 1700 1970 0 0 {name=l321 lab=vdd}
C {lab_pin.sym} 1660 2000 0 0 {name=l322 lab=s3_9}
C {lab_pin.sym} 1700 2030 0 0 {name=l323 lab=s3_10}
C {lab_pin.sym} 1700 2000 0 0 {name=l324 lab=vdd}
C {nfet.sym} 1680 2100 0 0 {name=Ns3_10n model=nmos_lvt nfin=2}
C {lab_pin.sym} 1700 2070 0 0 {name=l325 lab=s3_10}
C {lab_pin.sym} 1660 2100 0 0 {name=l326 lab=s3_9}
C {lab_pin.sym} 1700 2130 0 0 {name=l327 lab=vss}
C {lab_pin.sym} 1700 2100 0 0 {name=l328 lab=vss}
C {pfet.sym} 1680 2200 0 0 {name=Ns3_11p model=pmos_lvt nfin=2}
C {lab_pin.sym} 1700 2170 0 0 {name=l329 lab=vdd}
C {lab_pin.sym} 1660 2200 0 0 {name=l330 lab=s3_10}
C {lab_pin.sym} 1700 2230 0 0 {name=l331 lab=s3_11}
C {lab_pin.sym} 1700 2200 0 0 {name=l332 lab=vdd}
C {nfet.sym} 1680 2300 0 0 {name=Ns3_11n model=nmos_lvt nfin=2}
C {lab_pin.sym} 1700 2270 0 0 {name=l333 lab=s3_11}
C {lab_pin.sym} 1660 2300 0 0 {name=l334 lab=s3_10}
C {lab_pin.sym} 1700 2330 0 0 {name=l335 lab=vss}
C {lab_pin.sym} 1700 2300 0 0 {name=l336 lab=vss}
C {pfet.sym} 1680 2400 0 0 {name=Ns3_12p model=pmos_lvt nfin=2}
C {lab_pin.sym} 1700 2370 0 0 {name=l337 lab=vdd}
C {lab_pin.sym} 1660 2400 0 0 {name=l338 lab=s3_11}
C {lab_pin.sym} 1700 2430 0 0 {name=l339 lab=s3_12}
C {lab_pin.sym} 1700 2400 0 0 {name=l340 lab=vdd}
C {nfet.sym} 1680 2500 0 0 {name=Ns3_12n model=nmos_lvt nfin=2}
C {lab_pin.sym} 1700 2470 0 0 {name=l341 lab=s3_12}
C {lab_pin.sym} 1660 2500 0 0 {name=l342 lab=s3_11}
C {lab_pin.sym} 1700 2530 0 0 {name=l343 lab=vss}
C {lab_pin.sym} 1700 2500 0 0 {name=l344 lab=vss}
C {pfet.sym} 2100 0 0 0 {name=Ns3_13p model=pmos_lvt nfin=2}
C {lab_pin.sym} 2120 -30 0 0 {name=l345 lab=vdd}
C {lab_pin.sym} 2080 0 0 0 {name=l346 lab=s3_12}
C {lab_pin.sym} 2120 30 0 0 {name=l347 lab=s3_13}
C {lab_pin.sym} 2120 0 0 0 {name=l348 lab=vdd}
C {nfet.sym} 2100 100 0 0 {name=Ns3_13n model=nmos_lvt nfin=2}
C {lab_pin.sym} 2120 70 0 0 {name=l349 lab=s3_13}
C {lab_pin.sym} 2080 100 0 0 {name=l350 lab=s3_12}
C {lab_pin.sym} 2120 130 0 0 {name=l351 lab=vss}
C {lab_pin.sym} 2120 100 0 0 {name=l352 lab=vss}
C {pfet.sym} 2100 200 0 0 {name=Ns3_14p model=pmos_lvt nfin=2}
C {lab_pin.sym} 2120 170 0 0 {name=l353 lab=vdd}
C {lab_pin.sym} 2080 200 0 0 {name=l354 lab=s3_13}
C {lab_pin.sym} 2120 230 0 0 {name=l355 lab=s3_14}
C {lab_pin.sym} 2120 200 0 0 {name=l356 lab=vdd}
C {nfet.sym} 2100 300 0 0 {name=Ns3_14n model=nmos_lvt nfin=2}
C {lab_pin.sym} 2120 270 0 0 {name=l357 lab=s3_14}
C {lab_pin.sym} 2080 300 0 0 {name=l358 lab=s3_13}
C {lab_pin.sym} 2120 330 0 0 {name=l359 lab=vss}
C {lab_pin.sym} 2120 300 0 0 {name=l360 lab=vss}
C {pfet.sym} 2100 400 0 0 {name=Ns3_15p model=pmos_lvt nfin=2}
C {lab_pin.sym} 2120 370 0 0 {name=l361 lab=vdd}
C {lab_pin.sym} 2080 400 0 0 {name=l362 lab=s3_14}
C {lab_pin.sym} 2120 430 0 0 {name=l363 lab=s3_15}
C {lab_pin.sym} 2120 400 0 0 {name=l364 lab=vdd}
C {nfet.sym} 2100 500 0 0 {name=Ns3_15n model=nmos_lvt nfin=2}
C {lab_pin.sym} 2120 470 0 0 {name=l365 lab=s3_15}
C {lab_pin.sym} 2080 500 0 0 {name=l366 lab=s3_14}
C {lab_pin.sym} 2120 530 0 0 {name=l367 lab=vss}
C {lab_pin.sym} 2120 500 0 0 {name=l368 lab=vss}
C {pfet.sym} 2100 600 0 0 {name=Nm3apa model=pmos_lvt nfin=2}
C {lab_pin.sym} 2120 570 0 0 {name=l369 lab=vdd}
C {lab_pin.sym} 2080 600 0 0 {name=l370 lab=s3_15}
C {lab_pin.sym} 2120 630 0 0 {name=l371 lab=Nm3a_x}
C {lab_pin.sym} 2120 600 0 0 {name=l372 lab=vdd}
C {pfet.sym} 2100 700 0 0 {name=Nm3aps model=pmos_lvt nfin=2}
C {lab_pin.sym} 2120 670 0 0 {name=l373 lab=Nm3a_x}
C {lab_pin.sym} 2080 700 0 0 {name=l374 lab=c6b}
C {lab_pin.sym} 2120 730 0 0 {name=l375 lab=out}
C {lab_pin.sym} 2120 700 0 0 {name=l376 lab=vdd}
C {nfet.sym} 2100 800 0 0 {name=Nm3ans model=nmos_lvt nfin=2}
C {lab_pin.sym} 2120 770 0 0 {name=l377 lab=out}
C {lab_pin.sym} 2080 800 0 0 {name=l378 lab=c6t}
C {lab_pin.sym} 2120 830 0 0 {name=l379 lab=Nm3a_y}
C {lab_pin.sym} 2120 800 0 0 {name=l380 lab=vss}
C {nfet.sym} 2100 900 0 0 {name=Nm3ana model=nmos_lvt nfin=2}
C {lab_pin.sym} 2120 870 0 0 {name=l381 lab=Nm3a_y}
C {lab_pin.sym} 2080 900 0 0 {name=l382 lab=s3_15}
C {lab_pin.sym} 2120 930 0 0 {name=l383 lab=vss}
C {lab_pin.sym} 2120 900 0 0 {name=l384 lab=vss}
C {pfet.sym} 2100 1000 0 0 {name=Nm3bpa model=pmos_lvt nfin=2}
C {lab_pin.sym} 2120 970 0 0 {name=l385 lab=vdd}
C {lab_pin.sym} 2080 1000 0 0 {name=l386 lab=x3}
C {lab_pin.sym} 2120 1030 0 0 {name=l387 lab=Nm3b_x}
C {lab_pin.sym} 2120 1000 0 0 {name=l388 lab=vdd}
C {pfet.sym} 2100 1100 0 0 {name=Nm3bps model=pmos_lvt nfin=2}
C {lab_pin.sym} 2120 1070 0 0 {name=l389 lab=Nm3b_x}
C {lab_pin.sym} 2080 1100 0 0 {name=l390 lab=c6t}
C {lab_pin.sym} 2120 1130 0 0 {name=l391 lab=out}
C {lab_pin.sym} 2120 1100 0 0 {name=l392 lab=vdd}
C {nfet.sym} 2100 1200 0 0 {name=Nm3bns model=nmos_lvt nfin=2}
C {lab_pin.sym} 2120 1170 0 0 {name=l393 lab=out}
C {lab_pin.sym} 2080 1200 0 0 {name=l394 lab=c6b}
C {lab_pin.sym} 2120 1230 0 0 {name=l395 lab=Nm3b_y}
C {lab_pin.sym} 2120 1200 0 0 {name=l396 lab=vss}
C {nfet.sym} 2100 1300 0 0 {name=Nm3bna model=nmos_lvt nfin=2}
C {lab_pin.sym} 2120 1270 0 0 {name=l397 lab=Nm3b_y}
C {lab_pin.sym} 2080 1300 0 0 {name=l398 lab=x3}
C {lab_pin.sym} 2120 1330 0 0 {name=l399 lab=vss}
C {lab_pin.sym} 2120 1300 0 0 {name=l400 lab=vss}
T {local true selects} -40 820 0 0 0.25 0.25 {}
T {same drive as the complements, so both select polarities match} 60 810 0 0 0.2 0.2 {}
C {pfet.sym} 0 900 0 0 {name=Nselt3p model=pmos_lvt nfin=4}
C {lab_pin.sym} 20 870 0 0 {name=l401 lab=vdd}
C {lab_pin.sym} -20 900 0 0 {name=l402 lab=c3b}
C {lab_pin.sym} 20 930 0 0 {name=l403 lab=c3t}
C {lab_pin.sym} 20 900 0 0 {name=l404 lab=vdd}
C {nfet.sym} 0 1000 0 0 {name=Nselt3n model=nmos_lvt nfin=4}
C {lab_pin.sym} 20 970 0 0 {name=l405 lab=c3t}
C {lab_pin.sym} -20 1000 0 0 {name=l406 lab=c3b}
C {lab_pin.sym} 20 1030 0 0 {name=l407 lab=vss}
C {lab_pin.sym} 20 1000 0 0 {name=l408 lab=vss}
C {pfet.sym} 0 1100 0 0 {name=Nselt4p model=pmos_lvt nfin=4}
C {lab_pin.sym} 20 1070 0 0 {name=l409 lab=vdd}
C {lab_pin.sym} -20 1100 0 0 {name=l410 lab=c4b}
C {lab_pin.sym} 20 1130 0 0 {name=l411 lab=c4t}
C {lab_pin.sym} 20 1100 0 0 {name=l412 lab=vdd}
C {nfet.sym} 0 1200 0 0 {name=Nselt4n model=nmos_lvt nfin=4}
C {lab_pin.sym} 20 1170 0 0 {name=l413 lab=c4t}
C {lab_pin.sym} -20 1200 0 0 {name=l414 lab=c4b}
C {lab_pin.sym} 20 1230 0 0 {name=l415 lab=vss}
C {lab_pin.sym} 20 1200 0 0 {name=l416 lab=vss}
C {pfet.sym} 0 1300 0 0 {name=Nselt5p model=pmos_lvt nfin=4}
C {lab_pin.sym} 20 1270 0 0 {name=l417 lab=vdd}
C {lab_pin.sym} -20 1300 0 0 {name=l418 lab=c5b}
C {lab_pin.sym} 20 1330 0 0 {name=l419 lab=c5t}
C {lab_pin.sym} 20 1300 0 0 {name=l420 lab=vdd}
C {nfet.sym} 0 1400 0 0 {name=Nselt5n model=nmos_lvt nfin=4}
C {lab_pin.sym} 20 1370 0 0 {name=l421 lab=c5t}
C {lab_pin.sym} -20 1400 0 0 {name=l422 lab=c5b}
C {lab_pin.sym} 20 1430 0 0 {name=l423 lab=vss}
C {lab_pin.sym} 20 1400 0 0 {name=l424 lab=vss}
C {pfet.sym} 0 1500 0 0 {name=Nselt6p model=pmos_lvt nfin=4}
C {lab_pin.sym} 20 1470 0 0 {name=l425 lab=vdd}
C {lab_pin.sym} -20 1500 0 0 {name=l426 lab=c6b}
C {lab_pin.sym} 20 1530 0 0 {name=l427 lab=c6t}
C {lab_pin.sym} 20 1500 0 0 {name=l428 lab=vdd}
C {nfet.sym} 0 1600 0 0 {name=Nselt6n model=nmos_lvt nfin=4}
C {lab_pin.sym} 20 1570 0 0 {name=l429 lab=c6t}
C {lab_pin.sym} -20 1600 0 0 {name=l430 lab=c6b}
C {lab_pin.sym} 20 1630 0 0 {name=l431 lab=vss}
C {lab_pin.sym} 20 1600 0 0 {name=l432 lab=vss}
