v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dqs_gate.sch: read gate for the strobe} -560 -240 0 0 0.4 0.4 {}
L 4 -560 -200 1400 -200 {}
C {ipin.sym} -440 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -440 40 0 0 {name=p2 lab=inn}
C {ipin.sym} -440 80 0 0 {name=p3 lab=gate_en}
C {ipin.sym} -440 120 0 0 {name=p4 lab=gf0}
C {ipin.sym} -440 160 0 0 {name=p5 lab=gf1}
C {ipin.sym} -440 200 0 0 {name=p6 lab=gf2}
C {ipin.sym} -440 240 0 0 {name=p7 lab=gf3}
C {ipin.sym} -440 280 0 0 {name=p8 lab=gf4}
C {ipin.sym} -440 320 0 0 {name=p9 lab=gf5}
C {ipin.sym} -440 360 0 0 {name=p10 lab=gate_clr}
C {ipin.sym} -440 400 0 0 {name=p11 lab=div4}
C {ipin.sym} -440 440 0 0 {name=p12 lab=pd_n}
C {opin.sym} -440 480 0 0 {name=p13 lab=out}
C {opin.sym} -440 520 0 0 {name=p14 lab=open}
C {opin.sym} -440 560 0 0 {name=p15 lab=rstn}
C {iopin.sym} -440 600 0 0 {name=p16 lab=vdd}
C {iopin.sym} -440 640 0 0 {name=p17 lab=vss}
T {gate_en delay: two ramps of opposite sense} -60 -80 0 0 0.3 0.3 {}
L 4 -60 -45 1840 -45 {}
C {pfet.sym} 0 0 0 0 {name=Nrap model=pmos_lvt nfin=2}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=gate_en}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=pull_a}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
C {res.sym} 480 0 0 0 {name=Rra value=\{16.5k*rscale\} m=1}
C {lab_pin.sym} 480 -30 0 0 {name=l5 lab=pull_a}
C {lab_pin.sym} 480 30 0 0 {name=l6 lab=ramp_a}
T {with the code capacitors: about 42 ps a code at tt} 550 -20 0 0 0.2 0.2 {}
C {nfet.sym} 960 0 0 0 {name=Nran model=nmos_lvt nfin=16}
C {lab_pin.sym} 980 -30 0 1 {name=l7 lab=ramp_a}
C {lab_pin.sym} 940 0 0 0 {name=l8 lab=gate_en}
C {lab_pin.sym} 980 30 0 1 {name=l9 lab=vss}
C {lab_pin.sym} 980 0 0 1 {name=l10 lab=vss}
T {16 fins: the ramps fall at once, so only a rise is delayed} 1030 -20 0 0 0.2 0.2 {}
C {pfet.sym} 1440 0 0 0 {name=Nsq1p model=pmos_lvt nfin=1}
C {lab_pin.sym} 1460 -30 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 1420 0 0 0 {name=l12 lab=ramp_a}
C {lab_pin.sym} 1460 30 0 1 {name=l13 lab=edge_ab}
C {lab_pin.sym} 1460 0 0 1 {name=l14 lab=vdd}
C {nfet.sym} 0 220 0 0 {name=Nsq1n model=nmos_lvt nfin=1}
C {lab_pin.sym} 20 190 0 1 {name=l15 lab=edge_ab}
C {lab_pin.sym} -20 220 0 0 {name=l16 lab=ramp_a}
C {lab_pin.sym} 20 250 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 20 220 0 1 {name=l18 lab=vss}
C {pfet.sym} 480 220 0 0 {name=Nsq2p model=pmos_lvt nfin=4}
C {lab_pin.sym} 500 190 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 460 220 0 0 {name=l20 lab=edge_ab}
C {lab_pin.sym} 500 250 0 1 {name=l21 lab=edge_a}
C {lab_pin.sym} 500 220 0 1 {name=l22 lab=vdd}
C {nfet.sym} 960 220 0 0 {name=Nsq2n model=nmos_lvt nfin=4}
C {lab_pin.sym} 980 190 0 1 {name=l23 lab=edge_a}
C {lab_pin.sym} 940 220 0 0 {name=l24 lab=edge_ab}
C {lab_pin.sym} 980 250 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 980 220 0 1 {name=l26 lab=vss}
C {pfet.sym} 1440 220 0 0 {name=Nrbp model=pmos_lvt nfin=2}
C {lab_pin.sym} 1460 190 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 1420 220 0 0 {name=l28 lab=edge_a}
C {lab_pin.sym} 1460 250 0 1 {name=l29 lab=pull_b}
C {lab_pin.sym} 1460 220 0 1 {name=l30 lab=vdd}
C {res.sym} 0 440 0 0 {name=Rrb value=\{16.5k*rscale\} m=1}
C {lab_pin.sym} 0 410 0 0 {name=l31 lab=pull_b}
C {lab_pin.sym} 0 470 0 0 {name=l32 lab=ramp_b}
C {nfet.sym} 480 440 0 0 {name=Nrbn model=nmos_lvt nfin=16}
C {lab_pin.sym} 500 410 0 1 {name=l33 lab=ramp_b}
C {lab_pin.sym} 460 440 0 0 {name=l34 lab=edge_a}
C {lab_pin.sym} 500 470 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 500 440 0 1 {name=l36 lab=vss}
C {pfet.sym} 960 440 0 0 {name=Narm1p model=pmos_lvt nfin=1}
C {lab_pin.sym} 980 410 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 940 440 0 0 {name=l38 lab=ramp_b}
C {lab_pin.sym} 980 470 0 1 {name=l39 lab=armb}
C {lab_pin.sym} 980 440 0 1 {name=l40 lab=vdd}
C {nfet.sym} 1440 440 0 0 {name=Narm1n model=nmos_lvt nfin=1}
C {lab_pin.sym} 1460 410 0 1 {name=l41 lab=armb}
C {lab_pin.sym} 1420 440 0 0 {name=l42 lab=ramp_b}
C {lab_pin.sym} 1460 470 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 1460 440 0 1 {name=l44 lab=vss}
C {pfet.sym} 0 660 0 0 {name=Narm2p model=pmos_lvt nfin=1}
C {lab_pin.sym} 20 630 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} -20 660 0 0 {name=l46 lab=armb}
C {lab_pin.sym} 20 690 0 1 {name=l47 lab=arm}
C {lab_pin.sym} 20 660 0 1 {name=l48 lab=vdd}
C {nfet.sym} 480 660 0 0 {name=Narm2n model=nmos_lvt nfin=1}
C {lab_pin.sym} 500 630 0 1 {name=l49 lab=arm}
C {lab_pin.sym} 460 660 0 0 {name=l50 lab=armb}
C {lab_pin.sym} 500 690 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 500 660 0 1 {name=l52 lab=vss}
C {nfet.sym} 960 660 0 0 {name=Nclr model=nmos_lvt nfin=2}
C {lab_pin.sym} 980 630 0 1 {name=l53 lab=ramp_b}
C {lab_pin.sym} 940 660 0 0 {name=l54 lab=gate_clr}
C {lab_pin.sym} 980 690 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 980 660 0 1 {name=l56 lab=vss}
T {clear drops arm at once} 1030 640 0 0 0.2 0.2 {}
T {code capacitors} -60 1000 0 0 0.3 0.3 {}
L 4 -60 1035 1840 1035 {}
C {nfet.sym} 0 1080 0 0 {name=Nsca0 model=nmos_lvt nfin=1}
C {lab_pin.sym} 20 1050 0 1 {name=l57 lab=ramp_a}
C {lab_pin.sym} -20 1080 0 0 {name=l58 lab=gf0}
C {lab_pin.sym} 20 1110 0 1 {name=l59 lab=ca0}
C {lab_pin.sym} 20 1080 0 1 {name=l60 lab=vss}
C {capa.sym} 480 1080 0 0 {name=Cca0 value=\{2.75f*cscale\} m=1}
C {lab_pin.sym} 480 1050 0 0 {name=l61 lab=ca0}
C {lab_pin.sym} 480 1110 0 0 {name=l62 lab=vss}
T {less the wire load of its node} 550 1060 0 0 0.2 0.2 {}
C {nfet.sym} 960 1080 0 0 {name=Nsca1 model=nmos_lvt nfin=2}
C {lab_pin.sym} 980 1050 0 1 {name=l63 lab=ramp_a}
C {lab_pin.sym} 940 1080 0 0 {name=l64 lab=gf1}
C {lab_pin.sym} 980 1110 0 1 {name=l65 lab=ca1}
C {lab_pin.sym} 980 1080 0 1 {name=l66 lab=vss}
C {capa.sym} 1440 1080 0 0 {name=Cca1 value=\{5.65f*cscale\} m=1}
C {lab_pin.sym} 1440 1050 0 0 {name=l67 lab=ca1}
C {lab_pin.sym} 1440 1110 0 0 {name=l68 lab=vss}
C {nfet.sym} 0 1300 0 0 {name=Nsca2 model=nmos_lvt nfin=4}
C {lab_pin.sym} 20 1270 0 1 {name=l69 lab=ramp_a}
C {lab_pin.sym} -20 1300 0 0 {name=l70 lab=gf2}
C {lab_pin.sym} 20 1330 0 1 {name=l71 lab=ca2}
C {lab_pin.sym} 20 1300 0 1 {name=l72 lab=vss}
C {capa.sym} 480 1300 0 0 {name=Cca2 value=\{11.45f*cscale\} m=1}
C {lab_pin.sym} 480 1270 0 0 {name=l73 lab=ca2}
C {lab_pin.sym} 480 1330 0 0 {name=l74 lab=vss}
C {nfet.sym} 960 1300 0 0 {name=Nsca3 model=nmos_lvt nfin=8}
C {lab_pin.sym} 980 1270 0 1 {name=l75 lab=ramp_a}
C {lab_pin.sym} 940 1300 0 0 {name=l76 lab=gf3}
C {lab_pin.sym} 980 1330 0 1 {name=l77 lab=ca3}
C {lab_pin.sym} 980 1300 0 1 {name=l78 lab=vss}
C {capa.sym} 1440 1300 0 0 {name=Cca3 value=\{23.05f*cscale\} m=1}
C {lab_pin.sym} 1440 1270 0 0 {name=l79 lab=ca3}
C {lab_pin.sym} 1440 1330 0 0 {name=l80 lab=vss}
C {nfet.sym} 0 1520 0 0 {name=Nsca4 model=nmos_lvt nfin=16}
C {lab_pin.sym} 20 1490 0 1 {name=l81 lab=ramp_a}
C {lab_pin.sym} -20 1520 0 0 {name=l82 lab=gf4}
C {lab_pin.sym} 20 1550 0 1 {name=l83 lab=ca4}
C {lab_pin.sym} 20 1520 0 1 {name=l84 lab=vss}
C {capa.sym} 480 1520 0 0 {name=Cca4 value=\{46.25f*cscale\} m=1}
C {lab_pin.sym} 480 1490 0 0 {name=l85 lab=ca4}
C {lab_pin.sym} 480 1550 0 0 {name=l86 lab=vss}
C {nfet.sym} 960 1520 0 0 {name=Nsca5 model=nmos_lvt nfin=32}
C {lab_pin.sym} 980 1490 0 1 {name=l87 lab=ramp_a}
C {lab_pin.sym} 940 1520 0 0 {name=l88 lab=gf5}
C {lab_pin.sym} 980 1550 0 1 {name=l89 lab=ca5}
C {lab_pin.sym} 980 1520 0 1 {name=l90 lab=vss}
C {capa.sym} 1440 1520 0 0 {name=Cca5 value=\{92.65f*cscale\} m=1}
C {lab_pin.sym} 1440 1490 0 0 {name=l91 lab=ca5}
C {lab_pin.sym} 1440 1550 0 0 {name=l92 lab=vss}
C {nfet.sym} 0 1740 0 0 {name=Nscb0 model=nmos_lvt nfin=1}
C {lab_pin.sym} 20 1710 0 1 {name=l93 lab=ramp_b}
C {lab_pin.sym} -20 1740 0 0 {name=l94 lab=gf0}
C {lab_pin.sym} 20 1770 0 1 {name=l95 lab=cb0}
C {lab_pin.sym} 20 1740 0 1 {name=l96 lab=vss}
C {capa.sym} 480 1740 0 0 {name=Ccb0 value=\{2.75f*cscale\} m=1}
C {lab_pin.sym} 480 1710 0 0 {name=l97 lab=cb0}
C {lab_pin.sym} 480 1770 0 0 {name=l98 lab=vss}
T {less the wire load of its node} 550 1720 0 0 0.2 0.2 {}
C {nfet.sym} 960 1740 0 0 {name=Nscb1 model=nmos_lvt nfin=2}
C {lab_pin.sym} 980 1710 0 1 {name=l99 lab=ramp_b}
C {lab_pin.sym} 940 1740 0 0 {name=l100 lab=gf1}
C {lab_pin.sym} 980 1770 0 1 {name=l101 lab=cb1}
C {lab_pin.sym} 980 1740 0 1 {name=l102 lab=vss}
C {capa.sym} 1440 1740 0 0 {name=Ccb1 value=\{5.65f*cscale\} m=1}
C {lab_pin.sym} 1440 1710 0 0 {name=l103 lab=cb1}
C {lab_pin.sym} 1440 1770 0 0 {name=l104 lab=vss}
C {nfet.sym} 0 1960 0 0 {name=Nscb2 model=nmos_lvt nfin=4}
C {lab_pin.sym} 20 1930 0 1 {name=l105 lab=ramp_b}
C {lab_pin.sym} -20 1960 0 0 {name=l106 lab=gf2}
C {lab_pin.sym} 20 1990 0 1 {name=l107 lab=cb2}
C {lab_pin.sym} 20 1960 0 1 {name=l108 lab=vss}
C {capa.sym} 480 1960 0 0 {name=Ccb2 value=\{11.45f*cscale\} m=1}
C {lab_pin.sym} 480 1930 0 0 {name=l109 lab=cb2}
C {lab_pin.sym} 480 1990 0 0 {name=l110 lab=vss}
C {nfet.sym} 960 1960 0 0 {name=Nscb3 model=nmos_lvt nfin=8}
C {lab_pin.sym} 980 1930 0 1 {name=l111 lab=ramp_b}
C {lab_pin.sym} 940 1960 0 0 {name=l112 lab=gf3}
C {lab_pin.sym} 980 1990 0 1 {name=l113 lab=cb3}
C {lab_pin.sym} 980 1960 0 1 {name=l114 lab=vss}
C {capa.sym} 1440 1960 0 0 {name=Ccb3 value=\{23.05f*cscale\} m=1}
C {lab_pin.sym} 1440 1930 0 0 {name=l115 lab=cb3}
C {lab_pin.sym} 1440 1990 0 0 {name=l116 lab=vss}
C {nfet.sym} 0 2180 0 0 {name=Nscb4 model=nmos_lvt nfin=16}
C {lab_pin.sym} 20 2150 0 1 {name=l117 lab=ramp_b}
C {lab_pin.sym} -20 2180 0 0 {name=l118 lab=gf4}
C {lab_pin.sym} 20 2210 0 1 {name=l119 lab=cb4}
C {lab_pin.sym} 20 2180 0 1 {name=l120 lab=vss}
C {capa.sym} 480 2180 0 0 {name=Ccb4 value=\{46.25f*cscale\} m=1}
C {lab_pin.sym} 480 2150 0 0 {name=l121 lab=cb4}
C {lab_pin.sym} 480 2210 0 0 {name=l122 lab=vss}
C {nfet.sym} 960 2180 0 0 {name=Nscb5 model=nmos_lvt nfin=32}
C {lab_pin.sym} 980 2150 0 1 {name=l123 lab=ramp_b}
C {lab_pin.sym} 940 2180 0 0 {name=l124 lab=gf5}
C {lab_pin.sym} 980 2210 0 1 {name=l125 lab=cb5}
C {lab_pin.sym} 980 2180 0 1 {name=l126 lab=vss}
C {capa.sym} 1440 2180 0 0 {name=Ccb5 value=\{92.65f*cscale\} m=1}
C {lab_pin.sym} 1440 2150 0 0 {name=l127 lab=cb5}
C {lab_pin.sym} 1440 2210 0 0 {name=l128 lab=vss}
T {close count} -60 2520 0 0 0.3 0.3 {}
L 4 -60 2555 1840 2555 {}
C {pfet.sym} 0 2600 0 0 {name=Npdp model=pmos_lvt nfin=1}
C {lab_pin.sym} 20 2570 0 1 {name=l129 lab=vdd}
C {lab_pin.sym} -20 2600 0 0 {name=l130 lab=pd_n}
C {lab_pin.sym} 20 2630 0 1 {name=l131 lab=pdx}
C {lab_pin.sym} 20 2600 0 1 {name=l132 lab=vdd}
C {nfet.sym} 480 2600 0 0 {name=Npdn model=nmos_lvt nfin=1}
C {lab_pin.sym} 500 2570 0 1 {name=l133 lab=pdx}
C {lab_pin.sym} 460 2600 0 0 {name=l134 lab=pd_n}
C {lab_pin.sym} 500 2630 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 500 2600 0 1 {name=l136 lab=vss}
C {pfet.sym} 960 2600 0 0 {name=Nd4p model=pmos_lvt nfin=1}
C {lab_pin.sym} 980 2570 0 1 {name=l137 lab=vdd}
C {lab_pin.sym} 940 2600 0 0 {name=l138 lab=div4}
C {lab_pin.sym} 980 2630 0 1 {name=l139 lab=d4b}
C {lab_pin.sym} 980 2600 0 1 {name=l140 lab=vdd}
C {nfet.sym} 1440 2600 0 0 {name=Nd4n model=nmos_lvt nfin=1}
C {lab_pin.sym} 1460 2570 0 1 {name=l141 lab=d4b}
C {lab_pin.sym} 1420 2600 0 0 {name=l142 lab=div4}
C {lab_pin.sym} 1460 2630 0 1 {name=l143 lab=vss}
C {lab_pin.sym} 1460 2600 0 1 {name=l144 lab=vss}
C {nfet.sym} 0 2820 0 0 {name=Nc1tmn model=nmos_lvt nfin=1}
C {lab_pin.sym} 20 2790 0 1 {name=l145 lab=c1_m}
C {lab_pin.sym} -20 2820 0 0 {name=l146 lab=d4b}
C {lab_pin.sym} 20 2850 0 1 {name=l147 lab=armb}
C {lab_pin.sym} 20 2820 0 1 {name=l148 lab=vss}
C {pfet.sym} 480 2820 0 0 {name=Nc1tmp model=pmos_lvt nfin=1}
C {lab_pin.sym} 500 2790 0 1 {name=l149 lab=armb}
C {lab_pin.sym} 460 2820 0 0 {name=l150 lab=div4}
C {lab_pin.sym} 500 2850 0 1 {name=l151 lab=c1_m}
C {lab_pin.sym} 500 2820 0 1 {name=l152 lab=vdd}
C {pfet.sym} 960 2820 0 0 {name=Nc1rmpa model=pmos_lvt nfin=1}
C {lab_pin.sym} 980 2790 0 1 {name=l153 lab=vdd}
C {lab_pin.sym} 940 2820 0 0 {name=l154 lab=c1_m}
C {lab_pin.sym} 980 2850 0 1 {name=l155 lab=c1_mb}
C {lab_pin.sym} 980 2820 0 1 {name=l156 lab=vdd}
C {pfet.sym} 1440 2820 0 0 {name=Nc1rmpb model=pmos_lvt nfin=1}
C {lab_pin.sym} 1460 2790 0 1 {name=l157 lab=vdd}
C {lab_pin.sym} 1420 2820 0 0 {name=l158 lab=gate}
C {lab_pin.sym} 1460 2850 0 1 {name=l159 lab=c1_mb}
C {lab_pin.sym} 1460 2820 0 1 {name=l160 lab=vdd}
C {nfet.sym} 0 3040 0 0 {name=Nc1rmna model=nmos_lvt nfin=1}
C {lab_pin.sym} 20 3010 0 1 {name=l161 lab=c1_mb}
C {lab_pin.sym} -20 3040 0 0 {name=l162 lab=c1_m}
C {lab_pin.sym} 20 3070 0 1 {name=l163 lab=c1rm_x}
C {lab_pin.sym} 20 3040 0 1 {name=l164 lab=vss}
C {nfet.sym} 480 3040 0 0 {name=Nc1rmnb model=nmos_lvt nfin=1}
C {lab_pin.sym} 500 3010 0 1 {name=l165 lab=c1rm_x}
C {lab_pin.sym} 460 3040 0 0 {name=l166 lab=gate}
C {lab_pin.sym} 500 3070 0 1 {name=l167 lab=vss}
C {lab_pin.sym} 500 3040 0 1 {name=l168 lab=vss}
C {pfet.sym} 960 3040 0 0 {name=Nc1fmp1 model=pmos_lvt nfin=1}
C {lab_pin.sym} 980 3010 0 1 {name=l169 lab=vdd}
C {lab_pin.sym} 940 3040 0 0 {name=l170 lab=c1_mb}
C {lab_pin.sym} 980 3070 0 1 {name=l171 lab=c1fm_u}
C {lab_pin.sym} 980 3040 0 1 {name=l172 lab=vdd}
C {pfet.sym} 1440 3040 0 0 {name=Nc1fmp2 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1460 3010 0 1 {name=l173 lab=c1fm_u}
C {lab_pin.sym} 1420 3040 0 0 {name=l174 lab=d4b}
C {lab_pin.sym} 1460 3070 0 1 {name=l175 lab=c1_m}
C {lab_pin.sym} 1460 3040 0 1 {name=l176 lab=vdd}
C {nfet.sym} 0 3260 0 0 {name=Nc1fmn2 model=nmos_lvt nfin=1}
C {lab_pin.sym} 20 3230 0 1 {name=l177 lab=c1_m}
C {lab_pin.sym} -20 3260 0 0 {name=l178 lab=div4}
C {lab_pin.sym} 20 3290 0 1 {name=l179 lab=c1fm_w}
C {lab_pin.sym} 20 3260 0 1 {name=l180 lab=vss}
C {nfet.sym} 480 3260 0 0 {name=Nc1fmn1 model=nmos_lvt nfin=1}
C {lab_pin.sym} 500 3230 0 1 {name=l181 lab=c1fm_w}
C {lab_pin.sym} 460 3260 0 0 {name=l182 lab=c1_mb}
C {lab_pin.sym} 500 3290 0 1 {name=l183 lab=vss}
C {lab_pin.sym} 500 3260 0 1 {name=l184 lab=vss}
C {nfet.sym} 960 3260 0 0 {name=Nc1tsn model=nmos_lvt nfin=1}
C {lab_pin.sym} 980 3230 0 1 {name=l185 lab=c1_s}
C {lab_pin.sym} 940 3260 0 0 {name=l186 lab=div4}
C {lab_pin.sym} 980 3290 0 1 {name=l187 lab=c1_mb}
C {lab_pin.sym} 980 3260 0 1 {name=l188 lab=vss}
C {pfet.sym} 1440 3260 0 0 {name=Nc1tsp model=pmos_lvt nfin=1}
C {lab_pin.sym} 1460 3230 0 1 {name=l189 lab=c1_mb}
C {lab_pin.sym} 1420 3260 0 0 {name=l190 lab=d4b}
C {lab_pin.sym} 1460 3290 0 1 {name=l191 lab=c1_s}
C {lab_pin.sym} 1460 3260 0 1 {name=l192 lab=vdd}
C {pfet.sym} 0 3480 0 0 {name=Nc1rspa model=pmos_lvt nfin=1}
C {lab_pin.sym} 20 3450 0 1 {name=l193 lab=c1rs_x}
C {lab_pin.sym} -20 3480 0 0 {name=l194 lab=c1_s}
C {lab_pin.sym} 20 3510 0 1 {name=l195 lab=stop1}
C {lab_pin.sym} 20 3480 0 1 {name=l196 lab=vdd}
C {pfet.sym} 480 3480 0 0 {name=Nc1rspb model=pmos_lvt nfin=1}
C {lab_pin.sym} 500 3450 0 1 {name=l197 lab=vdd}
C {lab_pin.sym} 460 3480 0 0 {name=l198 lab=gateb}
C {lab_pin.sym} 500 3510 0 1 {name=l199 lab=c1rs_x}
C {lab_pin.sym} 500 3480 0 1 {name=l200 lab=vdd}
C {nfet.sym} 960 3480 0 0 {name=Nc1rsna model=nmos_lvt nfin=1}
C {lab_pin.sym} 980 3450 0 1 {name=l201 lab=stop1}
C {lab_pin.sym} 940 3480 0 0 {name=l202 lab=c1_s}
C {lab_pin.sym} 980 3510 0 1 {name=l203 lab=vss}
C {lab_pin.sym} 980 3480 0 1 {name=l204 lab=vss}
C {nfet.sym} 1440 3480 0 0 {name=Nc1rsnb model=nmos_lvt nfin=1}
C {lab_pin.sym} 1460 3450 0 1 {name=l205 lab=stop1}
C {lab_pin.sym} 1420 3480 0 0 {name=l206 lab=gateb}
C {lab_pin.sym} 1460 3510 0 1 {name=l207 lab=vss}
C {lab_pin.sym} 1460 3480 0 1 {name=l208 lab=vss}
C {pfet.sym} 0 3700 0 0 {name=Nc1fsp1 model=pmos_lvt nfin=1}
C {lab_pin.sym} 20 3670 0 1 {name=l209 lab=vdd}
C {lab_pin.sym} -20 3700 0 0 {name=l210 lab=stop1}
C {lab_pin.sym} 20 3730 0 1 {name=l211 lab=c1fs_u}
C {lab_pin.sym} 20 3700 0 1 {name=l212 lab=vdd}
C {pfet.sym} 480 3700 0 0 {name=Nc1fsp2 model=pmos_lvt nfin=1}
C {lab_pin.sym} 500 3670 0 1 {name=l213 lab=c1fs_u}
C {lab_pin.sym} 460 3700 0 0 {name=l214 lab=div4}
C {lab_pin.sym} 500 3730 0 1 {name=l215 lab=c1_s}
C {lab_pin.sym} 500 3700 0 1 {name=l216 lab=vdd}
C {nfet.sym} 960 3700 0 0 {name=Nc1fsn2 model=nmos_lvt nfin=1}
C {lab_pin.sym} 980 3670 0 1 {name=l217 lab=c1_s}
C {lab_pin.sym} 940 3700 0 0 {name=l218 lab=d4b}
C {lab_pin.sym} 980 3730 0 1 {name=l219 lab=c1fs_w}
C {lab_pin.sym} 980 3700 0 1 {name=l220 lab=vss}
C {nfet.sym} 1440 3700 0 0 {name=Nc1fsn1 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1460 3670 0 1 {name=l221 lab=c1fs_w}
C {lab_pin.sym} 1420 3700 0 0 {name=l222 lab=stop1}
C {lab_pin.sym} 1460 3730 0 1 {name=l223 lab=vss}
C {lab_pin.sym} 1460 3700 0 1 {name=l224 lab=vss}
C {nfet.sym} 0 3920 0 0 {name=Nc2tmn model=nmos_lvt nfin=1}
C {lab_pin.sym} 20 3890 0 1 {name=l225 lab=c2_m}
C {lab_pin.sym} -20 3920 0 0 {name=l226 lab=inp}
C {lab_pin.sym} 20 3950 0 1 {name=l227 lab=stop1}
C {lab_pin.sym} 20 3920 0 1 {name=l228 lab=vss}
C {pfet.sym} 480 3920 0 0 {name=Nc2tmp model=pmos_lvt nfin=1}
C {lab_pin.sym} 500 3890 0 1 {name=l229 lab=stop1}
C {lab_pin.sym} 460 3920 0 0 {name=l230 lab=inn}
C {lab_pin.sym} 500 3950 0 1 {name=l231 lab=c2_m}
C {lab_pin.sym} 500 3920 0 1 {name=l232 lab=vdd}
C {pfet.sym} 960 3920 0 0 {name=Nc2rmpa model=pmos_lvt nfin=1}
C {lab_pin.sym} 980 3890 0 1 {name=l233 lab=vdd}
C {lab_pin.sym} 940 3920 0 0 {name=l234 lab=c2_m}
C {lab_pin.sym} 980 3950 0 1 {name=l235 lab=c2_mb}
C {lab_pin.sym} 980 3920 0 1 {name=l236 lab=vdd}
C {pfet.sym} 1440 3920 0 0 {name=Nc2rmpb model=pmos_lvt nfin=1}
C {lab_pin.sym} 1460 3890 0 1 {name=l237 lab=vdd}
C {lab_pin.sym} 1420 3920 0 0 {name=l238 lab=gate}
C {lab_pin.sym} 1460 3950 0 1 {name=l239 lab=c2_mb}
C {lab_pin.sym} 1460 3920 0 1 {name=l240 lab=vdd}
C {nfet.sym} 0 4140 0 0 {name=Nc2rmna model=nmos_lvt nfin=1}
C {lab_pin.sym} 20 4110 0 1 {name=l241 lab=c2_mb}
C {lab_pin.sym} -20 4140 0 0 {name=l242 lab=c2_m}
C {lab_pin.sym} 20 4170 0 1 {name=l243 lab=c2rm_x}
C {lab_pin.sym} 20 4140 0 1 {name=l244 lab=vss}
C {nfet.sym} 480 4140 0 0 {name=Nc2rmnb model=nmos_lvt nfin=1}
C {lab_pin.sym} 500 4110 0 1 {name=l245 lab=c2rm_x}
C {lab_pin.sym} 460 4140 0 0 {name=l246 lab=gate}
C {lab_pin.sym} 500 4170 0 1 {name=l247 lab=vss}
C {lab_pin.sym} 500 4140 0 1 {name=l248 lab=vss}
C {pfet.sym} 960 4140 0 0 {name=Nc2fmp1 model=pmos_lvt nfin=1}
C {lab_pin.sym} 980 4110 0 1 {name=l249 lab=vdd}
C {lab_pin.sym} 940 4140 0 0 {name=l250 lab=c2_mb}
C {lab_pin.sym} 980 4170 0 1 {name=l251 lab=c2fm_u}
C {lab_pin.sym} 980 4140 0 1 {name=l252 lab=vdd}
C {pfet.sym} 1440 4140 0 0 {name=Nc2fmp2 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1460 4110 0 1 {name=l253 lab=c2fm_u}
C {lab_pin.sym} 1420 4140 0 0 {name=l254 lab=inp}
C {lab_pin.sym} 1460 4170 0 1 {name=l255 lab=c2_m}
C {lab_pin.sym} 1460 4140 0 1 {name=l256 lab=vdd}
C {nfet.sym} 0 4360 0 0 {name=Nc2fmn2 model=nmos_lvt nfin=1}
C {lab_pin.sym} 20 4330 0 1 {name=l257 lab=c2_m}
C {lab_pin.sym} -20 4360 0 0 {name=l258 lab=inn}
C {lab_pin.sym} 20 4390 0 1 {name=l259 lab=c2fm_w}
C {lab_pin.sym} 20 4360 0 1 {name=l260 lab=vss}
C {nfet.sym} 480 4360 0 0 {name=Nc2fmn1 model=nmos_lvt nfin=1}
C {lab_pin.sym} 500 4330 0 1 {name=l261 lab=c2fm_w}
C {lab_pin.sym} 460 4360 0 0 {name=l262 lab=c2_mb}
C {lab_pin.sym} 500 4390 0 1 {name=l263 lab=vss}
C {lab_pin.sym} 500 4360 0 1 {name=l264 lab=vss}
C {nfet.sym} 960 4360 0 0 {name=Nc2tsn model=nmos_lvt nfin=1}
C {lab_pin.sym} 980 4330 0 1 {name=l265 lab=c2_s}
C {lab_pin.sym} 940 4360 0 0 {name=l266 lab=inn}
C {lab_pin.sym} 980 4390 0 1 {name=l267 lab=c2_mb}
C {lab_pin.sym} 980 4360 0 1 {name=l268 lab=vss}
C {pfet.sym} 1440 4360 0 0 {name=Nc2tsp model=pmos_lvt nfin=1}
C {lab_pin.sym} 1460 4330 0 1 {name=l269 lab=c2_mb}
C {lab_pin.sym} 1420 4360 0 0 {name=l270 lab=inp}
C {lab_pin.sym} 1460 4390 0 1 {name=l271 lab=c2_s}
C {lab_pin.sym} 1460 4360 0 1 {name=l272 lab=vdd}
C {pfet.sym} 0 4580 0 0 {name=Nc2rspa model=pmos_lvt nfin=1}
C {lab_pin.sym} 20 4550 0 1 {name=l273 lab=c2rs_x}
C {lab_pin.sym} -20 4580 0 0 {name=l274 lab=c2_s}
C {lab_pin.sym} 20 4610 0 1 {name=l275 lab=stop2}
C {lab_pin.sym} 20 4580 0 1 {name=l276 lab=vdd}
C {pfet.sym} 480 4580 0 0 {name=Nc2rspb model=pmos_lvt nfin=1}
C {lab_pin.sym} 500 4550 0 1 {name=l277 lab=vdd}
C {lab_pin.sym} 460 4580 0 0 {name=l278 lab=gateb}
C {lab_pin.sym} 500 4610 0 1 {name=l279 lab=c2rs_x}
C {lab_pin.sym} 500 4580 0 1 {name=l280 lab=vdd}
C {nfet.sym} 960 4580 0 0 {name=Nc2rsna model=nmos_lvt nfin=1}
C {lab_pin.sym} 980 4550 0 1 {name=l281 lab=stop2}
C {lab_pin.sym} 940 4580 0 0 {name=l282 lab=c2_s}
C {lab_pin.sym} 980 4610 0 1 {name=l283 lab=vss}
C {lab_pin.sym} 980 4580 0 1 {name=l284 lab=vss}
C {nfet.sym} 1440 4580 0 0 {name=Nc2rsnb model=nmos_lvt nfin=1}
C {lab_pin.sym} 1460 4550 0 1 {name=l285 lab=stop2}
C {lab_pin.sym} 1420 4580 0 0 {name=l286 lab=gateb}
C {lab_pin.sym} 1460 4610 0 1 {name=l287 lab=vss}
C {lab_pin.sym} 1460 4580 0 1 {name=l288 lab=vss}
C {pfet.sym} 0 4800 0 0 {name=Nc2fsp1 model=pmos_lvt nfin=1}
C {lab_pin.sym} 20 4770 0 1 {name=l289 lab=vdd}
C {lab_pin.sym} -20 4800 0 0 {name=l290 lab=stop2}
C {lab_pin.sym} 20 4830 0 1 {name=l291 lab=c2fs_u}
C {lab_pin.sym} 20 4800 0 1 {name=l292 lab=vdd}
C {pfet.sym} 480 4800 0 0 {name=Nc2fsp2 model=pmos_lvt nfin=1}
C {lab_pin.sym} 500 4770 0 1 {name=l293 lab=c2fs_u}
C {lab_pin.sym} 460 4800 0 0 {name=l294 lab=inn}
C {lab_pin.sym} 500 4830 0 1 {name=l295 lab=c2_s}
C {lab_pin.sym} 500 4800 0 1 {name=l296 lab=vdd}
C {nfet.sym} 960 4800 0 0 {name=Nc2fsn2 model=nmos_lvt nfin=1}
C {lab_pin.sym} 980 4770 0 1 {name=l297 lab=c2_s}
C {lab_pin.sym} 940 4800 0 0 {name=l298 lab=inp}
C {lab_pin.sym} 980 4830 0 1 {name=l299 lab=c2fs_w}
C {lab_pin.sym} 980 4800 0 1 {name=l300 lab=vss}
C {nfet.sym} 1440 4800 0 0 {name=Nc2fsn1 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1460 4770 0 1 {name=l301 lab=c2fs_w}
C {lab_pin.sym} 1420 4800 0 0 {name=l302 lab=stop2}
C {lab_pin.sym} 1460 4830 0 1 {name=l303 lab=vss}
C {lab_pin.sym} 1460 4800 0 1 {name=l304 lab=vss}
C {nfet.sym} 0 5020 0 0 {name=Nc3tmn model=nmos_lvt nfin=1}
C {lab_pin.sym} 20 4990 0 1 {name=l305 lab=c3_m}
C {lab_pin.sym} -20 5020 0 0 {name=l306 lab=inp}
C {lab_pin.sym} 20 5050 0 1 {name=l307 lab=stop2}
C {lab_pin.sym} 20 5020 0 1 {name=l308 lab=vss}
C {pfet.sym} 480 5020 0 0 {name=Nc3tmp model=pmos_lvt nfin=1}
C {lab_pin.sym} 500 4990 0 1 {name=l309 lab=stop2}
C {lab_pin.sym} 460 5020 0 0 {name=l310 lab=inn}
C {lab_pin.sym} 500 5050 0 1 {name=l311 lab=c3_m}
C {lab_pin.sym} 500 5020 0 1 {name=l312 lab=vdd}
C {pfet.sym} 960 5020 0 0 {name=Nc3rmpa model=pmos_lvt nfin=1}
C {lab_pin.sym} 980 4990 0 1 {name=l313 lab=vdd}
C {lab_pin.sym} 940 5020 0 0 {name=l314 lab=c3_m}
C {lab_pin.sym} 980 5050 0 1 {name=l315 lab=stopb}
C {lab_pin.sym} 980 5020 0 1 {name=l316 lab=vdd}
C {pfet.sym} 1440 5020 0 0 {name=Nc3rmpb model=pmos_lvt nfin=1}
C {lab_pin.sym} 1460 4990 0 1 {name=l317 lab=vdd}
C {lab_pin.sym} 1420 5020 0 0 {name=l318 lab=gate}
C {lab_pin.sym} 1460 5050 0 1 {name=l319 lab=stopb}
C {lab_pin.sym} 1460 5020 0 1 {name=l320 lab=vdd}
C {nfet.sym} 0 5240 0 0 {name=Nc3rmna model=nmos_lvt nfin=1}
C {lab_pin.sym} 20 5210 0 1 {name=l321 lab=stopb}
C {lab_pin.sym} -20 5240 0 0 {name=l322 lab=c3_m}
C {lab_pin.sym} 20 5270 0 1 {name=l323 lab=c3rm_x}
C {lab_pin.sym} 20 5240 0 1 {name=l324 lab=vss}
C {nfet.sym} 480 5240 0 0 {name=Nc3rmnb model=nmos_lvt nfin=1}
C {lab_pin.sym} 500 5210 0 1 {name=l325 lab=c3rm_x}
C {lab_pin.sym} 460 5240 0 0 {name=l326 lab=gate}
C {lab_pin.sym} 500 5270 0 1 {name=l327 lab=vss}
C {lab_pin.sym} 500 5240 0 1 {name=l328 lab=vss}
C {pfet.sym} 960 5240 0 0 {name=Nc3fmp1 model=pmos_lvt nfin=1}
C {lab_pin.sym} 980 5210 0 1 {name=l329 lab=vdd}
C {lab_pin.sym} 940 5240 0 0 {name=l330 lab=stopb}
C {lab_pin.sym} 980 5270 0 1 {name=l331 lab=c3fm_u}
C {lab_pin.sym} 980 5240 0 1 {name=l332 lab=vdd}
C {pfet.sym} 1440 5240 0 0 {name=Nc3fmp2 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1460 5210 0 1 {name=l333 lab=c3fm_u}
C {lab_pin.sym} 1420 5240 0 0 {name=l334 lab=inp}
C {lab_pin.sym} 1460 5270 0 1 {name=l335 lab=c3_m}
C {lab_pin.sym} 1460 5240 0 1 {name=l336 lab=vdd}
C {nfet.sym} 0 5460 0 0 {name=Nc3fmn2 model=nmos_lvt nfin=1}
C {lab_pin.sym} 20 5430 0 1 {name=l337 lab=c3_m}
C {lab_pin.sym} -20 5460 0 0 {name=l338 lab=inn}
C {lab_pin.sym} 20 5490 0 1 {name=l339 lab=c3fm_w}
C {lab_pin.sym} 20 5460 0 1 {name=l340 lab=vss}
C {nfet.sym} 480 5460 0 0 {name=Nc3fmn1 model=nmos_lvt nfin=1}
C {lab_pin.sym} 500 5430 0 1 {name=l341 lab=c3fm_w}
C {lab_pin.sym} 460 5460 0 0 {name=l342 lab=stopb}
C {lab_pin.sym} 500 5490 0 1 {name=l343 lab=vss}
C {lab_pin.sym} 500 5460 0 1 {name=l344 lab=vss}
T {gate latch} -60 5800 0 0 0.3 0.3 {}
L 4 -60 5835 1840 5835 {}
C {nfet.sym} 0 5880 0 0 {name=Nnxna model=nmos_lvt nfin=1}
C {lab_pin.sym} 20 5850 0 1 {name=l345 lab=nx_x}
C {lab_pin.sym} -20 5880 0 0 {name=l346 lab=arm}
C {lab_pin.sym} 20 5910 0 1 {name=l347 lab=vss}
C {lab_pin.sym} 20 5880 0 1 {name=l348 lab=vss}
C {nfet.sym} 480 5880 0 0 {name=Nnxnb model=nmos_lvt nfin=1}
C {lab_pin.sym} 500 5850 0 1 {name=l349 lab=nx_x}
C {lab_pin.sym} 460 5880 0 0 {name=l350 lab=gate}
C {lab_pin.sym} 500 5910 0 1 {name=l351 lab=vss}
C {lab_pin.sym} 500 5880 0 1 {name=l352 lab=vss}
C {nfet.sym} 960 5880 0 0 {name=Nnxnc model=nmos_lvt nfin=1}
C {lab_pin.sym} 980 5850 0 1 {name=l353 lab=next_b}
C {lab_pin.sym} 940 5880 0 0 {name=l354 lab=stopb}
C {lab_pin.sym} 980 5910 0 1 {name=l355 lab=nx_x}
C {lab_pin.sym} 980 5880 0 1 {name=l356 lab=vss}
C {pfet.sym} 1440 5880 0 0 {name=Nnxpc model=pmos_lvt nfin=1}
C {lab_pin.sym} 1460 5850 0 1 {name=l357 lab=vdd}
C {lab_pin.sym} 1420 5880 0 0 {name=l358 lab=stopb}
C {lab_pin.sym} 1460 5910 0 1 {name=l359 lab=next_b}
C {lab_pin.sym} 1460 5880 0 1 {name=l360 lab=vdd}
C {pfet.sym} 0 6100 0 0 {name=Nnxpa model=pmos_lvt nfin=1}
C {lab_pin.sym} 20 6070 0 1 {name=l361 lab=nx_u}
C {lab_pin.sym} -20 6100 0 0 {name=l362 lab=arm}
C {lab_pin.sym} 20 6130 0 1 {name=l363 lab=next_b}
C {lab_pin.sym} 20 6100 0 1 {name=l364 lab=vdd}
C {pfet.sym} 480 6100 0 0 {name=Nnxpb model=pmos_lvt nfin=1}
C {lab_pin.sym} 500 6070 0 1 {name=l365 lab=vdd}
C {lab_pin.sym} 460 6100 0 0 {name=l366 lab=gate}
C {lab_pin.sym} 500 6130 0 1 {name=l367 lab=nx_u}
C {lab_pin.sym} 500 6100 0 1 {name=l368 lab=vdd}
C {nfet.sym} 960 6100 0 0 {name=Ngln model=nmos_lvt nfin=1}
C {lab_pin.sym} 980 6070 0 1 {name=l369 lab=gate_l}
C {lab_pin.sym} 940 6100 0 0 {name=l370 lab=inn}
C {lab_pin.sym} 980 6130 0 1 {name=l371 lab=next_b}
C {lab_pin.sym} 980 6100 0 1 {name=l372 lab=vss}
C {pfet.sym} 1440 6100 0 0 {name=Nglp model=pmos_lvt nfin=1}
C {lab_pin.sym} 1460 6070 0 1 {name=l373 lab=next_b}
C {lab_pin.sym} 1420 6100 0 0 {name=l374 lab=inp}
C {lab_pin.sym} 1460 6130 0 1 {name=l375 lab=gate_l}
C {lab_pin.sym} 1460 6100 0 1 {name=l376 lab=vdd}
C {pfet.sym} 0 6320 0 0 {name=Ngnpa model=pmos_lvt nfin=3}
C {lab_pin.sym} 20 6290 0 1 {name=l377 lab=gn_x}
C {lab_pin.sym} -20 6320 0 0 {name=l378 lab=gate_l}
C {lab_pin.sym} 20 6350 0 1 {name=l379 lab=gate}
C {lab_pin.sym} 20 6320 0 1 {name=l380 lab=vdd}
T {3 fins: three in series} 70 6300 0 0 0.2 0.2 {}
C {pfet.sym} 480 6320 0 0 {name=Ngnpb model=pmos_lvt nfin=3}
C {lab_pin.sym} 500 6290 0 1 {name=l381 lab=gn_y}
C {lab_pin.sym} 460 6320 0 0 {name=l382 lab=pdx}
C {lab_pin.sym} 500 6350 0 1 {name=l383 lab=gn_x}
C {lab_pin.sym} 500 6320 0 1 {name=l384 lab=vdd}
C {pfet.sym} 960 6320 0 0 {name=Ngnpc model=pmos_lvt nfin=3}
C {lab_pin.sym} 980 6290 0 1 {name=l385 lab=vdd}
C {lab_pin.sym} 940 6320 0 0 {name=l386 lab=gate_clr}
C {lab_pin.sym} 980 6350 0 1 {name=l387 lab=gn_y}
C {lab_pin.sym} 980 6320 0 1 {name=l388 lab=vdd}
C {nfet.sym} 1440 6320 0 0 {name=Ngnna model=nmos_lvt nfin=1}
C {lab_pin.sym} 1460 6290 0 1 {name=l389 lab=gate}
C {lab_pin.sym} 1420 6320 0 0 {name=l390 lab=gate_l}
C {lab_pin.sym} 1460 6350 0 1 {name=l391 lab=vss}
C {lab_pin.sym} 1460 6320 0 1 {name=l392 lab=vss}
C {nfet.sym} 0 6540 0 0 {name=Ngnnb model=nmos_lvt nfin=1}
C {lab_pin.sym} 20 6510 0 1 {name=l393 lab=gate}
C {lab_pin.sym} -20 6540 0 0 {name=l394 lab=pdx}
C {lab_pin.sym} 20 6570 0 1 {name=l395 lab=vss}
C {lab_pin.sym} 20 6540 0 1 {name=l396 lab=vss}
C {nfet.sym} 480 6540 0 0 {name=Ngnnc model=nmos_lvt nfin=1}
C {lab_pin.sym} 500 6510 0 1 {name=l397 lab=gate}
C {lab_pin.sym} 460 6540 0 0 {name=l398 lab=gate_clr}
C {lab_pin.sym} 500 6570 0 1 {name=l399 lab=vss}
C {lab_pin.sym} 500 6540 0 1 {name=l400 lab=vss}
C {pfet.sym} 960 6540 0 0 {name=Ngkp1 model=pmos_lvt nfin=1}
C {lab_pin.sym} 980 6510 0 1 {name=l401 lab=vdd}
C {lab_pin.sym} 940 6540 0 0 {name=l402 lab=gate}
C {lab_pin.sym} 980 6570 0 1 {name=l403 lab=gk_u}
C {lab_pin.sym} 980 6540 0 1 {name=l404 lab=vdd}
C {pfet.sym} 1440 6540 0 0 {name=Ngkp2 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1460 6510 0 1 {name=l405 lab=gk_u}
C {lab_pin.sym} 1420 6540 0 0 {name=l406 lab=inn}
C {lab_pin.sym} 1460 6570 0 1 {name=l407 lab=gate_l}
C {lab_pin.sym} 1460 6540 0 1 {name=l408 lab=vdd}
C {nfet.sym} 0 6760 0 0 {name=Ngkn2 model=nmos_lvt nfin=1}
C {lab_pin.sym} 20 6730 0 1 {name=l409 lab=gate_l}
C {lab_pin.sym} -20 6760 0 0 {name=l410 lab=inp}
C {lab_pin.sym} 20 6790 0 1 {name=l411 lab=gk_w}
C {lab_pin.sym} 20 6760 0 1 {name=l412 lab=vss}
C {nfet.sym} 480 6760 0 0 {name=Ngkn1 model=nmos_lvt nfin=1}
C {lab_pin.sym} 500 6730 0 1 {name=l413 lab=gk_w}
C {lab_pin.sym} 460 6760 0 0 {name=l414 lab=gate}
C {lab_pin.sym} 500 6790 0 1 {name=l415 lab=vss}
C {lab_pin.sym} 500 6760 0 1 {name=l416 lab=vss}
C {pfet.sym} 960 6760 0 0 {name=Ngip model=pmos_lvt nfin=2}
C {lab_pin.sym} 980 6730 0 1 {name=l417 lab=vdd}
C {lab_pin.sym} 940 6760 0 0 {name=l418 lab=gate}
C {lab_pin.sym} 980 6790 0 1 {name=l419 lab=gateb}
C {lab_pin.sym} 980 6760 0 1 {name=l420 lab=vdd}
C {nfet.sym} 1440 6760 0 0 {name=Ngin model=nmos_lvt nfin=2}
C {lab_pin.sym} 1460 6730 0 1 {name=l421 lab=gateb}
C {lab_pin.sym} 1420 6760 0 0 {name=l422 lab=gate}
C {lab_pin.sym} 1460 6790 0 1 {name=l423 lab=vss}
C {lab_pin.sym} 1460 6760 0 1 {name=l424 lab=vss}
T {outputs} -60 7100 0 0 0.3 0.3 {}
L 4 -60 7135 1840 7135 {}
C {pfet.sym} 0 7180 0 0 {name=Nopa model=pmos_lvt nfin=6}
C {lab_pin.sym} 20 7150 0 1 {name=l425 lab=o_x}
C {lab_pin.sym} -20 7180 0 0 {name=l426 lab=inn}
C {lab_pin.sym} 20 7210 0 1 {name=l427 lab=out}
C {lab_pin.sym} 20 7180 0 1 {name=l428 lab=vdd}
T {drives the coarse line input} 70 7160 0 0 0.2 0.2 {}
C {pfet.sym} 480 7180 0 0 {name=Nopb model=pmos_lvt nfin=6}
C {lab_pin.sym} 500 7150 0 1 {name=l429 lab=vdd}
C {lab_pin.sym} 460 7180 0 0 {name=l430 lab=gateb}
C {lab_pin.sym} 500 7210 0 1 {name=l431 lab=o_x}
C {lab_pin.sym} 500 7180 0 1 {name=l432 lab=vdd}
C {nfet.sym} 960 7180 0 0 {name=Nona model=nmos_lvt nfin=3}
C {lab_pin.sym} 980 7150 0 1 {name=l433 lab=out}
C {lab_pin.sym} 940 7180 0 0 {name=l434 lab=inn}
C {lab_pin.sym} 980 7210 0 1 {name=l435 lab=vss}
C {lab_pin.sym} 980 7180 0 1 {name=l436 lab=vss}
C {nfet.sym} 1440 7180 0 0 {name=Nonb model=nmos_lvt nfin=3}
C {lab_pin.sym} 1460 7150 0 1 {name=l437 lab=out}
C {lab_pin.sym} 1420 7180 0 0 {name=l438 lab=gateb}
C {lab_pin.sym} 1460 7210 0 1 {name=l439 lab=vss}
C {lab_pin.sym} 1460 7180 0 1 {name=l440 lab=vss}
C {pfet.sym} 0 7400 0 0 {name=Nopp model=pmos_lvt nfin=1}
C {lab_pin.sym} 20 7370 0 1 {name=l441 lab=vdd}
C {lab_pin.sym} -20 7400 0 0 {name=l442 lab=gateb}
C {lab_pin.sym} 20 7430 0 1 {name=l443 lab=open}
C {lab_pin.sym} 20 7400 0 1 {name=l444 lab=vdd}
C {nfet.sym} 480 7400 0 0 {name=Nopn model=nmos_lvt nfin=1}
C {lab_pin.sym} 500 7370 0 1 {name=l445 lab=open}
C {lab_pin.sym} 460 7400 0 0 {name=l446 lab=gateb}
C {lab_pin.sym} 500 7430 0 1 {name=l447 lab=vss}
C {lab_pin.sym} 500 7400 0 1 {name=l448 lab=vss}
C {pfet.sym} 960 7400 0 0 {name=Nrsp model=pmos_lvt nfin=2}
C {lab_pin.sym} 980 7370 0 1 {name=l449 lab=vdd}
C {lab_pin.sym} 940 7400 0 0 {name=l450 lab=gateb}
C {lab_pin.sym} 980 7430 0 1 {name=l451 lab=rstn}
C {lab_pin.sym} 980 7400 0 1 {name=l452 lab=vdd}
T {drives the clkdiv resets} 1030 7380 0 0 0.2 0.2 {}
C {nfet.sym} 1440 7400 0 0 {name=Nrsn model=nmos_lvt nfin=2}
C {lab_pin.sym} 1460 7370 0 1 {name=l453 lab=rstn}
C {lab_pin.sym} 1420 7400 0 0 {name=l454 lab=gateb}
C {lab_pin.sym} 1460 7430 0 1 {name=l455 lab=vss}
C {lab_pin.sym} 1460 7400 0 1 {name=l456 lab=vss}
