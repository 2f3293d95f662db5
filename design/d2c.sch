v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {d2c.sch: differential to complementary CMOS levels} -200 -260 0 0 0.3 0.3 {}
C {ipin.sym} -160 -180 0 0 {name=p1 lab=inp}
C {ipin.sym} -160 -150 0 0 {name=p2 lab=inn}
C {opin.sym} -160 -120 0 0 {name=p3 lab=outp}
C {opin.sym} -160 -90 0 0 {name=p4 lab=outn}
C {ipin.sym} -160 -60 0 0 {name=p5 lab=vbp}
C {ipin.sym} -160 -30 0 0 {name=p6 lab=vbn}
C {ipin.sym} -160 0 0 0 {name=p7 lab=pd_n}
C {iopin.sym} -160 30 0 0 {name=p8 lab=vdd}
C {iopin.sym} -160 60 0 0 {name=p9 lab=vss}
C {pfet.sym} 60 190 0 0 {name=Ntail model=pmos_lvt nfin=16}
C {lab_pin.sym} 80 160 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 40 190 0 0 {name=l2 lab=vbp}
C {lab_pin.sym} 80 220 0 1 {name=l3 lab=tail}
C {lab_pin.sym} 80 190 0 1 {name=l4 lab=vdd}
T {60 uA shared by both halves: slew of xp, xn} 130 170 0 0 0.2 0.2 {}
C {pfet.sym} 540 190 0 0 {name=Nhalfp1 model=pmos_lvt nfin=8}
C {lab_pin.sym} 560 160 0 1 {name=l5 lab=tail}
C {lab_pin.sym} 520 190 0 0 {name=l6 lab=inp}
C {lab_pin.sym} 560 220 0 1 {name=l7 lab=mirp}
C {lab_pin.sym} 560 190 0 1 {name=l8 lab=vdd}
T {8 fins: offset divided by the rx_af gain} 610 170 0 0 0.2 0.2 {}
C {pfet.sym} 1020 190 0 0 {name=Nhalfp2 model=pmos_lvt nfin=8}
C {lab_pin.sym} 1040 160 0 1 {name=l9 lab=tail}
C {lab_pin.sym} 1000 190 0 0 {name=l10 lab=inn}
C {lab_pin.sym} 1040 220 0 1 {name=l11 lab=xp}
C {lab_pin.sym} 1040 190 0 1 {name=l12 lab=vdd}
T {matches Nhalfp1} 1090 170 0 0 0.2 0.2 {}
C {nfet.sym} 1500 190 0 0 {name=Nmirp1 model=nmos_lvt nfin=2}
C {lab_pin.sym} 1520 160 0 1 {name=l13 lab=mirp}
C {lab_pin.sym} 1480 190 0 0 {name=l14 lab=mirp}
C {lab_pin.sym} 1520 220 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1520 190 0 1 {name=l16 lab=vss}
T {mirror diode, 2 fins for a fast pole} 1570 170 0 0 0.2 0.2 {}
C {nfet.sym} 60 410 0 0 {name=Nmirp2 model=nmos_lvt nfin=2}
C {lab_pin.sym} 80 380 0 1 {name=l17 lab=xp}
C {lab_pin.sym} 40 410 0 0 {name=l18 lab=mirp}
C {lab_pin.sym} 80 440 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 80 410 0 1 {name=l20 lab=vss}
T {matches Nmirp1} 130 390 0 0 0.2 0.2 {}
C {pfet.sym} 540 410 0 0 {name=Nhalfn1 model=pmos_lvt nfin=8}
C {lab_pin.sym} 560 380 0 1 {name=l21 lab=tail}
C {lab_pin.sym} 520 410 0 0 {name=l22 lab=inn}
C {lab_pin.sym} 560 440 0 1 {name=l23 lab=mirn}
C {lab_pin.sym} 560 410 0 1 {name=l24 lab=vdd}
T {second half, inputs swapped} 610 390 0 0 0.2 0.2 {}
C {pfet.sym} 1020 410 0 0 {name=Nhalfn2 model=pmos_lvt nfin=8}
C {lab_pin.sym} 1040 380 0 1 {name=l25 lab=tail}
C {lab_pin.sym} 1000 410 0 0 {name=l26 lab=inp}
C {lab_pin.sym} 1040 440 0 1 {name=l27 lab=xn}
C {lab_pin.sym} 1040 410 0 1 {name=l28 lab=vdd}
T {matches Nhalfn1} 1090 390 0 0 0.2 0.2 {}
C {nfet.sym} 1500 410 0 0 {name=Nmirn1 model=nmos_lvt nfin=2}
C {lab_pin.sym} 1520 380 0 1 {name=l29 lab=mirn}
C {lab_pin.sym} 1480 410 0 0 {name=l30 lab=mirn}
C {lab_pin.sym} 1520 440 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 1520 410 0 1 {name=l32 lab=vss}
T {matches Nmirp1} 1570 390 0 0 0.2 0.2 {}
C {nfet.sym} 60 630 0 0 {name=Nmirn2 model=nmos_lvt nfin=2}
C {lab_pin.sym} 80 600 0 1 {name=l33 lab=xn}
C {lab_pin.sym} 40 630 0 0 {name=l34 lab=mirn}
C {lab_pin.sym} 80 660 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 80 630 0 1 {name=l36 lab=vss}
T {matches Nmirp1} 130 610 0 0 0.2 0.2 {}
C {nfet.sym} 540 630 0 0 {name=Nclampp model=nmos_lvt nfin=1}
C {lab_pin.sym} 560 600 0 1 {name=l37 lab=xp}
C {lab_pin.sym} 520 630 0 0 {name=l38 lab=pd_b}
C {lab_pin.sym} 560 660 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 560 630 0 1 {name=l40 lab=vss}
T {power-down: xp low} 610 610 0 0 0.2 0.2 {}
C {nfet.sym} 1020 630 0 0 {name=Nclampn model=nmos_lvt nfin=1}
C {lab_pin.sym} 1040 600 0 1 {name=l41 lab=xn}
C {lab_pin.sym} 1000 630 0 0 {name=l42 lab=pd_b}
C {lab_pin.sym} 1040 660 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 1040 630 0 1 {name=l44 lab=vss}
T {power-down: xn low} 1090 610 0 0 0.2 0.2 {}
C {pfet.sym} 1500 630 0 0 {name=Nheadp model=pmos_lvt nfin=4}
C {lab_pin.sym} 1520 600 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 1480 630 0 0 {name=l46 lab=pd_b}
C {lab_pin.sym} 1520 660 0 1 {name=l47 lab=headp}
C {lab_pin.sym} 1520 630 0 1 {name=l48 lab=vdd}
T {header: yp free in power-down} 1570 610 0 0 0.2 0.2 {}
C {pfet.sym} 60 850 0 0 {name=Ninv1pp model=pmos_lvt nfin=3}
C {lab_pin.sym} 80 820 0 1 {name=l49 lab=headp}
C {lab_pin.sym} 40 850 0 0 {name=l50 lab=xp}
C {lab_pin.sym} 80 880 0 1 {name=l51 lab=yp}
C {lab_pin.sym} 80 850 0 1 {name=l52 lab=vdd}
T {3 fins through the header: threshold near mid swing of xp} 130 830 0 0 0.2 0.2 {}
C {nfet.sym} 540 850 0 0 {name=Ninv1pn model=nmos_lvt nfin=2}
C {lab_pin.sym} 560 820 0 1 {name=l53 lab=yp}
C {lab_pin.sym} 520 850 0 0 {name=l54 lab=xp}
C {lab_pin.sym} 560 880 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 560 850 0 1 {name=l56 lab=vss}
T {first inverter, light load on xp} 610 830 0 0 0.2 0.2 {}
C {pfet.sym} 1020 850 0 0 {name=Nheadn model=pmos_lvt nfin=4}
C {lab_pin.sym} 1040 820 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 1000 850 0 0 {name=l58 lab=pd_b}
C {lab_pin.sym} 1040 880 0 1 {name=l59 lab=headn}
C {lab_pin.sym} 1040 850 0 1 {name=l60 lab=vdd}
T {matches Nheadp} 1090 830 0 0 0.2 0.2 {}
C {pfet.sym} 1500 850 0 0 {name=Ninv1np model=pmos_lvt nfin=3}
C {lab_pin.sym} 1520 820 0 1 {name=l61 lab=headn}
C {lab_pin.sym} 1480 850 0 0 {name=l62 lab=xn}
C {lab_pin.sym} 1520 880 0 1 {name=l63 lab=yn}
C {lab_pin.sym} 1520 850 0 1 {name=l64 lab=vdd}
T {matches Ninv1pp} 1570 830 0 0 0.2 0.2 {}
C {nfet.sym} 60 1070 0 0 {name=Ninv1nn model=nmos_lvt nfin=2}
C {lab_pin.sym} 80 1040 0 1 {name=l65 lab=yn}
C {lab_pin.sym} 40 1070 0 0 {name=l66 lab=xn}
C {lab_pin.sym} 80 1100 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 80 1070 0 1 {name=l68 lab=vss}
T {matches Ninv1pn} 130 1050 0 0 0.2 0.2 {}
C {pfet.sym} 540 1070 0 0 {name=Nholdp model=pmos_lvt nfin=1}
C {lab_pin.sym} 560 1040 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} 520 1070 0 0 {name=l70 lab=pd_n}
C {lab_pin.sym} 560 1100 0 1 {name=l71 lab=yp}
C {lab_pin.sym} 560 1070 0 1 {name=l72 lab=vdd}
T {power-down: outp low} 610 1050 0 0 0.2 0.2 {}
C {nfet.sym} 1020 1070 0 0 {name=Nholdn model=nmos_lvt nfin=1}
C {lab_pin.sym} 1040 1040 0 1 {name=l73 lab=yn}
C {lab_pin.sym} 1000 1070 0 0 {name=l74 lab=pd_b}
C {lab_pin.sym} 1040 1100 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 1040 1070 0 1 {name=l76 lab=vss}
T {power-down: outn high} 1090 1050 0 0 0.2 0.2 {}
C {pfet.sym} 1500 1070 0 0 {name=Ninv2pp model=pmos_lvt nfin=2}
C {lab_pin.sym} 1520 1040 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 1480 1070 0 0 {name=l78 lab=yp}
C {lab_pin.sym} 1520 1100 0 1 {name=l79 lab=outp}
C {lab_pin.sym} 1520 1070 0 1 {name=l80 lab=vdd}
T {drives the deskew input} 1570 1050 0 0 0.2 0.2 {}
C {nfet.sym} 60 1290 0 0 {name=Ninv2pn model=nmos_lvt nfin=2}
C {lab_pin.sym} 80 1260 0 1 {name=l81 lab=outp}
C {lab_pin.sym} 40 1290 0 0 {name=l82 lab=yp}
C {lab_pin.sym} 80 1320 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 80 1290 0 1 {name=l84 lab=vss}
T {drives the deskew input} 130 1270 0 0 0.2 0.2 {}
C {pfet.sym} 540 1290 0 0 {name=Ninv2np model=pmos_lvt nfin=2}
C {lab_pin.sym} 560 1260 0 1 {name=l85 lab=vdd}
C {lab_pin.sym} 520 1290 0 0 {name=l86 lab=yn}
C {lab_pin.sym} 560 1320 0 1 {name=l87 lab=outn}
C {lab_pin.sym} 560 1290 0 1 {name=l88 lab=vdd}
T {matches Ninv2pp} 610 1270 0 0 0.2 0.2 {}
C {nfet.sym} 1020 1290 0 0 {name=Ninv2nn model=nmos_lvt nfin=2}
C {lab_pin.sym} 1040 1260 0 1 {name=l89 lab=outn}
C {lab_pin.sym} 1000 1290 0 0 {name=l90 lab=yn}
C {lab_pin.sym} 1040 1320 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 1040 1290 0 1 {name=l92 lab=vss}
T {matches Ninv2pn} 1090 1270 0 0 0.2 0.2 {}
C {pfet.sym} 1500 1290 0 0 {name=Noffp model=pmos_lvt nfin=1}
C {lab_pin.sym} 1520 1260 0 1 {name=l93 lab=vdd}
C {lab_pin.sym} 1480 1290 0 0 {name=l94 lab=pd_n}
C {lab_pin.sym} 1520 1320 0 1 {name=l95 lab=vbp}
C {lab_pin.sym} 1520 1290 0 1 {name=l96 lab=vdd}
T {local clamp: tail off in power-down} 1570 1270 0 0 0.2 0.2 {}
C {nfet.sym} 60 1510 0 0 {name=Noffn model=nmos_lvt nfin=1}
C {lab_pin.sym} 80 1480 0 1 {name=l97 lab=vbn}
C {lab_pin.sym} 40 1510 0 0 {name=l98 lab=pd_b}
C {lab_pin.sym} 80 1540 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 80 1510 0 1 {name=l100 lab=vss}
T {local clamp of vbn in power-down} 130 1490 0 0 0.2 0.2 {}
C {pfet.sym} 540 1510 0 0 {name=Npdbp model=pmos_lvt nfin=1}
C {lab_pin.sym} 560 1480 0 1 {name=l101 lab=vdd}
C {lab_pin.sym} 520 1510 0 0 {name=l102 lab=pd_n}
C {lab_pin.sym} 560 1540 0 1 {name=l103 lab=pd_b}
C {lab_pin.sym} 560 1510 0 1 {name=l104 lab=vdd}
T {minimum inverter for pd_b} 610 1490 0 0 0.2 0.2 {}
C {nfet.sym} 1020 1510 0 0 {name=Npdbn model=nmos_lvt nfin=1}
C {lab_pin.sym} 1040 1480 0 1 {name=l105 lab=pd_b}
C {lab_pin.sym} 1000 1510 0 0 {name=l106 lab=pd_n}
C {lab_pin.sym} 1040 1540 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 1040 1510 0 1 {name=l108 lab=vss}
T {minimum inverter for pd_b} 1090 1490 0 0 0.2 0.2 {}
T {yp and yn cross-coupled so both outputs cross together} -200 1620 0 0 0.3 0.3 {}
C {pfet.sym} 60 1730 0 0 {name=Nkeeppp model=pmos_lvt nfin=1}
C {lab_pin.sym} 80 1700 0 1 {name=l109 lab=vdd}
C {lab_pin.sym} 40 1730 0 0 {name=l110 lab=yn}
C {lab_pin.sym} 80 1760 0 1 {name=l111 lab=yp}
C {lab_pin.sym} 80 1730 0 1 {name=l112 lab=vdd}
T {1 fin: pulls the late edge of yp to the early one of yn} 130 1710 0 0 0.2 0.2 {}
C {nfet.sym} 540 1730 0 0 {name=Nkeeppn model=nmos_lvt nfin=1}
C {lab_pin.sym} 560 1700 0 1 {name=l113 lab=yp}
C {lab_pin.sym} 520 1730 0 0 {name=l114 lab=yn}
C {lab_pin.sym} 560 1760 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 560 1730 0 1 {name=l116 lab=vss}
C {pfet.sym} 1020 1730 0 0 {name=Nkeepnp model=pmos_lvt nfin=1}
C {lab_pin.sym} 1040 1700 0 1 {name=l117 lab=vdd}
C {lab_pin.sym} 1000 1730 0 0 {name=l118 lab=yp}
C {lab_pin.sym} 1040 1760 0 1 {name=l119 lab=yn}
C {lab_pin.sym} 1040 1730 0 1 {name=l120 lab=vdd}
C {nfet.sym} 1500 1730 0 0 {name=Nkeepnn model=nmos_lvt nfin=1}
C {lab_pin.sym} 1520 1700 0 1 {name=l121 lab=yn}
C {lab_pin.sym} 1480 1730 0 0 {name=l122 lab=yp}
C {lab_pin.sym} 1520 1760 0 1 {name=l123 lab=vss}
C {lab_pin.sym} 1520 1730 0 1 {name=l124 lab=vss}
