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
C {ipin.sym} -440 400 0 0 {name=p11 lab=pd_n}
C {opin.sym} -440 440 0 0 {name=p12 lab=out}
C {opin.sym} -440 480 0 0 {name=p13 lab=open}
C {opin.sym} -440 520 0 0 {name=p14 lab=rstn}
C {iopin.sym} -440 560 0 0 {name=p15 lab=vdd}
C {iopin.sym} -440 600 0 0 {name=p16 lab=vss}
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
C {pfet.sym} 480 220 0 0 {name=Nsq2pa model=pmos_lvt nfin=8}
C {lab_pin.sym} 500 190 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 460 220 0 0 {name=l20 lab=gate_en}
C {lab_pin.sym} 500 250 0 1 {name=l21 lab=sq2_u}
C {lab_pin.sym} 500 220 0 1 {name=l22 lab=vdd}
T {8 fins: two in series} 550 200 0 0 0.2 0.2 {}
C {pfet.sym} 960 220 0 0 {name=Nsq2pb model=pmos_lvt nfin=8}
C {lab_pin.sym} 980 190 0 1 {name=l23 lab=sq2_u}
C {lab_pin.sym} 940 220 0 0 {name=l24 lab=edge_ab}
C {lab_pin.sym} 980 250 0 1 {name=l25 lab=edge_a}
C {lab_pin.sym} 980 220 0 1 {name=l26 lab=vdd}
C {nfet.sym} 1440 660 0 0 {name=Nsq2na model=nmos_lvt nfin=4}
C {lab_pin.sym} 1460 630 0 1 {name=l509 lab=edge_a}
C {lab_pin.sym} 1420 660 0 0 {name=l510 lab=edge_ab}
C {lab_pin.sym} 1460 690 0 1 {name=l511 lab=vss}
C {lab_pin.sym} 1460 660 0 1 {name=l512 lab=vss}
C {nfet.sym} 0 880 0 0 {name=Nsq2nb model=nmos_lvt nfin=4}
C {lab_pin.sym} 20 850 0 1 {name=l513 lab=edge_a}
C {lab_pin.sym} -20 880 0 0 {name=l514 lab=gate_en}
C {lab_pin.sym} 20 910 0 1 {name=l515 lab=vss}
C {lab_pin.sym} 20 880 0 1 {name=l516 lab=vss}
T {gate_en starts the second ramp at once, the first ramp times only the fall} 70 860 0 0 0.2 0.2 {}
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
T {inp falling edges since opening} -60 2520 0 0 0.3 0.3 {}
L 4 -60 2555 1840 2555 {}
C {nfet.sym} 0 2600 0 0 {name=Ncnt1tmn model=nmos_lvt nfin=1}
C {lab_pin.sym} 20 2570 0 1 {name=l129 lab=cnt1_m}
C {lab_pin.sym} -20 2600 0 0 {name=l130 lab=inp}
C {lab_pin.sym} 20 2630 0 1 {name=l131 lab=cnt2_s}
C {lab_pin.sym} 20 2600 0 1 {name=l132 lab=vss}
C {pfet.sym} 480 2600 0 0 {name=Ncnt1tmp model=pmos_lvt nfin=1}
C {lab_pin.sym} 500 2570 0 1 {name=l133 lab=cnt2_s}
C {lab_pin.sym} 460 2600 0 0 {name=l134 lab=inn}
C {lab_pin.sym} 500 2630 0 1 {name=l135 lab=cnt1_m}
C {lab_pin.sym} 500 2600 0 1 {name=l136 lab=vdd}
C {pfet.sym} 960 2600 0 0 {name=Ncnt1rmpa model=pmos_lvt nfin=1}
C {lab_pin.sym} 980 2570 0 1 {name=l137 lab=vdd}
C {lab_pin.sym} 940 2600 0 0 {name=l138 lab=cnt1_m}
C {lab_pin.sym} 980 2630 0 1 {name=l139 lab=cnt1_mb}
C {lab_pin.sym} 980 2600 0 1 {name=l140 lab=vdd}
C {pfet.sym} 1440 2600 0 0 {name=Ncnt1rmpb model=pmos_lvt nfin=1}
C {lab_pin.sym} 1460 2570 0 1 {name=l141 lab=vdd}
C {lab_pin.sym} 1420 2600 0 0 {name=l142 lab=gate}
C {lab_pin.sym} 1460 2630 0 1 {name=l143 lab=cnt1_mb}
C {lab_pin.sym} 1460 2600 0 1 {name=l144 lab=vdd}
T {held at 0 while the gate is shut} 1510 2580 0 0 0.2 0.2 {}
C {nfet.sym} 0 2820 0 0 {name=Ncnt1rmna model=nmos_lvt nfin=1}
C {lab_pin.sym} 20 2790 0 1 {name=l145 lab=cnt1_mb}
C {lab_pin.sym} -20 2820 0 0 {name=l146 lab=cnt1_m}
C {lab_pin.sym} 20 2850 0 1 {name=l147 lab=cnt1rm_x}
C {lab_pin.sym} 20 2820 0 1 {name=l148 lab=vss}
C {nfet.sym} 480 2820 0 0 {name=Ncnt1rmnb model=nmos_lvt nfin=1}
C {lab_pin.sym} 500 2790 0 1 {name=l149 lab=cnt1rm_x}
C {lab_pin.sym} 460 2820 0 0 {name=l150 lab=gate}
C {lab_pin.sym} 500 2850 0 1 {name=l151 lab=vss}
C {lab_pin.sym} 500 2820 0 1 {name=l152 lab=vss}
C {pfet.sym} 960 2820 0 0 {name=Ncnt1fmp1 model=pmos_lvt nfin=1}
C {lab_pin.sym} 980 2790 0 1 {name=l153 lab=vdd}
C {lab_pin.sym} 940 2820 0 0 {name=l154 lab=cnt1_mb}
C {lab_pin.sym} 980 2850 0 1 {name=l155 lab=cnt1fm_u}
C {lab_pin.sym} 980 2820 0 1 {name=l156 lab=vdd}
C {pfet.sym} 1440 2820 0 0 {name=Ncnt1fmp2 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1460 2790 0 1 {name=l157 lab=cnt1fm_u}
C {lab_pin.sym} 1420 2820 0 0 {name=l158 lab=inp}
C {lab_pin.sym} 1460 2850 0 1 {name=l159 lab=cnt1_m}
C {lab_pin.sym} 1460 2820 0 1 {name=l160 lab=vdd}
C {nfet.sym} 0 3040 0 0 {name=Ncnt1fmn2 model=nmos_lvt nfin=1}
C {lab_pin.sym} 20 3010 0 1 {name=l161 lab=cnt1_m}
C {lab_pin.sym} -20 3040 0 0 {name=l162 lab=inn}
C {lab_pin.sym} 20 3070 0 1 {name=l163 lab=cnt1fm_w}
C {lab_pin.sym} 20 3040 0 1 {name=l164 lab=vss}
C {nfet.sym} 480 3040 0 0 {name=Ncnt1fmn1 model=nmos_lvt nfin=1}
C {lab_pin.sym} 500 3010 0 1 {name=l165 lab=cnt1fm_w}
C {lab_pin.sym} 460 3040 0 0 {name=l166 lab=cnt1_mb}
C {lab_pin.sym} 500 3070 0 1 {name=l167 lab=vss}
C {lab_pin.sym} 500 3040 0 1 {name=l168 lab=vss}
C {nfet.sym} 960 3040 0 0 {name=Ncnt1tsn model=nmos_lvt nfin=1}
C {lab_pin.sym} 980 3010 0 1 {name=l169 lab=cnt1_s}
C {lab_pin.sym} 940 3040 0 0 {name=l170 lab=inn}
C {lab_pin.sym} 980 3070 0 1 {name=l171 lab=cnt1_mb}
C {lab_pin.sym} 980 3040 0 1 {name=l172 lab=vss}
C {pfet.sym} 1440 3040 0 0 {name=Ncnt1tsp model=pmos_lvt nfin=1}
C {lab_pin.sym} 1460 3010 0 1 {name=l173 lab=cnt1_mb}
C {lab_pin.sym} 1420 3040 0 0 {name=l174 lab=inp}
C {lab_pin.sym} 1460 3070 0 1 {name=l175 lab=cnt1_s}
C {lab_pin.sym} 1460 3040 0 1 {name=l176 lab=vdd}
C {pfet.sym} 0 3260 0 0 {name=Ncnt1ip model=pmos_lvt nfin=1}
C {lab_pin.sym} 20 3230 0 1 {name=l177 lab=vdd}
C {lab_pin.sym} -20 3260 0 0 {name=l178 lab=cnt1_s}
C {lab_pin.sym} 20 3290 0 1 {name=l179 lab=cnt1}
C {lab_pin.sym} 20 3260 0 1 {name=l180 lab=vdd}
C {nfet.sym} 480 3260 0 0 {name=Ncnt1in model=nmos_lvt nfin=1}
C {lab_pin.sym} 500 3230 0 1 {name=l181 lab=cnt1}
C {lab_pin.sym} 460 3260 0 0 {name=l182 lab=cnt1_s}
C {lab_pin.sym} 500 3290 0 1 {name=l183 lab=vss}
C {lab_pin.sym} 500 3260 0 1 {name=l184 lab=vss}
C {pfet.sym} 960 3260 0 0 {name=Ncnt1fsp1 model=pmos_lvt nfin=1}
C {lab_pin.sym} 980 3230 0 1 {name=l185 lab=vdd}
C {lab_pin.sym} 940 3260 0 0 {name=l186 lab=cnt1}
C {lab_pin.sym} 980 3290 0 1 {name=l187 lab=cnt1fs_u}
C {lab_pin.sym} 980 3260 0 1 {name=l188 lab=vdd}
C {pfet.sym} 1440 3260 0 0 {name=Ncnt1fsp2 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1460 3230 0 1 {name=l189 lab=cnt1fs_u}
C {lab_pin.sym} 1420 3260 0 0 {name=l190 lab=inn}
C {lab_pin.sym} 1460 3290 0 1 {name=l191 lab=cnt1_s}
C {lab_pin.sym} 1460 3260 0 1 {name=l192 lab=vdd}
C {nfet.sym} 0 3480 0 0 {name=Ncnt1fsn2 model=nmos_lvt nfin=1}
C {lab_pin.sym} 20 3450 0 1 {name=l193 lab=cnt1_s}
C {lab_pin.sym} -20 3480 0 0 {name=l194 lab=inp}
C {lab_pin.sym} 20 3510 0 1 {name=l195 lab=cnt1fs_w}
C {lab_pin.sym} 20 3480 0 1 {name=l196 lab=vss}
C {nfet.sym} 480 3480 0 0 {name=Ncnt1fsn1 model=nmos_lvt nfin=1}
C {lab_pin.sym} 500 3450 0 1 {name=l197 lab=cnt1fs_w}
C {lab_pin.sym} 460 3480 0 0 {name=l198 lab=cnt1}
C {lab_pin.sym} 500 3510 0 1 {name=l199 lab=vss}
C {lab_pin.sym} 500 3480 0 1 {name=l200 lab=vss}
C {nfet.sym} 960 3480 0 0 {name=Ncnt2tmn model=nmos_lvt nfin=1}
C {lab_pin.sym} 980 3450 0 1 {name=l201 lab=cnt2_m}
C {lab_pin.sym} 940 3480 0 0 {name=l202 lab=inp}
C {lab_pin.sym} 980 3510 0 1 {name=l203 lab=cnt1}
C {lab_pin.sym} 980 3480 0 1 {name=l204 lab=vss}
C {pfet.sym} 1440 3480 0 0 {name=Ncnt2tmp model=pmos_lvt nfin=1}
C {lab_pin.sym} 1460 3450 0 1 {name=l205 lab=cnt1}
C {lab_pin.sym} 1420 3480 0 0 {name=l206 lab=inn}
C {lab_pin.sym} 1460 3510 0 1 {name=l207 lab=cnt2_m}
C {lab_pin.sym} 1460 3480 0 1 {name=l208 lab=vdd}
C {pfet.sym} 0 3700 0 0 {name=Ncnt2rmpa model=pmos_lvt nfin=1}
C {lab_pin.sym} 20 3670 0 1 {name=l209 lab=vdd}
C {lab_pin.sym} -20 3700 0 0 {name=l210 lab=cnt2_m}
C {lab_pin.sym} 20 3730 0 1 {name=l211 lab=cnt2_mb}
C {lab_pin.sym} 20 3700 0 1 {name=l212 lab=vdd}
C {pfet.sym} 480 3700 0 0 {name=Ncnt2rmpb model=pmos_lvt nfin=1}
C {lab_pin.sym} 500 3670 0 1 {name=l213 lab=vdd}
C {lab_pin.sym} 460 3700 0 0 {name=l214 lab=gate}
C {lab_pin.sym} 500 3730 0 1 {name=l215 lab=cnt2_mb}
C {lab_pin.sym} 500 3700 0 1 {name=l216 lab=vdd}
C {nfet.sym} 960 3700 0 0 {name=Ncnt2rmna model=nmos_lvt nfin=1}
C {lab_pin.sym} 980 3670 0 1 {name=l217 lab=cnt2_mb}
C {lab_pin.sym} 940 3700 0 0 {name=l218 lab=cnt2_m}
C {lab_pin.sym} 980 3730 0 1 {name=l219 lab=cnt2rm_x}
C {lab_pin.sym} 980 3700 0 1 {name=l220 lab=vss}
C {nfet.sym} 1440 3700 0 0 {name=Ncnt2rmnb model=nmos_lvt nfin=1}
C {lab_pin.sym} 1460 3670 0 1 {name=l221 lab=cnt2rm_x}
C {lab_pin.sym} 1420 3700 0 0 {name=l222 lab=gate}
C {lab_pin.sym} 1460 3730 0 1 {name=l223 lab=vss}
C {lab_pin.sym} 1460 3700 0 1 {name=l224 lab=vss}
C {pfet.sym} 0 3920 0 0 {name=Ncnt2fmp1 model=pmos_lvt nfin=1}
C {lab_pin.sym} 20 3890 0 1 {name=l225 lab=vdd}
C {lab_pin.sym} -20 3920 0 0 {name=l226 lab=cnt2_mb}
C {lab_pin.sym} 20 3950 0 1 {name=l227 lab=cnt2fm_u}
C {lab_pin.sym} 20 3920 0 1 {name=l228 lab=vdd}
C {pfet.sym} 480 3920 0 0 {name=Ncnt2fmp2 model=pmos_lvt nfin=1}
C {lab_pin.sym} 500 3890 0 1 {name=l229 lab=cnt2fm_u}
C {lab_pin.sym} 460 3920 0 0 {name=l230 lab=inp}
C {lab_pin.sym} 500 3950 0 1 {name=l231 lab=cnt2_m}
C {lab_pin.sym} 500 3920 0 1 {name=l232 lab=vdd}
C {nfet.sym} 960 3920 0 0 {name=Ncnt2fmn2 model=nmos_lvt nfin=1}
C {lab_pin.sym} 980 3890 0 1 {name=l233 lab=cnt2_m}
C {lab_pin.sym} 940 3920 0 0 {name=l234 lab=inn}
C {lab_pin.sym} 980 3950 0 1 {name=l235 lab=cnt2fm_w}
C {lab_pin.sym} 980 3920 0 1 {name=l236 lab=vss}
C {nfet.sym} 1440 3920 0 0 {name=Ncnt2fmn1 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1460 3890 0 1 {name=l237 lab=cnt2fm_w}
C {lab_pin.sym} 1420 3920 0 0 {name=l238 lab=cnt2_mb}
C {lab_pin.sym} 1460 3950 0 1 {name=l239 lab=vss}
C {lab_pin.sym} 1460 3920 0 1 {name=l240 lab=vss}
C {nfet.sym} 0 4140 0 0 {name=Ncnt2tsn model=nmos_lvt nfin=1}
C {lab_pin.sym} 20 4110 0 1 {name=l241 lab=cnt2_s}
C {lab_pin.sym} -20 4140 0 0 {name=l242 lab=inn}
C {lab_pin.sym} 20 4170 0 1 {name=l243 lab=cnt2_mb}
C {lab_pin.sym} 20 4140 0 1 {name=l244 lab=vss}
C {pfet.sym} 480 4140 0 0 {name=Ncnt2tsp model=pmos_lvt nfin=1}
C {lab_pin.sym} 500 4110 0 1 {name=l245 lab=cnt2_mb}
C {lab_pin.sym} 460 4140 0 0 {name=l246 lab=inp}
C {lab_pin.sym} 500 4170 0 1 {name=l247 lab=cnt2_s}
C {lab_pin.sym} 500 4140 0 1 {name=l248 lab=vdd}
C {pfet.sym} 960 4140 0 0 {name=Ncnt2ip model=pmos_lvt nfin=1}
C {lab_pin.sym} 980 4110 0 1 {name=l249 lab=vdd}
C {lab_pin.sym} 940 4140 0 0 {name=l250 lab=cnt2_s}
C {lab_pin.sym} 980 4170 0 1 {name=l251 lab=cnt2}
C {lab_pin.sym} 980 4140 0 1 {name=l252 lab=vdd}
C {nfet.sym} 1440 4140 0 0 {name=Ncnt2in model=nmos_lvt nfin=1}
C {lab_pin.sym} 1460 4110 0 1 {name=l253 lab=cnt2}
C {lab_pin.sym} 1420 4140 0 0 {name=l254 lab=cnt2_s}
C {lab_pin.sym} 1460 4170 0 1 {name=l255 lab=vss}
C {lab_pin.sym} 1460 4140 0 1 {name=l256 lab=vss}
C {pfet.sym} 0 4360 0 0 {name=Ncnt2fsp1 model=pmos_lvt nfin=1}
C {lab_pin.sym} 20 4330 0 1 {name=l257 lab=vdd}
C {lab_pin.sym} -20 4360 0 0 {name=l258 lab=cnt2}
C {lab_pin.sym} 20 4390 0 1 {name=l259 lab=cnt2fs_u}
C {lab_pin.sym} 20 4360 0 1 {name=l260 lab=vdd}
C {pfet.sym} 480 4360 0 0 {name=Ncnt2fsp2 model=pmos_lvt nfin=1}
C {lab_pin.sym} 500 4330 0 1 {name=l261 lab=cnt2fs_u}
C {lab_pin.sym} 460 4360 0 0 {name=l262 lab=inn}
C {lab_pin.sym} 500 4390 0 1 {name=l263 lab=cnt2_s}
C {lab_pin.sym} 500 4360 0 1 {name=l264 lab=vdd}
C {nfet.sym} 960 4360 0 0 {name=Ncnt2fsn2 model=nmos_lvt nfin=1}
C {lab_pin.sym} 980 4330 0 1 {name=l265 lab=cnt2_s}
C {lab_pin.sym} 940 4360 0 0 {name=l266 lab=inp}
C {lab_pin.sym} 980 4390 0 1 {name=l267 lab=cnt2fs_w}
C {lab_pin.sym} 980 4360 0 1 {name=l268 lab=vss}
C {nfet.sym} 1440 4360 0 0 {name=Ncnt2fsn1 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1460 4330 0 1 {name=l269 lab=cnt2fs_w}
C {lab_pin.sym} 1420 4360 0 0 {name=l270 lab=cnt2}
C {lab_pin.sym} 1460 4390 0 1 {name=l271 lab=vss}
C {lab_pin.sym} 1460 4360 0 1 {name=l272 lab=vss}
T {close decision} -60 4700 0 0 0.3 0.3 {}
L 4 -60 4735 1840 4735 {}
C {nfet.sym} 0 4780 0 0 {name=Nsmtn model=nmos_lvt nfin=1}
C {lab_pin.sym} 20 4750 0 1 {name=l273 lab=arm_s}
C {lab_pin.sym} -20 4780 0 0 {name=l274 lab=cnt1_s}
C {lab_pin.sym} 20 4810 0 1 {name=l275 lab=arm}
C {lab_pin.sym} 20 4780 0 1 {name=l276 lab=vss}
C {pfet.sym} 480 4780 0 0 {name=Nsmtp model=pmos_lvt nfin=1}
C {lab_pin.sym} 500 4750 0 1 {name=l277 lab=arm}
C {lab_pin.sym} 460 4780 0 0 {name=l278 lab=cnt1}
C {lab_pin.sym} 500 4810 0 1 {name=l279 lab=arm_s}
C {lab_pin.sym} 500 4780 0 1 {name=l280 lab=vdd}
C {pfet.sym} 960 4780 0 0 {name=Nsmip model=pmos_lvt nfin=1}
C {lab_pin.sym} 980 4750 0 1 {name=l281 lab=vdd}
C {lab_pin.sym} 940 4780 0 0 {name=l282 lab=arm_s}
C {lab_pin.sym} 980 4810 0 1 {name=l283 lab=arm_sb}
C {lab_pin.sym} 980 4780 0 1 {name=l284 lab=vdd}
C {nfet.sym} 1440 4780 0 0 {name=Nsmin model=nmos_lvt nfin=1}
C {lab_pin.sym} 1460 4750 0 1 {name=l285 lab=arm_sb}
C {lab_pin.sym} 1420 4780 0 0 {name=l286 lab=arm_s}
C {lab_pin.sym} 1460 4810 0 1 {name=l287 lab=vss}
C {lab_pin.sym} 1460 4780 0 1 {name=l288 lab=vss}
C {pfet.sym} 0 5000 0 0 {name=Nsmfp1 model=pmos_lvt nfin=1}
C {lab_pin.sym} 20 4970 0 1 {name=l289 lab=vdd}
C {lab_pin.sym} -20 5000 0 0 {name=l290 lab=arm_sb}
C {lab_pin.sym} 20 5030 0 1 {name=l291 lab=smf_u}
C {lab_pin.sym} 20 5000 0 1 {name=l292 lab=vdd}
C {pfet.sym} 480 5000 0 0 {name=Nsmfp2 model=pmos_lvt nfin=1}
C {lab_pin.sym} 500 4970 0 1 {name=l293 lab=smf_u}
C {lab_pin.sym} 460 5000 0 0 {name=l294 lab=cnt1_s}
C {lab_pin.sym} 500 5030 0 1 {name=l295 lab=arm_s}
C {lab_pin.sym} 500 5000 0 1 {name=l296 lab=vdd}
C {nfet.sym} 960 5000 0 0 {name=Nsmfn2 model=nmos_lvt nfin=1}
C {lab_pin.sym} 980 4970 0 1 {name=l297 lab=arm_s}
C {lab_pin.sym} 940 5000 0 0 {name=l298 lab=cnt1}
C {lab_pin.sym} 980 5030 0 1 {name=l299 lab=smf_w}
C {lab_pin.sym} 980 5000 0 1 {name=l300 lab=vss}
C {nfet.sym} 1440 5000 0 0 {name=Nsmfn1 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1460 4970 0 1 {name=l301 lab=smf_w}
C {lab_pin.sym} 1420 5000 0 0 {name=l302 lab=arm_sb}
C {lab_pin.sym} 1460 5030 0 1 {name=l303 lab=vss}
C {lab_pin.sym} 1460 5000 0 1 {name=l304 lab=vss}
C {pfet.sym} 0 5220 0 0 {name=Nstpa model=pmos_lvt nfin=2}
C {lab_pin.sym} 20 5190 0 1 {name=l305 lab=vdd}
C {lab_pin.sym} -20 5220 0 0 {name=l306 lab=arm_s}
C {lab_pin.sym} 20 5250 0 1 {name=l307 lab=st_u}
C {lab_pin.sym} 20 5220 0 1 {name=l308 lab=vdd}
C {pfet.sym} 480 5220 0 0 {name=Nstpb model=pmos_lvt nfin=2}
C {lab_pin.sym} 500 5190 0 1 {name=l309 lab=st_u}
C {lab_pin.sym} 460 5220 0 0 {name=l310 lab=cnt1_s}
C {lab_pin.sym} 500 5250 0 1 {name=l311 lab=st_v}
C {lab_pin.sym} 500 5220 0 1 {name=l312 lab=vdd}
C {pfet.sym} 960 5220 0 0 {name=Nstpc model=pmos_lvt nfin=2}
C {lab_pin.sym} 980 5190 0 1 {name=l313 lab=st_v}
C {lab_pin.sym} 940 5220 0 0 {name=l314 lab=cnt2_s}
C {lab_pin.sym} 980 5250 0 1 {name=l315 lab=stop}
C {lab_pin.sym} 980 5220 0 1 {name=l316 lab=vdd}
T {2 fins: three in series} 1030 5200 0 0 0.2 0.2 {}
C {nfet.sym} 1440 5220 0 0 {name=Nstna model=nmos_lvt nfin=1}
C {lab_pin.sym} 1460 5190 0 1 {name=l317 lab=stop}
C {lab_pin.sym} 1420 5220 0 0 {name=l318 lab=arm_s}
C {lab_pin.sym} 1460 5250 0 1 {name=l319 lab=vss}
C {lab_pin.sym} 1460 5220 0 1 {name=l320 lab=vss}
C {nfet.sym} 0 5440 0 0 {name=Nstnb model=nmos_lvt nfin=1}
C {lab_pin.sym} 20 5410 0 1 {name=l321 lab=stop}
C {lab_pin.sym} -20 5440 0 0 {name=l322 lab=cnt1_s}
C {lab_pin.sym} 20 5470 0 1 {name=l323 lab=vss}
C {lab_pin.sym} 20 5440 0 1 {name=l324 lab=vss}
C {nfet.sym} 480 5440 0 0 {name=Nstnc model=nmos_lvt nfin=1}
C {lab_pin.sym} 500 5410 0 1 {name=l325 lab=stop}
C {lab_pin.sym} 460 5440 0 0 {name=l326 lab=cnt2_s}
C {lab_pin.sym} 500 5470 0 1 {name=l327 lab=vss}
C {lab_pin.sym} 500 5440 0 1 {name=l328 lab=vss}
C {nfet.sym} 960 5440 0 0 {name=Nc3tmn model=nmos_lvt nfin=1}
C {lab_pin.sym} 980 5410 0 1 {name=l329 lab=c3_m}
C {lab_pin.sym} 940 5440 0 0 {name=l330 lab=inp}
C {lab_pin.sym} 980 5470 0 1 {name=l331 lab=stop}
C {lab_pin.sym} 980 5440 0 1 {name=l332 lab=vss}
C {pfet.sym} 1440 5440 0 0 {name=Nc3tmp model=pmos_lvt nfin=1}
C {lab_pin.sym} 1460 5410 0 1 {name=l333 lab=stop}
C {lab_pin.sym} 1420 5440 0 0 {name=l334 lab=inn}
C {lab_pin.sym} 1460 5470 0 1 {name=l335 lab=c3_m}
C {lab_pin.sym} 1460 5440 0 1 {name=l336 lab=vdd}
C {pfet.sym} 0 5660 0 0 {name=Nc3rmpa model=pmos_lvt nfin=1}
C {lab_pin.sym} 20 5630 0 1 {name=l337 lab=vdd}
C {lab_pin.sym} -20 5660 0 0 {name=l338 lab=c3_m}
C {lab_pin.sym} 20 5690 0 1 {name=l339 lab=stopb}
C {lab_pin.sym} 20 5660 0 1 {name=l340 lab=vdd}
C {pfet.sym} 480 5660 0 0 {name=Nc3rmpb model=pmos_lvt nfin=1}
C {lab_pin.sym} 500 5630 0 1 {name=l341 lab=vdd}
C {lab_pin.sym} 460 5660 0 0 {name=l342 lab=gate}
C {lab_pin.sym} 500 5690 0 1 {name=l343 lab=stopb}
C {lab_pin.sym} 500 5660 0 1 {name=l344 lab=vdd}
C {nfet.sym} 960 5660 0 0 {name=Nc3rmna model=nmos_lvt nfin=1}
C {lab_pin.sym} 980 5630 0 1 {name=l345 lab=stopb}
C {lab_pin.sym} 940 5660 0 0 {name=l346 lab=c3_m}
C {lab_pin.sym} 980 5690 0 1 {name=l347 lab=c3rm_x}
C {lab_pin.sym} 980 5660 0 1 {name=l348 lab=vss}
C {nfet.sym} 1440 5660 0 0 {name=Nc3rmnb model=nmos_lvt nfin=1}
C {lab_pin.sym} 1460 5630 0 1 {name=l349 lab=c3rm_x}
C {lab_pin.sym} 1420 5660 0 0 {name=l350 lab=gate}
C {lab_pin.sym} 1460 5690 0 1 {name=l351 lab=vss}
C {lab_pin.sym} 1460 5660 0 1 {name=l352 lab=vss}
C {pfet.sym} 0 5880 0 0 {name=Nc3fmp1 model=pmos_lvt nfin=1}
C {lab_pin.sym} 20 5850 0 1 {name=l353 lab=vdd}
C {lab_pin.sym} -20 5880 0 0 {name=l354 lab=stopb}
C {lab_pin.sym} 20 5910 0 1 {name=l355 lab=c3fm_u}
C {lab_pin.sym} 20 5880 0 1 {name=l356 lab=vdd}
C {pfet.sym} 480 5880 0 0 {name=Nc3fmp2 model=pmos_lvt nfin=1}
C {lab_pin.sym} 500 5850 0 1 {name=l357 lab=c3fm_u}
C {lab_pin.sym} 460 5880 0 0 {name=l358 lab=inp}
C {lab_pin.sym} 500 5910 0 1 {name=l359 lab=c3_m}
C {lab_pin.sym} 500 5880 0 1 {name=l360 lab=vdd}
C {nfet.sym} 960 5880 0 0 {name=Nc3fmn2 model=nmos_lvt nfin=1}
C {lab_pin.sym} 980 5850 0 1 {name=l361 lab=c3_m}
C {lab_pin.sym} 940 5880 0 0 {name=l362 lab=inn}
C {lab_pin.sym} 980 5910 0 1 {name=l363 lab=c3fm_w}
C {lab_pin.sym} 980 5880 0 1 {name=l364 lab=vss}
C {nfet.sym} 1440 5880 0 0 {name=Nc3fmn1 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1460 5850 0 1 {name=l365 lab=c3fm_w}
C {lab_pin.sym} 1420 5880 0 0 {name=l366 lab=stopb}
C {lab_pin.sym} 1460 5910 0 1 {name=l367 lab=vss}
C {lab_pin.sym} 1460 5880 0 1 {name=l368 lab=vss}
T {gate latch} -60 6220 0 0 0.3 0.3 {}
L 4 -60 6255 1840 6255 {}
C {pfet.sym} 0 6300 0 0 {name=Npdp model=pmos_lvt nfin=1}
C {lab_pin.sym} 20 6270 0 1 {name=l369 lab=vdd}
C {lab_pin.sym} -20 6300 0 0 {name=l370 lab=pd_n}
C {lab_pin.sym} 20 6330 0 1 {name=l371 lab=pdx}
C {lab_pin.sym} 20 6300 0 1 {name=l372 lab=vdd}
C {nfet.sym} 480 6300 0 0 {name=Npdn model=nmos_lvt nfin=1}
C {lab_pin.sym} 500 6270 0 1 {name=l373 lab=pdx}
C {lab_pin.sym} 460 6300 0 0 {name=l374 lab=pd_n}
C {lab_pin.sym} 500 6330 0 1 {name=l375 lab=vss}
C {lab_pin.sym} 500 6300 0 1 {name=l376 lab=vss}
C {nfet.sym} 960 6300 0 0 {name=Nnxna model=nmos_lvt nfin=1}
C {lab_pin.sym} 980 6270 0 1 {name=l377 lab=nx_x}
C {lab_pin.sym} 940 6300 0 0 {name=l378 lab=arm}
C {lab_pin.sym} 980 6330 0 1 {name=l379 lab=vss}
C {lab_pin.sym} 980 6300 0 1 {name=l380 lab=vss}
C {nfet.sym} 1440 6300 0 0 {name=Nnxnb model=nmos_lvt nfin=1}
C {lab_pin.sym} 1460 6270 0 1 {name=l381 lab=nx_x}
C {lab_pin.sym} 1420 6300 0 0 {name=l382 lab=gate}
C {lab_pin.sym} 1460 6330 0 1 {name=l383 lab=vss}
C {lab_pin.sym} 1460 6300 0 1 {name=l384 lab=vss}
C {nfet.sym} 0 6520 0 0 {name=Nnxnc model=nmos_lvt nfin=1}
C {lab_pin.sym} 20 6490 0 1 {name=l385 lab=next_b}
C {lab_pin.sym} -20 6520 0 0 {name=l386 lab=stopb}
C {lab_pin.sym} 20 6550 0 1 {name=l387 lab=nx_x}
C {lab_pin.sym} 20 6520 0 1 {name=l388 lab=vss}
C {pfet.sym} 480 6520 0 0 {name=Nnxpc model=pmos_lvt nfin=1}
C {lab_pin.sym} 500 6490 0 1 {name=l389 lab=vdd}
C {lab_pin.sym} 460 6520 0 0 {name=l390 lab=stopb}
C {lab_pin.sym} 500 6550 0 1 {name=l391 lab=next_b}
C {lab_pin.sym} 500 6520 0 1 {name=l392 lab=vdd}
C {pfet.sym} 960 6520 0 0 {name=Nnxpa model=pmos_lvt nfin=1}
C {lab_pin.sym} 980 6490 0 1 {name=l393 lab=nx_u}
C {lab_pin.sym} 940 6520 0 0 {name=l394 lab=arm}
C {lab_pin.sym} 980 6550 0 1 {name=l395 lab=next_b}
C {lab_pin.sym} 980 6520 0 1 {name=l396 lab=vdd}
C {pfet.sym} 1440 6520 0 0 {name=Nnxpb model=pmos_lvt nfin=1}
C {lab_pin.sym} 1460 6490 0 1 {name=l397 lab=vdd}
C {lab_pin.sym} 1420 6520 0 0 {name=l398 lab=gate}
C {lab_pin.sym} 1460 6550 0 1 {name=l399 lab=nx_u}
C {lab_pin.sym} 1460 6520 0 1 {name=l400 lab=vdd}
C {nfet.sym} 0 6740 0 0 {name=Ngln model=nmos_lvt nfin=1}
C {lab_pin.sym} 20 6710 0 1 {name=l401 lab=gate_l}
C {lab_pin.sym} -20 6740 0 0 {name=l402 lab=inn}
C {lab_pin.sym} 20 6770 0 1 {name=l403 lab=next_b}
C {lab_pin.sym} 20 6740 0 1 {name=l404 lab=vss}
C {pfet.sym} 480 6740 0 0 {name=Nglp model=pmos_lvt nfin=1}
C {lab_pin.sym} 500 6710 0 1 {name=l405 lab=next_b}
C {lab_pin.sym} 460 6740 0 0 {name=l406 lab=inp}
C {lab_pin.sym} 500 6770 0 1 {name=l407 lab=gate_l}
C {lab_pin.sym} 500 6740 0 1 {name=l408 lab=vdd}
C {pfet.sym} 960 6740 0 0 {name=Ngnpa model=pmos_lvt nfin=3}
C {lab_pin.sym} 980 6710 0 1 {name=l409 lab=gn_x}
C {lab_pin.sym} 940 6740 0 0 {name=l410 lab=gate_l}
C {lab_pin.sym} 980 6770 0 1 {name=l411 lab=gate}
C {lab_pin.sym} 980 6740 0 1 {name=l412 lab=vdd}
T {3 fins: three in series} 1030 6720 0 0 0.2 0.2 {}
C {pfet.sym} 1440 6740 0 0 {name=Ngnpb model=pmos_lvt nfin=3}
C {lab_pin.sym} 1460 6710 0 1 {name=l413 lab=gn_y}
C {lab_pin.sym} 1420 6740 0 0 {name=l414 lab=pdx}
C {lab_pin.sym} 1460 6770 0 1 {name=l415 lab=gn_x}
C {lab_pin.sym} 1460 6740 0 1 {name=l416 lab=vdd}
C {pfet.sym} 0 6960 0 0 {name=Ngnpc model=pmos_lvt nfin=3}
C {lab_pin.sym} 20 6930 0 1 {name=l417 lab=vdd}
C {lab_pin.sym} -20 6960 0 0 {name=l418 lab=gate_clr}
C {lab_pin.sym} 20 6990 0 1 {name=l419 lab=gn_y}
C {lab_pin.sym} 20 6960 0 1 {name=l420 lab=vdd}
C {nfet.sym} 480 6960 0 0 {name=Ngnna model=nmos_lvt nfin=1}
C {lab_pin.sym} 500 6930 0 1 {name=l421 lab=gate}
C {lab_pin.sym} 460 6960 0 0 {name=l422 lab=gate_l}
C {lab_pin.sym} 500 6990 0 1 {name=l423 lab=vss}
C {lab_pin.sym} 500 6960 0 1 {name=l424 lab=vss}
C {nfet.sym} 960 6960 0 0 {name=Ngnnb model=nmos_lvt nfin=1}
C {lab_pin.sym} 980 6930 0 1 {name=l425 lab=gate}
C {lab_pin.sym} 940 6960 0 0 {name=l426 lab=pdx}
C {lab_pin.sym} 980 6990 0 1 {name=l427 lab=vss}
C {lab_pin.sym} 980 6960 0 1 {name=l428 lab=vss}
C {nfet.sym} 1440 6960 0 0 {name=Ngnnc model=nmos_lvt nfin=1}
C {lab_pin.sym} 1460 6930 0 1 {name=l429 lab=gate}
C {lab_pin.sym} 1420 6960 0 0 {name=l430 lab=gate_clr}
C {lab_pin.sym} 1460 6990 0 1 {name=l431 lab=vss}
C {lab_pin.sym} 1460 6960 0 1 {name=l432 lab=vss}
C {pfet.sym} 0 7180 0 0 {name=Ngkp1 model=pmos_lvt nfin=1}
C {lab_pin.sym} 20 7150 0 1 {name=l433 lab=vdd}
C {lab_pin.sym} -20 7180 0 0 {name=l434 lab=gate}
C {lab_pin.sym} 20 7210 0 1 {name=l435 lab=gk_u}
C {lab_pin.sym} 20 7180 0 1 {name=l436 lab=vdd}
C {pfet.sym} 480 7180 0 0 {name=Ngkp2 model=pmos_lvt nfin=1}
C {lab_pin.sym} 500 7150 0 1 {name=l437 lab=gk_u}
C {lab_pin.sym} 460 7180 0 0 {name=l438 lab=inn}
C {lab_pin.sym} 500 7210 0 1 {name=l439 lab=gate_l}
C {lab_pin.sym} 500 7180 0 1 {name=l440 lab=vdd}
C {nfet.sym} 960 7180 0 0 {name=Ngkn2 model=nmos_lvt nfin=1}
C {lab_pin.sym} 980 7150 0 1 {name=l441 lab=gate_l}
C {lab_pin.sym} 940 7180 0 0 {name=l442 lab=inp}
C {lab_pin.sym} 980 7210 0 1 {name=l443 lab=gk_w}
C {lab_pin.sym} 980 7180 0 1 {name=l444 lab=vss}
C {nfet.sym} 1440 7180 0 0 {name=Ngkn1 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1460 7150 0 1 {name=l445 lab=gk_w}
C {lab_pin.sym} 1420 7180 0 0 {name=l446 lab=gate}
C {lab_pin.sym} 1460 7210 0 1 {name=l447 lab=vss}
C {lab_pin.sym} 1460 7180 0 1 {name=l448 lab=vss}
C {pfet.sym} 0 7400 0 0 {name=Ngip model=pmos_lvt nfin=2}
C {lab_pin.sym} 20 7370 0 1 {name=l449 lab=vdd}
C {lab_pin.sym} -20 7400 0 0 {name=l450 lab=gate}
C {lab_pin.sym} 20 7430 0 1 {name=l451 lab=gateb}
C {lab_pin.sym} 20 7400 0 1 {name=l452 lab=vdd}
C {nfet.sym} 480 7400 0 0 {name=Ngin model=nmos_lvt nfin=2}
C {lab_pin.sym} 500 7370 0 1 {name=l453 lab=gateb}
C {lab_pin.sym} 460 7400 0 0 {name=l454 lab=gate}
C {lab_pin.sym} 500 7430 0 1 {name=l455 lab=vss}
C {lab_pin.sym} 500 7400 0 1 {name=l456 lab=vss}
T {outputs} -60 7740 0 0 0.3 0.3 {}
L 4 -60 7775 1840 7775 {}
C {pfet.sym} 0 7820 0 0 {name=Nopa model=pmos_lvt nfin=6}
C {lab_pin.sym} 20 7790 0 1 {name=l457 lab=o_x}
C {lab_pin.sym} -20 7820 0 0 {name=l458 lab=inn}
C {lab_pin.sym} 20 7850 0 1 {name=l459 lab=out}
C {lab_pin.sym} 20 7820 0 1 {name=l460 lab=vdd}
T {drives the coarse line input} 70 7800 0 0 0.2 0.2 {}
C {pfet.sym} 480 7820 0 0 {name=Nopb model=pmos_lvt nfin=6}
C {lab_pin.sym} 500 7790 0 1 {name=l461 lab=vdd}
C {lab_pin.sym} 460 7820 0 0 {name=l462 lab=gateb}
C {lab_pin.sym} 500 7850 0 1 {name=l463 lab=o_x}
C {lab_pin.sym} 500 7820 0 1 {name=l464 lab=vdd}
C {nfet.sym} 960 7820 0 0 {name=Nona model=nmos_lvt nfin=3}
C {lab_pin.sym} 980 7790 0 1 {name=l465 lab=out}
C {lab_pin.sym} 940 7820 0 0 {name=l466 lab=inn}
C {lab_pin.sym} 980 7850 0 1 {name=l467 lab=vss}
C {lab_pin.sym} 980 7820 0 1 {name=l468 lab=vss}
C {nfet.sym} 1440 7820 0 0 {name=Nonb model=nmos_lvt nfin=3}
C {lab_pin.sym} 1460 7790 0 1 {name=l469 lab=out}
C {lab_pin.sym} 1420 7820 0 0 {name=l470 lab=gateb}
C {lab_pin.sym} 1460 7850 0 1 {name=l471 lab=vss}
C {lab_pin.sym} 1460 7820 0 1 {name=l472 lab=vss}
C {pfet.sym} 0 8040 0 0 {name=Nopp model=pmos_lvt nfin=1}
C {lab_pin.sym} 20 8010 0 1 {name=l473 lab=vdd}
C {lab_pin.sym} -20 8040 0 0 {name=l474 lab=gateb}
C {lab_pin.sym} 20 8070 0 1 {name=l475 lab=open}
C {lab_pin.sym} 20 8040 0 1 {name=l476 lab=vdd}
C {nfet.sym} 480 8040 0 0 {name=Nopn model=nmos_lvt nfin=1}
C {lab_pin.sym} 500 8010 0 1 {name=l477 lab=open}
C {lab_pin.sym} 460 8040 0 0 {name=l478 lab=gateb}
C {lab_pin.sym} 500 8070 0 1 {name=l479 lab=vss}
C {lab_pin.sym} 500 8040 0 1 {name=l480 lab=vss}
C {pfet.sym} 960 8040 0 0 {name=Nrrp model=pmos_lvt nfin=4}
C {lab_pin.sym} 980 8010 0 1 {name=l481 lab=vdd}
C {lab_pin.sym} 940 8040 0 0 {name=l482 lab=gateb}
C {lab_pin.sym} 980 8070 0 1 {name=l483 lab=rst_ramp}
C {lab_pin.sym} 980 8040 0 1 {name=l484 lab=vdd}
T {4 fins: rstn rises well before edge 0 reaches clkdiv} 1030 8020 0 0 0.2 0.2 {}
C {res.sym} 1440 8040 0 0 {name=Rrr value=\{70k*rscale\} m=1}
C {lab_pin.sym} 1440 8010 0 0 {name=l485 lab=rst_pull}
C {lab_pin.sym} 1440 8070 0 0 {name=l486 lab=rst_ramp}
T {holds rstn high after the close until the last edge has left the line} 1510 8020 0 0 0.2 0.2 {}
C {nfet.sym} 0 8260 0 0 {name=Nrrn model=nmos_lvt nfin=1}
C {lab_pin.sym} 20 8230 0 1 {name=l487 lab=rst_pull}
C {lab_pin.sym} -20 8260 0 0 {name=l488 lab=gateb}
C {lab_pin.sym} 20 8290 0 1 {name=l489 lab=vss}
C {lab_pin.sym} 20 8260 0 1 {name=l490 lab=vss}
C {capa.sym} 480 8260 0 0 {name=Crr value=\{10f*cscale\} m=1}
C {lab_pin.sym} 480 8230 0 0 {name=l491 lab=rst_ramp}
C {lab_pin.sym} 480 8290 0 0 {name=l492 lab=vss}
C {pfet.sym} 960 8260 0 0 {name=Nrsip model=pmos_lvt nfin=1}
C {lab_pin.sym} 980 8230 0 1 {name=l493 lab=vdd}
C {lab_pin.sym} 940 8260 0 0 {name=l494 lab=rst_ramp}
C {lab_pin.sym} 980 8290 0 1 {name=l495 lab=rst_x}
C {lab_pin.sym} 980 8260 0 1 {name=l496 lab=vdd}
C {nfet.sym} 1440 8260 0 0 {name=Nrsin model=nmos_lvt nfin=1}
C {lab_pin.sym} 1460 8230 0 1 {name=l497 lab=rst_x}
C {lab_pin.sym} 1420 8260 0 0 {name=l498 lab=rst_ramp}
C {lab_pin.sym} 1460 8290 0 1 {name=l499 lab=vss}
C {lab_pin.sym} 1460 8260 0 1 {name=l500 lab=vss}
C {pfet.sym} 0 8480 0 0 {name=Nrsp model=pmos_lvt nfin=2}
C {lab_pin.sym} 20 8450 0 1 {name=l501 lab=vdd}
C {lab_pin.sym} -20 8480 0 0 {name=l502 lab=rst_x}
C {lab_pin.sym} 20 8510 0 1 {name=l503 lab=rstn}
C {lab_pin.sym} 20 8480 0 1 {name=l504 lab=vdd}
T {drives the clkdiv resets} 70 8460 0 0 0.2 0.2 {}
C {nfet.sym} 480 8480 0 0 {name=Nrsn model=nmos_lvt nfin=2}
C {lab_pin.sym} 500 8450 0 1 {name=l505 lab=rstn}
C {lab_pin.sym} 460 8480 0 0 {name=l506 lab=rst_x}
C {lab_pin.sym} 500 8510 0 1 {name=l507 lab=vss}
C {lab_pin.sym} 500 8480 0 1 {name=l508 lab=vss}
