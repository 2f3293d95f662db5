v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {clkdiv.sch: divide by two and four with reset} -560 -240 0 0 0.4 0.4 {}
L 4 -560 -200 400 -200 {}
C {ipin.sym} -440 0 0 0 {name=p1 lab=clk}
C {ipin.sym} -440 40 0 0 {name=p2 lab=clkb}
C {ipin.sym} -440 80 0 0 {name=p3 lab=rstn}
C {opin.sym} -440 120 0 0 {name=p4 lab=div2}
C {opin.sym} -440 160 0 0 {name=p5 lab=div2b}
C {opin.sym} -440 200 0 0 {name=p6 lab=div4}
C {opin.sym} -440 240 0 0 {name=p7 lab=div4b}
C {iopin.sym} -440 280 0 0 {name=p8 lab=vdd}
C {iopin.sym} -440 320 0 0 {name=p9 lab=vss}
T {Divide by two} -60 -80 0 0 0.3 0.3 {}
L 4 -60 -45 440 -45 {}
C {nfet.sym} 0 0 0 0 {name=Nt2tmn model=nmos_lvt nfin=1}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=t2_m}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=clkb}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=half}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {toggles on every clk rising edge, half low in reset} 70 -10 0 0 0.2 0.2 {}
C {pfet.sym} 0 110 0 0 {name=Nt2tmp model=pmos_lvt nfin=1}
C {lab_pin.sym} 20 80 0 0 {name=l5 lab=t2_m}
C {lab_pin.sym} -20 110 0 0 {name=l6 lab=clk}
C {lab_pin.sym} 20 140 0 0 {name=l7 lab=half}
C {lab_pin.sym} 20 110 0 0 {name=l8 lab=vdd}
T {1 fin pass gate: small clock load} 70 100 0 0 0.2 0.2 {}
C {pfet.sym} 0 220 0 0 {name=Nt2imp model=pmos_lvt nfin=2}
C {lab_pin.sym} 20 190 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} -20 220 0 0 {name=l10 lab=t2_m}
C {lab_pin.sym} 20 250 0 0 {name=l11 lab=t2_mb}
C {lab_pin.sym} 20 220 0 0 {name=l12 lab=vdd}
T {2 n, 2 p fins: sized for its load} 70 210 0 0 0.2 0.2 {}
C {nfet.sym} 0 330 0 0 {name=Nt2imn model=nmos_lvt nfin=2}
C {lab_pin.sym} 20 300 0 0 {name=l13 lab=t2_mb}
C {lab_pin.sym} -20 330 0 0 {name=l14 lab=t2_m}
C {lab_pin.sym} 20 360 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 20 330 0 0 {name=l16 lab=vss}
T {2 n, 2 p fins: sized for its load} 70 320 0 0 0.2 0.2 {}
C {pfet.sym} 0 440 0 0 {name=Nt2fmp1 model=pmos_lvt nfin=1}
C {lab_pin.sym} 20 410 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} -20 440 0 0 {name=l18 lab=t2_mb}
C {lab_pin.sym} 20 470 0 0 {name=l19 lab=t2fm_u}
C {lab_pin.sym} 20 440 0 0 {name=l20 lab=vdd}
T {1 fin: keeper, only holds its node} 70 430 0 0 0.2 0.2 {}
C {pfet.sym} 0 550 0 0 {name=Nt2fmp2 model=pmos_lvt nfin=1}
C {lab_pin.sym} 20 520 0 0 {name=l21 lab=t2fm_u}
C {lab_pin.sym} -20 550 0 0 {name=l22 lab=clkb}
C {lab_pin.sym} 20 580 0 0 {name=l23 lab=t2_m}
C {lab_pin.sym} 20 550 0 0 {name=l24 lab=vdd}
T {1 fin: keeper, only holds its node} 70 540 0 0 0.2 0.2 {}
C {nfet.sym} 0 660 0 0 {name=Nt2fmn2 model=nmos_lvt nfin=1}
C {lab_pin.sym} 20 630 0 0 {name=l25 lab=t2_m}
C {lab_pin.sym} -20 660 0 0 {name=l26 lab=clk}
C {lab_pin.sym} 20 690 0 0 {name=l27 lab=t2fm_w}
C {lab_pin.sym} 20 660 0 0 {name=l28 lab=vss}
T {1 fin: keeper, only holds its node} 70 650 0 0 0.2 0.2 {}
C {nfet.sym} 0 770 0 0 {name=Nt2fmn1 model=nmos_lvt nfin=1}
C {lab_pin.sym} 20 740 0 0 {name=l29 lab=t2fm_w}
C {lab_pin.sym} -20 770 0 0 {name=l30 lab=t2_mb}
C {lab_pin.sym} 20 800 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 20 770 0 0 {name=l32 lab=vss}
T {1 fin: keeper, only holds its node} 70 760 0 0 0.2 0.2 {}
C {nfet.sym} 0 880 0 0 {name=Nt2tsn model=nmos_lvt nfin=2}
C {lab_pin.sym} 20 850 0 0 {name=l33 lab=t2_s}
C {lab_pin.sym} -20 880 0 0 {name=l34 lab=clk}
C {lab_pin.sym} 20 910 0 0 {name=l35 lab=t2_mb}
C {lab_pin.sym} 20 880 0 0 {name=l36 lab=vss}
T {2 fin pass gate: small clock load} 70 870 0 0 0.2 0.2 {}
C {pfet.sym} 0 990 0 0 {name=Nt2tsp model=pmos_lvt nfin=2}
C {lab_pin.sym} 20 960 0 0 {name=l37 lab=t2_s}
C {lab_pin.sym} -20 990 0 0 {name=l38 lab=clkb}
C {lab_pin.sym} 20 1020 0 0 {name=l39 lab=t2_mb}
C {lab_pin.sym} 20 990 0 0 {name=l40 lab=vdd}
T {2 fin pass gate: small clock load} 70 980 0 0 0.2 0.2 {}
C {pfet.sym} 0 1100 0 0 {name=Nt2rspa model=pmos_lvt nfin=3}
C {lab_pin.sym} 20 1070 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} -20 1100 0 0 {name=l42 lab=t2_s}
C {lab_pin.sym} 20 1130 0 0 {name=l43 lab=halfb}
C {lab_pin.sym} 20 1100 0 0 {name=l44 lab=vdd}
T {4 n, 3 p fins: stacked n side doubled} 70 1090 0 0 0.2 0.2 {}
C {pfet.sym} 0 1210 0 0 {name=Nt2rspb model=pmos_lvt nfin=3}
C {lab_pin.sym} 20 1180 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} -20 1210 0 0 {name=l46 lab=rstn}
C {lab_pin.sym} 20 1240 0 0 {name=l47 lab=halfb}
C {lab_pin.sym} 20 1210 0 0 {name=l48 lab=vdd}
T {4 n, 3 p fins: stacked n side doubled} 70 1200 0 0 0.2 0.2 {}
C {nfet.sym} 0 1320 0 0 {name=Nt2rsna model=nmos_lvt nfin=4}
C {lab_pin.sym} 20 1290 0 0 {name=l49 lab=halfb}
C {lab_pin.sym} -20 1320 0 0 {name=l50 lab=t2_s}
C {lab_pin.sym} 20 1350 0 0 {name=l51 lab=t2rs_x}
C {lab_pin.sym} 20 1320 0 0 {name=l52 lab=vss}
T {4 n, 3 p fins: stacked n side doubled} 70 1310 0 0 0.2 0.2 {}
C {nfet.sym} 0 1430 0 0 {name=Nt2rsnb model=nmos_lvt nfin=4}
C {lab_pin.sym} 20 1400 0 0 {name=l53 lab=t2rs_x}
C {lab_pin.sym} -20 1430 0 0 {name=l54 lab=rstn}
C {lab_pin.sym} 20 1460 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 20 1430 0 0 {name=l56 lab=vss}
T {4 n, 3 p fins: stacked n side doubled} 70 1420 0 0 0.2 0.2 {}
C {pfet.sym} 0 1540 0 0 {name=Nt2fsp1 model=pmos_lvt nfin=1}
C {lab_pin.sym} 20 1510 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} -20 1540 0 0 {name=l58 lab=halfb}
C {lab_pin.sym} 20 1570 0 0 {name=l59 lab=t2fs_u}
C {lab_pin.sym} 20 1540 0 0 {name=l60 lab=vdd}
T {1 fin: keeper, only holds its node} 70 1530 0 0 0.2 0.2 {}
C {pfet.sym} 0 1650 0 0 {name=Nt2fsp2 model=pmos_lvt nfin=1}
C {lab_pin.sym} 20 1620 0 0 {name=l61 lab=t2fs_u}
C {lab_pin.sym} -20 1650 0 0 {name=l62 lab=clk}
C {lab_pin.sym} 20 1680 0 0 {name=l63 lab=t2_s}
C {lab_pin.sym} 20 1650 0 0 {name=l64 lab=vdd}
T {1 fin: keeper, only holds its node} 70 1640 0 0 0.2 0.2 {}
C {nfet.sym} 0 1760 0 0 {name=Nt2fsn2 model=nmos_lvt nfin=1}
C {lab_pin.sym} 20 1730 0 0 {name=l65 lab=t2_s}
C {lab_pin.sym} -20 1760 0 0 {name=l66 lab=clkb}
C {lab_pin.sym} 20 1790 0 0 {name=l67 lab=t2fs_w}
C {lab_pin.sym} 20 1760 0 0 {name=l68 lab=vss}
T {1 fin: keeper, only holds its node} 70 1750 0 0 0.2 0.2 {}
C {nfet.sym} 0 1870 0 0 {name=Nt2fsn1 model=nmos_lvt nfin=1}
C {lab_pin.sym} 20 1840 0 0 {name=l69 lab=t2fs_w}
C {lab_pin.sym} -20 1870 0 0 {name=l70 lab=halfb}
C {lab_pin.sym} 20 1900 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 20 1870 0 0 {name=l72 lab=vss}
T {1 fin: keeper, only holds its node} 70 1860 0 0 0.2 0.2 {}
C {pfet.sym} 0 1980 0 0 {name=Nt2iyp model=pmos_lvt nfin=3}
C {lab_pin.sym} 20 1950 0 0 {name=l73 lab=vdd}
C {lab_pin.sym} -20 1980 0 0 {name=l74 lab=halfb}
C {lab_pin.sym} 20 2010 0 0 {name=l75 lab=half}
C {lab_pin.sym} 20 1980 0 0 {name=l76 lab=vdd}
T {2 n, 3 p fins: sized for its load} 70 1970 0 0 0.2 0.2 {}
C {nfet.sym} 0 2090 0 0 {name=Nt2iyn model=nmos_lvt nfin=2}
C {lab_pin.sym} 20 2060 0 0 {name=l77 lab=half}
C {lab_pin.sym} -20 2090 0 0 {name=l78 lab=halfb}
C {lab_pin.sym} 20 2120 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 20 2090 0 0 {name=l80 lab=vss}
T {2 n, 3 p fins: sized for its load} 70 2080 0 0 0.2 0.2 {}
T {Divide by four} 500 -80 0 0 0.3 0.3 {}
L 4 500 -45 1000 -45 {}
C {pfet.sym} 560 0 0 0 {name=Nx4pa1 model=pmos_lvt nfin=2}
C {lab_pin.sym} 580 -30 0 0 {name=l81 lab=vdd}
C {lab_pin.sym} 540 0 0 0 {name=l82 lab=half}
C {lab_pin.sym} 580 30 0 0 {name=l83 lab=x4_u}
C {lab_pin.sym} 580 0 0 0 {name=l84 lab=vdd}
T {xor: quarter toggles when half is about to rise} 630 -10 0 0 0.2 0.2 {}
C {pfet.sym} 560 110 0 0 {name=Nx4pa2 model=pmos_lvt nfin=2}
C {lab_pin.sym} 580 80 0 0 {name=l85 lab=vdd}
C {lab_pin.sym} 540 110 0 0 {name=l86 lab=quarter}
C {lab_pin.sym} 580 140 0 0 {name=l87 lab=x4_u}
C {lab_pin.sym} 580 110 0 0 {name=l88 lab=vdd}
T {1 n, 2 p fins: drives one flop input} 630 100 0 0 0.2 0.2 {}
C {pfet.sym} 560 220 0 0 {name=Nx4pb1 model=pmos_lvt nfin=2}
C {lab_pin.sym} 580 190 0 0 {name=l89 lab=x4_u}
C {lab_pin.sym} 540 220 0 0 {name=l90 lab=halfb}
C {lab_pin.sym} 580 250 0 0 {name=l91 lab=toggle4}
C {lab_pin.sym} 580 220 0 0 {name=l92 lab=vdd}
T {1 n, 2 p fins: drives one flop input} 630 210 0 0 0.2 0.2 {}
C {pfet.sym} 560 330 0 0 {name=Nx4pb2 model=pmos_lvt nfin=2}
C {lab_pin.sym} 580 300 0 0 {name=l93 lab=x4_u}
C {lab_pin.sym} 540 330 0 0 {name=l94 lab=quarterb}
C {lab_pin.sym} 580 360 0 0 {name=l95 lab=toggle4}
C {lab_pin.sym} 580 330 0 0 {name=l96 lab=vdd}
T {1 n, 2 p fins: drives one flop input} 630 320 0 0 0.2 0.2 {}
C {nfet.sym} 560 440 0 0 {name=Nx4na1 model=nmos_lvt nfin=1}
C {lab_pin.sym} 580 410 0 0 {name=l97 lab=toggle4}
C {lab_pin.sym} 540 440 0 0 {name=l98 lab=half}
C {lab_pin.sym} 580 470 0 0 {name=l99 lab=x4_a}
C {lab_pin.sym} 580 440 0 0 {name=l100 lab=vss}
T {1 n, 2 p fins: drives one flop input} 630 430 0 0 0.2 0.2 {}
C {nfet.sym} 560 550 0 0 {name=Nx4na2 model=nmos_lvt nfin=1}
C {lab_pin.sym} 580 520 0 0 {name=l101 lab=x4_a}
C {lab_pin.sym} 540 550 0 0 {name=l102 lab=quarter}
C {lab_pin.sym} 580 580 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 580 550 0 0 {name=l104 lab=vss}
T {1 n, 2 p fins: drives one flop input} 630 540 0 0 0.2 0.2 {}
C {nfet.sym} 560 660 0 0 {name=Nx4nb1 model=nmos_lvt nfin=1}
C {lab_pin.sym} 580 630 0 0 {name=l105 lab=toggle4}
C {lab_pin.sym} 540 660 0 0 {name=l106 lab=halfb}
C {lab_pin.sym} 580 690 0 0 {name=l107 lab=x4_b}
C {lab_pin.sym} 580 660 0 0 {name=l108 lab=vss}
T {1 n, 2 p fins: drives one flop input} 630 650 0 0 0.2 0.2 {}
C {nfet.sym} 560 770 0 0 {name=Nx4nb2 model=nmos_lvt nfin=1}
C {lab_pin.sym} 580 740 0 0 {name=l109 lab=x4_b}
C {lab_pin.sym} 540 770 0 0 {name=l110 lab=quarterb}
C {lab_pin.sym} 580 800 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 580 770 0 0 {name=l112 lab=vss}
T {1 n, 2 p fins: drives one flop input} 630 760 0 0 0.2 0.2 {}
C {nfet.sym} 560 880 0 0 {name=Nt4tmn model=nmos_lvt nfin=1}
C {lab_pin.sym} 580 850 0 0 {name=l113 lab=t4_m}
C {lab_pin.sym} 540 880 0 0 {name=l114 lab=clkb}
C {lab_pin.sym} 580 910 0 0 {name=l115 lab=toggle4}
C {lab_pin.sym} 580 880 0 0 {name=l116 lab=vss}
T {same edge as half, so div2 and div4 leave together} 630 870 0 0 0.2 0.2 {}
C {pfet.sym} 560 990 0 0 {name=Nt4tmp model=pmos_lvt nfin=1}
C {lab_pin.sym} 580 960 0 0 {name=l117 lab=t4_m}
C {lab_pin.sym} 540 990 0 0 {name=l118 lab=clk}
C {lab_pin.sym} 580 1020 0 0 {name=l119 lab=toggle4}
C {lab_pin.sym} 580 990 0 0 {name=l120 lab=vdd}
T {1 fin pass gate: small clock load} 630 980 0 0 0.2 0.2 {}
C {pfet.sym} 560 1100 0 0 {name=Nt4imp model=pmos_lvt nfin=2}
C {lab_pin.sym} 580 1070 0 0 {name=l121 lab=vdd}
C {lab_pin.sym} 540 1100 0 0 {name=l122 lab=t4_m}
C {lab_pin.sym} 580 1130 0 0 {name=l123 lab=t4_mb}
C {lab_pin.sym} 580 1100 0 0 {name=l124 lab=vdd}
T {2 n, 2 p fins: sized for its load} 630 1090 0 0 0.2 0.2 {}
C {nfet.sym} 560 1210 0 0 {name=Nt4imn model=nmos_lvt nfin=2}
C {lab_pin.sym} 580 1180 0 0 {name=l125 lab=t4_mb}
C {lab_pin.sym} 540 1210 0 0 {name=l126 lab=t4_m}
C {lab_pin.sym} 580 1240 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 580 1210 0 0 {name=l128 lab=vss}
T {2 n, 2 p fins: sized for its load} 630 1200 0 0 0.2 0.2 {}
C {pfet.sym} 560 1320 0 0 {name=Nt4fmp1 model=pmos_lvt nfin=1}
C {lab_pin.sym} 580 1290 0 0 {name=l129 lab=vdd}
C {lab_pin.sym} 540 1320 0 0 {name=l130 lab=t4_mb}
C {lab_pin.sym} 580 1350 0 0 {name=l131 lab=t4fm_u}
C {lab_pin.sym} 580 1320 0 0 {name=l132 lab=vdd}
T {1 fin: keeper, only holds its node} 630 1310 0 0 0.2 0.2 {}
C {pfet.sym} 560 1430 0 0 {name=Nt4fmp2 model=pmos_lvt nfin=1}
C {lab_pin.sym} 580 1400 0 0 {name=l133 lab=t4fm_u}
C {lab_pin.sym} 540 1430 0 0 {name=l134 lab=clkb}
C {lab_pin.sym} 580 1460 0 0 {name=l135 lab=t4_m}
C {lab_pin.sym} 580 1430 0 0 {name=l136 lab=vdd}
T {1 fin: keeper, only holds its node} 630 1420 0 0 0.2 0.2 {}
C {nfet.sym} 560 1540 0 0 {name=Nt4fmn2 model=nmos_lvt nfin=1}
C {lab_pin.sym} 580 1510 0 0 {name=l137 lab=t4_m}
C {lab_pin.sym} 540 1540 0 0 {name=l138 lab=clk}
C {lab_pin.sym} 580 1570 0 0 {name=l139 lab=t4fm_w}
C {lab_pin.sym} 580 1540 0 0 {name=l140 lab=vss}
T {1 fin: keeper, only holds its node} 630 1530 0 0 0.2 0.2 {}
C {nfet.sym} 560 1650 0 0 {name=Nt4fmn1 model=nmos_lvt nfin=1}
C {lab_pin.sym} 580 1620 0 0 {name=l141 lab=t4fm_w}
C {lab_pin.sym} 540 1650 0 0 {name=l142 lab=t4_mb}
C {lab_pin.sym} 580 1680 0 0 {name=l143 lab=vss}
C {lab_pin.sym} 580 1650 0 0 {name=l144 lab=vss}
T {1 fin: keeper, only holds its node} 630 1640 0 0 0.2 0.2 {}
C {nfet.sym} 560 1760 0 0 {name=Nt4tsn model=nmos_lvt nfin=2}
C {lab_pin.sym} 580 1730 0 0 {name=l145 lab=t4_s}
C {lab_pin.sym} 540 1760 0 0 {name=l146 lab=clk}
C {lab_pin.sym} 580 1790 0 0 {name=l147 lab=t4_mb}
C {lab_pin.sym} 580 1760 0 0 {name=l148 lab=vss}
T {2 fin pass gate: small clock load} 630 1750 0 0 0.2 0.2 {}
C {pfet.sym} 560 1870 0 0 {name=Nt4tsp model=pmos_lvt nfin=2}
C {lab_pin.sym} 580 1840 0 0 {name=l149 lab=t4_s}
C {lab_pin.sym} 540 1870 0 0 {name=l150 lab=clkb}
C {lab_pin.sym} 580 1900 0 0 {name=l151 lab=t4_mb}
C {lab_pin.sym} 580 1870 0 0 {name=l152 lab=vdd}
T {2 fin pass gate: small clock load} 630 1860 0 0 0.2 0.2 {}
C {pfet.sym} 560 1980 0 0 {name=Nt4rspa model=pmos_lvt nfin=3}
C {lab_pin.sym} 580 1950 0 0 {name=l153 lab=vdd}
C {lab_pin.sym} 540 1980 0 0 {name=l154 lab=t4_s}
C {lab_pin.sym} 580 2010 0 0 {name=l155 lab=quarterb}
C {lab_pin.sym} 580 1980 0 0 {name=l156 lab=vdd}
T {4 n, 3 p fins: stacked n side doubled} 630 1970 0 0 0.2 0.2 {}
C {pfet.sym} 560 2090 0 0 {name=Nt4rspb model=pmos_lvt nfin=3}
C {lab_pin.sym} 580 2060 0 0 {name=l157 lab=vdd}
C {lab_pin.sym} 540 2090 0 0 {name=l158 lab=rstn}
C {lab_pin.sym} 580 2120 0 0 {name=l159 lab=quarterb}
C {lab_pin.sym} 580 2090 0 0 {name=l160 lab=vdd}
T {4 n, 3 p fins: stacked n side doubled} 630 2080 0 0 0.2 0.2 {}
C {nfet.sym} 560 2200 0 0 {name=Nt4rsna model=nmos_lvt nfin=4}
C {lab_pin.sym} 580 2170 0 0 {name=l161 lab=quarterb}
C {lab_pin.sym} 540 2200 0 0 {name=l162 lab=t4_s}
C {lab_pin.sym} 580 2230 0 0 {name=l163 lab=t4rs_x}
C {lab_pin.sym} 580 2200 0 0 {name=l164 lab=vss}
T {4 n, 3 p fins: stacked n side doubled} 630 2190 0 0 0.2 0.2 {}
C {nfet.sym} 560 2310 0 0 {name=Nt4rsnb model=nmos_lvt nfin=4}
C {lab_pin.sym} 580 2280 0 0 {name=l165 lab=t4rs_x}
C {lab_pin.sym} 540 2310 0 0 {name=l166 lab=rstn}
C {lab_pin.sym} 580 2340 0 0 {name=l167 lab=vss}
C {lab_pin.sym} 580 2310 0 0 {name=l168 lab=vss}
T {4 n, 3 p fins: stacked n side doubled} 630 2300 0 0 0.2 0.2 {}
C {pfet.sym} 560 2420 0 0 {name=Nt4fsp1 model=pmos_lvt nfin=1}
C {lab_pin.sym} 580 2390 0 0 {name=l169 lab=vdd}
C {lab_pin.sym} 540 2420 0 0 {name=l170 lab=quarterb}
C {lab_pin.sym} 580 2450 0 0 {name=l171 lab=t4fs_u}
C {lab_pin.sym} 580 2420 0 0 {name=l172 lab=vdd}
T {1 fin: keeper, only holds its node} 630 2410 0 0 0.2 0.2 {}
C {pfet.sym} 560 2530 0 0 {name=Nt4fsp2 model=pmos_lvt nfin=1}
C {lab_pin.sym} 580 2500 0 0 {name=l173 lab=t4fs_u}
C {lab_pin.sym} 540 2530 0 0 {name=l174 lab=clk}
C {lab_pin.sym} 580 2560 0 0 {name=l175 lab=t4_s}
C {lab_pin.sym} 580 2530 0 0 {name=l176 lab=vdd}
T {1 fin: keeper, only holds its node} 630 2520 0 0 0.2 0.2 {}
C {nfet.sym} 560 2640 0 0 {name=Nt4fsn2 model=nmos_lvt nfin=1}
C {lab_pin.sym} 580 2610 0 0 {name=l177 lab=t4_s}
C {lab_pin.sym} 540 2640 0 0 {name=l178 lab=clkb}
C {lab_pin.sym} 580 2670 0 0 {name=l179 lab=t4fs_w}
C {lab_pin.sym} 580 2640 0 0 {name=l180 lab=vss}
T {1 fin: keeper, only holds its node} 630 2630 0 0 0.2 0.2 {}
C {nfet.sym} 560 2750 0 0 {name=Nt4fsn1 model=nmos_lvt nfin=1}
C {lab_pin.sym} 580 2720 0 0 {name=l181 lab=t4fs_w}
C {lab_pin.sym} 540 2750 0 0 {name=l182 lab=quarterb}
C {lab_pin.sym} 580 2780 0 0 {name=l183 lab=vss}
C {lab_pin.sym} 580 2750 0 0 {name=l184 lab=vss}
T {1 fin: keeper, only holds its node} 630 2740 0 0 0.2 0.2 {}
C {pfet.sym} 560 2860 0 0 {name=Nt4iyp model=pmos_lvt nfin=3}
C {lab_pin.sym} 580 2830 0 0 {name=l185 lab=vdd}
C {lab_pin.sym} 540 2860 0 0 {name=l186 lab=quarterb}
C {lab_pin.sym} 580 2890 0 0 {name=l187 lab=quarter}
C {lab_pin.sym} 580 2860 0 0 {name=l188 lab=vdd}
T {2 n, 3 p fins: sized for its load} 630 2850 0 0 0.2 0.2 {}
C {nfet.sym} 560 2970 0 0 {name=Nt4iyn model=nmos_lvt nfin=2}
C {lab_pin.sym} 580 2940 0 0 {name=l189 lab=quarter}
C {lab_pin.sym} 540 2970 0 0 {name=l190 lab=quarterb}
C {lab_pin.sym} 580 3000 0 0 {name=l191 lab=vss}
C {lab_pin.sym} 580 2970 0 0 {name=l192 lab=vss}
T {2 n, 3 p fins: sized for its load} 630 2960 0 0 0.2 0.2 {}
T {Output drivers} 1060 -80 0 0 0.3 0.3 {}
L 4 1060 -45 1560 -45 {}
C {pfet.sym} 1120 0 0 0 {name=Ndiv2ap model=pmos_lvt nfin=6}
C {lab_pin.sym} 1140 -30 0 0 {name=l193 lab=vdd}
C {lab_pin.sym} 1100 0 0 0 {name=l194 lab=t2_s}
C {lab_pin.sym} 1140 30 0 0 {name=l195 lab=div2_x}
C {lab_pin.sym} 1140 0 0 0 {name=l196 lab=vdd}
T {taken from the slave node, ahead of the reset gate} 1190 -10 0 0 0.2 0.2 {}
C {nfet.sym} 1120 110 0 0 {name=Ndiv2an model=nmos_lvt nfin=4}
C {lab_pin.sym} 1140 80 0 0 {name=l197 lab=div2_x}
C {lab_pin.sym} 1100 110 0 0 {name=l198 lab=t2_s}
C {lab_pin.sym} 1140 140 0 0 {name=l199 lab=vss}
C {lab_pin.sym} 1140 110 0 0 {name=l200 lab=vss}
T {4 n, 6 p fins: sized for its load} 1190 100 0 0 0.2 0.2 {}
C {pfet.sym} 1120 220 0 0 {name=Ndiv2op model=pmos_lvt nfin=32}
C {lab_pin.sym} 1140 190 0 0 {name=l201 lab=vdd}
C {lab_pin.sym} 1100 220 0 0 {name=l202 lab=div2_x}
C {lab_pin.sym} 1140 250 0 0 {name=l203 lab=div2}
C {lab_pin.sym} 1140 220 0 0 {name=l204 lab=vdd}
T {24 fins: 32 demux pins and 32 fF of spine wire} 1190 210 0 0 0.2 0.2 {}
C {nfet.sym} 1120 330 0 0 {name=Ndiv2on model=nmos_lvt nfin=24}
C {lab_pin.sym} 1140 300 0 0 {name=l205 lab=div2}
C {lab_pin.sym} 1100 330 0 0 {name=l206 lab=div2_x}
C {lab_pin.sym} 1140 360 0 0 {name=l207 lab=vss}
C {lab_pin.sym} 1140 330 0 0 {name=l208 lab=vss}
T {24 n, 32 p fins: sized for its load} 1190 320 0 0 0.2 0.2 {}
C {pfet.sym} 1120 440 0 0 {name=Ndiv2bap model=pmos_lvt nfin=6}
C {lab_pin.sym} 1140 410 0 0 {name=l209 lab=vdd}
C {lab_pin.sym} 1100 440 0 0 {name=l210 lab=halfb}
C {lab_pin.sym} 1140 470 0 0 {name=l211 lab=div2b_x}
C {lab_pin.sym} 1140 440 0 0 {name=l212 lab=vdd}
T {4 n, 6 p fins: sized for its load} 1190 430 0 0 0.2 0.2 {}
C {nfet.sym} 1120 550 0 0 {name=Ndiv2ban model=nmos_lvt nfin=4}
C {lab_pin.sym} 1140 520 0 0 {name=l213 lab=div2b_x}
C {lab_pin.sym} 1100 550 0 0 {name=l214 lab=halfb}
C {lab_pin.sym} 1140 580 0 0 {name=l215 lab=vss}
C {lab_pin.sym} 1140 550 0 0 {name=l216 lab=vss}
T {4 n, 6 p fins: sized for its load} 1190 540 0 0 0.2 0.2 {}
C {pfet.sym} 1120 660 0 0 {name=Ndiv2bop model=pmos_lvt nfin=32}
C {lab_pin.sym} 1140 630 0 0 {name=l217 lab=vdd}
C {lab_pin.sym} 1100 660 0 0 {name=l218 lab=div2b_x}
C {lab_pin.sym} 1140 690 0 0 {name=l219 lab=div2b}
C {lab_pin.sym} 1140 660 0 0 {name=l220 lab=vdd}
T {24 n, 32 p fins: sized for its load} 1190 650 0 0 0.2 0.2 {}
C {nfet.sym} 1120 770 0 0 {name=Ndiv2bon model=nmos_lvt nfin=24}
C {lab_pin.sym} 1140 740 0 0 {name=l221 lab=div2b}
C {lab_pin.sym} 1100 770 0 0 {name=l222 lab=div2b_x}
C {lab_pin.sym} 1140 800 0 0 {name=l223 lab=vss}
C {lab_pin.sym} 1140 770 0 0 {name=l224 lab=vss}
T {24 n, 32 p fins: sized for its load} 1190 760 0 0 0.2 0.2 {}
C {pfet.sym} 1120 880 0 0 {name=Ndiv4ap model=pmos_lvt nfin=6}
C {lab_pin.sym} 1140 850 0 0 {name=l225 lab=vdd}
C {lab_pin.sym} 1100 880 0 0 {name=l226 lab=t4_s}
C {lab_pin.sym} 1140 910 0 0 {name=l227 lab=div4_x}
C {lab_pin.sym} 1140 880 0 0 {name=l228 lab=vdd}
T {4 n, 6 p fins: sized for its load} 1190 870 0 0 0.2 0.2 {}
C {nfet.sym} 1120 990 0 0 {name=Ndiv4an model=nmos_lvt nfin=4}
C {lab_pin.sym} 1140 960 0 0 {name=l229 lab=div4_x}
C {lab_pin.sym} 1100 990 0 0 {name=l230 lab=t4_s}
C {lab_pin.sym} 1140 1020 0 0 {name=l231 lab=vss}
C {lab_pin.sym} 1140 990 0 0 {name=l232 lab=vss}
T {4 n, 6 p fins: sized for its load} 1190 980 0 0 0.2 0.2 {}
C {pfet.sym} 1120 1100 0 0 {name=Ndiv4op model=pmos_lvt nfin=32}
C {lab_pin.sym} 1140 1070 0 0 {name=l233 lab=vdd}
C {lab_pin.sym} 1100 1100 0 0 {name=l234 lab=div4_x}
C {lab_pin.sym} 1140 1130 0 0 {name=l235 lab=div4}
C {lab_pin.sym} 1140 1100 0 0 {name=l236 lab=vdd}
T {24 n, 32 p fins: sized for its load} 1190 1090 0 0 0.2 0.2 {}
C {nfet.sym} 1120 1210 0 0 {name=Ndiv4on model=nmos_lvt nfin=24}
C {lab_pin.sym} 1140 1180 0 0 {name=l237 lab=div4}
C {lab_pin.sym} 1100 1210 0 0 {name=l238 lab=div4_x}
C {lab_pin.sym} 1140 1240 0 0 {name=l239 lab=vss}
C {lab_pin.sym} 1140 1210 0 0 {name=l240 lab=vss}
T {24 n, 32 p fins: sized for its load} 1190 1200 0 0 0.2 0.2 {}
C {pfet.sym} 1120 1320 0 0 {name=Ndiv4bap model=pmos_lvt nfin=6}
C {lab_pin.sym} 1140 1290 0 0 {name=l241 lab=vdd}
C {lab_pin.sym} 1100 1320 0 0 {name=l242 lab=quarterb}
C {lab_pin.sym} 1140 1350 0 0 {name=l243 lab=div4b_x}
C {lab_pin.sym} 1140 1320 0 0 {name=l244 lab=vdd}
T {4 n, 6 p fins: sized for its load} 1190 1310 0 0 0.2 0.2 {}
C {nfet.sym} 1120 1430 0 0 {name=Ndiv4ban model=nmos_lvt nfin=4}
C {lab_pin.sym} 1140 1400 0 0 {name=l245 lab=div4b_x}
C {lab_pin.sym} 1100 1430 0 0 {name=l246 lab=quarterb}
C {lab_pin.sym} 1140 1460 0 0 {name=l247 lab=vss}
C {lab_pin.sym} 1140 1430 0 0 {name=l248 lab=vss}
T {4 n, 6 p fins: sized for its load} 1190 1420 0 0 0.2 0.2 {}
C {pfet.sym} 1120 1540 0 0 {name=Ndiv4bop model=pmos_lvt nfin=32}
C {lab_pin.sym} 1140 1510 0 0 {name=l249 lab=vdd}
C {lab_pin.sym} 1100 1540 0 0 {name=l250 lab=div4b_x}
C {lab_pin.sym} 1140 1570 0 0 {name=l251 lab=div4b}
C {lab_pin.sym} 1140 1540 0 0 {name=l252 lab=vdd}
T {24 n, 32 p fins: sized for its load} 1190 1530 0 0 0.2 0.2 {}
C {nfet.sym} 1120 1650 0 0 {name=Ndiv4bon model=nmos_lvt nfin=24}
C {lab_pin.sym} 1140 1620 0 0 {name=l253 lab=div4b}
C {lab_pin.sym} 1100 1650 0 0 {name=l254 lab=div4b_x}
C {lab_pin.sym} 1140 1680 0 0 {name=l255 lab=vss}
C {lab_pin.sym} 1140 1650 0 0 {name=l256 lab=vss}
T {24 n, 32 p fins: sized for its load} 1190 1640 0 0 0.2 0.2 {}
