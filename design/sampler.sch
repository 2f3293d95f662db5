v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sampler.sch: StrongARM sampler with static output latch} -560 -240 0 0 0.4 0.4 {}
L 4 -560 -200 400 -200 {}
C {ipin.sym} -440 0 0 0 {name=p1 lab=clk}
C {ipin.sym} -440 40 0 0 {name=p2 lab=inp}
C {ipin.sym} -440 80 0 0 {name=p3 lab=inn}
C {opin.sym} -440 120 0 0 {name=p4 lab=q}
C {opin.sym} -440 160 0 0 {name=p5 lab=qb}
C {iopin.sym} -440 200 0 0 {name=p6 lab=vdd}
C {iopin.sym} -440 240 0 0 {name=p7 lab=vss}
T {Tail and input pair} -60 -80 0 0 0.3 0.3 {}
L 4 -60 -45 440 -45 {}
C {nfet.sym} 0 0 0 0 {name=Ntail model=nmos_lvt nfin=8}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=tail}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=clk}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {8 fins: clock to q under 30 ps at ss} 70 -10 0 0 0.2 0.2 {}
C {nfet.sym} 0 110 0 0 {name=Ninp model=nmos_lvt nfin=4}
C {lab_pin.sym} 20 80 0 0 {name=l5 lab=xp}
C {lab_pin.sym} -20 110 0 0 {name=l6 lab=inp}
C {lab_pin.sym} 20 140 0 0 {name=l7 lab=tail}
C {lab_pin.sym} 20 110 0 0 {name=l8 lab=vss}
T {4 fins a side: inputs are rail to rail} 70 100 0 0 0.2 0.2 {}
C {nfet.sym} 0 220 0 0 {name=Ninn model=nmos_lvt nfin=4}
C {lab_pin.sym} 20 190 0 0 {name=l9 lab=xn}
C {lab_pin.sym} -20 220 0 0 {name=l10 lab=inn}
C {lab_pin.sym} 20 250 0 0 {name=l11 lab=tail}
C {lab_pin.sym} 20 220 0 0 {name=l12 lab=vss}
T {same size as its partner on the other side} 70 210 0 0 0.2 0.2 {}
T {Regenerative latch} 500 -80 0 0 0.3 0.3 {}
L 4 500 -45 1000 -45 {}
C {nfet.sym} 560 0 0 0 {name=Nlatp model=nmos_lvt nfin=3}
C {lab_pin.sym} 580 -30 0 0 {name=l13 lab=lop}
C {lab_pin.sym} 540 0 0 0 {name=l14 lab=lon}
C {lab_pin.sym} 580 30 0 0 {name=l15 lab=xp}
C {lab_pin.sym} 580 0 0 0 {name=l16 lab=vss}
T {3 fins: fast pull-down of the losing side} 630 -10 0 0 0.2 0.2 {}
C {nfet.sym} 560 110 0 0 {name=Nlatn model=nmos_lvt nfin=3}
C {lab_pin.sym} 580 80 0 0 {name=l17 lab=lon}
C {lab_pin.sym} 540 110 0 0 {name=l18 lab=lop}
C {lab_pin.sym} 580 140 0 0 {name=l19 lab=xn}
C {lab_pin.sym} 580 110 0 0 {name=l20 lab=vss}
T {same size as its partner on the other side} 630 100 0 0 0.2 0.2 {}
C {pfet.sym} 560 220 0 0 {name=Nlpp model=pmos_lvt nfin=2}
C {lab_pin.sym} 580 190 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 540 220 0 0 {name=l22 lab=lon}
C {lab_pin.sym} 580 250 0 0 {name=l23 lab=lop}
C {lab_pin.sym} 580 220 0 0 {name=l24 lab=vdd}
T {2 fins: restores the winning side to vdd} 630 210 0 0 0.2 0.2 {}
C {pfet.sym} 560 330 0 0 {name=Nlpn model=pmos_lvt nfin=2}
C {lab_pin.sym} 580 300 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 540 330 0 0 {name=l26 lab=lop}
C {lab_pin.sym} 580 360 0 0 {name=l27 lab=lon}
C {lab_pin.sym} 580 330 0 0 {name=l28 lab=vdd}
T {same size as its partner on the other side} 630 320 0 0 0.2 0.2 {}
T {Precharge} 1060 -80 0 0 0.3 0.3 {}
L 4 1060 -45 1560 -45 {}
C {pfet.sym} 1120 0 0 0 {name=Npcp model=pmos_lvt nfin=2}
C {lab_pin.sym} 1140 -30 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 1100 0 0 0 {name=l30 lab=clk}
C {lab_pin.sym} 1140 30 0 0 {name=l31 lab=lop}
C {lab_pin.sym} 1140 0 0 0 {name=l32 lab=vdd}
T {2 fins: outputs back to vdd in half a strobe period} 1190 -10 0 0 0.2 0.2 {}
C {pfet.sym} 1120 110 0 0 {name=Npcn model=pmos_lvt nfin=2}
C {lab_pin.sym} 1140 80 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 1100 110 0 0 {name=l34 lab=clk}
C {lab_pin.sym} 1140 140 0 0 {name=l35 lab=lon}
C {lab_pin.sym} 1140 110 0 0 {name=l36 lab=vdd}
T {same size as its partner on the other side} 1190 100 0 0 0.2 0.2 {}
C {pfet.sym} 1120 220 0 0 {name=Npxp model=pmos_lvt nfin=1}
C {lab_pin.sym} 1140 190 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 1100 220 0 0 {name=l38 lab=clk}
C {lab_pin.sym} 1140 250 0 0 {name=l39 lab=xp}
C {lab_pin.sym} 1140 220 0 0 {name=l40 lab=vdd}
T {1 fin: clears the internal nodes, keeps no memory} 1190 210 0 0 0.2 0.2 {}
C {pfet.sym} 1120 330 0 0 {name=Npxn model=pmos_lvt nfin=1}
C {lab_pin.sym} 1140 300 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 1100 330 0 0 {name=l42 lab=clk}
C {lab_pin.sym} 1140 360 0 0 {name=l43 lab=xn}
C {lab_pin.sym} 1140 330 0 0 {name=l44 lab=vdd}
T {same size as its partner on the other side} 1190 320 0 0 0.2 0.2 {}
T {Output latch} 1620 -80 0 0 0.3 0.3 {}
L 4 1620 -45 2120 -45 {}
C {pfet.sym} 1680 0 0 0 {name=Nbufpp model=pmos_lvt nfin=1}
C {lab_pin.sym} 1700 -30 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 1660 0 0 0 {name=l46 lab=lop}
C {lab_pin.sym} 1700 30 0 0 {name=l47 lab=lopb}
C {lab_pin.sym} 1700 0 0 0 {name=l48 lab=vdd}
T {2 fins: pull-down drive for qb} 1750 -10 0 0 0.2 0.2 {}
C {nfet.sym} 1680 110 0 0 {name=Nbufpn model=nmos_lvt nfin=2}
C {lab_pin.sym} 1700 80 0 0 {name=l49 lab=lopb}
C {lab_pin.sym} 1660 110 0 0 {name=l50 lab=lop}
C {lab_pin.sym} 1700 140 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 1700 110 0 0 {name=l52 lab=vss}
T {2 n, 1 p fins: sized for its load} 1750 100 0 0 0.2 0.2 {}
C {pfet.sym} 1680 220 0 0 {name=Nbufnp model=pmos_lvt nfin=1}
C {lab_pin.sym} 1700 190 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 1660 220 0 0 {name=l54 lab=lon}
C {lab_pin.sym} 1700 250 0 0 {name=l55 lab=lonb}
C {lab_pin.sym} 1700 220 0 0 {name=l56 lab=vdd}
T {2 n, 1 p fins: sized for its load} 1750 210 0 0 0.2 0.2 {}
C {nfet.sym} 1680 330 0 0 {name=Nbufnn model=nmos_lvt nfin=2}
C {lab_pin.sym} 1700 300 0 0 {name=l57 lab=lonb}
C {lab_pin.sym} 1660 330 0 0 {name=l58 lab=lon}
C {lab_pin.sym} 1700 360 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 1700 330 0 0 {name=l60 lab=vss}
T {2 n, 1 p fins: sized for its load} 1750 320 0 0 0.2 0.2 {}
C {pfet.sym} 1680 440 0 0 {name=Nqup model=pmos_lvt nfin=3}
C {lab_pin.sym} 1700 410 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} 1660 440 0 0 {name=l62 lab=lop}
C {lab_pin.sym} 1700 470 0 0 {name=l63 lab=q}
C {lab_pin.sym} 1700 440 0 0 {name=l64 lab=vdd}
T {3 fins: q rises one stage after lop falls} 1750 430 0 0 0.2 0.2 {}
C {nfet.sym} 1680 550 0 0 {name=Nqdn model=nmos_lvt nfin=3}
C {lab_pin.sym} 1700 520 0 0 {name=l65 lab=q}
C {lab_pin.sym} 1660 550 0 0 {name=l66 lab=lonb}
C {lab_pin.sym} 1700 580 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 1700 550 0 0 {name=l68 lab=vss}
T {3 fins: q falls one stage after lonb rises} 1750 540 0 0 0.2 0.2 {}
C {pfet.sym} 1680 660 0 0 {name=Nqbup model=pmos_lvt nfin=3}
C {lab_pin.sym} 1700 630 0 0 {name=l69 lab=vdd}
C {lab_pin.sym} 1660 660 0 0 {name=l70 lab=lon}
C {lab_pin.sym} 1700 690 0 0 {name=l71 lab=qb}
C {lab_pin.sym} 1700 660 0 0 {name=l72 lab=vdd}
T {2 n, 1 p fins: sized for its load} 1750 650 0 0 0.2 0.2 {}
C {nfet.sym} 1680 770 0 0 {name=Nqbdn model=nmos_lvt nfin=3}
C {lab_pin.sym} 1700 740 0 0 {name=l73 lab=qb}
C {lab_pin.sym} 1660 770 0 0 {name=l74 lab=lopb}
C {lab_pin.sym} 1700 800 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 1700 770 0 0 {name=l76 lab=vss}
T {2 n, 1 p fins: sized for its load} 1750 760 0 0 0.2 0.2 {}
C {pfet.sym} 1680 880 0 0 {name=Nkqp model=pmos_lvt nfin=1}
C {lab_pin.sym} 1700 850 0 0 {name=l77 lab=vdd}
C {lab_pin.sym} 1660 880 0 0 {name=l78 lab=qb}
C {lab_pin.sym} 1700 910 0 0 {name=l79 lab=q}
C {lab_pin.sym} 1700 880 0 0 {name=l80 lab=vdd}
T {1 fin keeper: holds q while both sides precharge} 1750 870 0 0 0.2 0.2 {}
C {nfet.sym} 1680 990 0 0 {name=Nkqn model=nmos_lvt nfin=1}
C {lab_pin.sym} 1700 960 0 0 {name=l81 lab=q}
C {lab_pin.sym} 1660 990 0 0 {name=l82 lab=qb}
C {lab_pin.sym} 1700 1020 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 1700 990 0 0 {name=l84 lab=vss}
T {1 fin: light load} 1750 980 0 0 0.2 0.2 {}
C {pfet.sym} 1680 1100 0 0 {name=Nkqbp model=pmos_lvt nfin=1}
C {lab_pin.sym} 1700 1070 0 0 {name=l85 lab=vdd}
C {lab_pin.sym} 1660 1100 0 0 {name=l86 lab=q}
C {lab_pin.sym} 1700 1130 0 0 {name=l87 lab=qb}
C {lab_pin.sym} 1700 1100 0 0 {name=l88 lab=vdd}
T {1 fin: light load} 1750 1090 0 0 0.2 0.2 {}
C {nfet.sym} 1680 1210 0 0 {name=Nkqbn model=nmos_lvt nfin=1}
C {lab_pin.sym} 1700 1180 0 0 {name=l89 lab=qb}
C {lab_pin.sym} 1660 1210 0 0 {name=l90 lab=q}
C {lab_pin.sym} 1700 1240 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 1700 1210 0 0 {name=l92 lab=vss}
T {1 fin: light load} 1750 1200 0 0 0.2 0.2 {}
