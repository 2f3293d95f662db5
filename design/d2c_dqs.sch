v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {d2c_dqs.sch: strobe limiter with hysteresis} -560 -240 0 0 0.4 0.4 {}
L 4 -560 -200 1400 -200 {}
C {ipin.sym} -440 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -440 40 0 0 {name=p2 lab=inn}
C {opin.sym} -440 80 0 0 {name=p3 lab=outp}
C {opin.sym} -440 120 0 0 {name=p4 lab=outn}
C {ipin.sym} -440 160 0 0 {name=p5 lab=vbp}
C {ipin.sym} -440 200 0 0 {name=p6 lab=vbn}
C {ipin.sym} -440 240 0 0 {name=p7 lab=pd_n}
C {iopin.sym} -440 280 0 0 {name=p8 lab=vdd}
C {iopin.sym} -440 320 0 0 {name=p9 lab=vss}
T {input halves} -60 -80 0 0 0.3 0.3 {}
L 4 -60 -45 1840 -45 {}
C {pfet.sym} 0 0 0 0 {name=Ntail model=pmos_lvt nfin=16}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=vbp}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=tail}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {60 uA shared by both halves} 70 -20 0 0 0.2 0.2 {}
C {pfet.sym} 480 0 0 0 {name=Nhalfp1 model=pmos_lvt nfin=8}
C {lab_pin.sym} 500 -30 0 1 {name=l5 lab=tail}
C {lab_pin.sym} 460 0 0 0 {name=l6 lab=inp}
C {lab_pin.sym} 500 30 0 1 {name=l7 lab=mirp}
C {lab_pin.sym} 500 0 0 1 {name=l8 lab=vdd}
C {pfet.sym} 960 0 0 0 {name=Nhalfp2 model=pmos_lvt nfin=8}
C {lab_pin.sym} 980 -30 0 1 {name=l9 lab=tail}
C {lab_pin.sym} 940 0 0 0 {name=l10 lab=inn}
C {lab_pin.sym} 980 30 0 1 {name=l11 lab=xp}
C {lab_pin.sym} 980 0 0 1 {name=l12 lab=vdd}
C {nfet.sym} 1440 0 0 0 {name=Nmirp1 model=nmos_lvt nfin=2}
C {lab_pin.sym} 1460 -30 0 1 {name=l13 lab=mirp}
C {lab_pin.sym} 1420 0 0 0 {name=l14 lab=mirp}
C {lab_pin.sym} 1460 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1460 0 0 1 {name=l16 lab=vss}
C {nfet.sym} 0 220 0 0 {name=Nmirp2 model=nmos_lvt nfin=2}
C {lab_pin.sym} 20 190 0 1 {name=l17 lab=xp}
C {lab_pin.sym} -20 220 0 0 {name=l18 lab=mirp}
C {lab_pin.sym} 20 250 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 20 220 0 1 {name=l20 lab=vss}
C {pfet.sym} 480 220 0 0 {name=Nhalfn1 model=pmos_lvt nfin=8}
C {lab_pin.sym} 500 190 0 1 {name=l21 lab=tail}
C {lab_pin.sym} 460 220 0 0 {name=l22 lab=inn}
C {lab_pin.sym} 500 250 0 1 {name=l23 lab=mirn}
C {lab_pin.sym} 500 220 0 1 {name=l24 lab=vdd}
C {pfet.sym} 960 220 0 0 {name=Nhalfn2 model=pmos_lvt nfin=8}
C {lab_pin.sym} 980 190 0 1 {name=l25 lab=tail}
C {lab_pin.sym} 940 220 0 0 {name=l26 lab=inp}
C {lab_pin.sym} 980 250 0 1 {name=l27 lab=xn}
C {lab_pin.sym} 980 220 0 1 {name=l28 lab=vdd}
C {nfet.sym} 1440 220 0 0 {name=Nmirn1 model=nmos_lvt nfin=2}
C {lab_pin.sym} 1460 190 0 1 {name=l29 lab=mirn}
C {lab_pin.sym} 1420 220 0 0 {name=l30 lab=mirn}
C {lab_pin.sym} 1460 250 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 1460 220 0 1 {name=l32 lab=vss}
C {nfet.sym} 0 440 0 0 {name=Nmirn2 model=nmos_lvt nfin=2}
C {lab_pin.sym} 20 410 0 1 {name=l33 lab=xn}
C {lab_pin.sym} -20 440 0 0 {name=l34 lab=mirn}
C {lab_pin.sym} 20 470 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 20 440 0 1 {name=l36 lab=vss}
T {hysteresis} -60 780 0 0 0.3 0.3 {}
L 4 -60 815 1840 815 {}
C {pfet.sym} 0 860 0 0 {name=Nhyst model=pmos_lvt nfin=6}
C {lab_pin.sym} 20 830 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} -20 860 0 0 {name=l38 lab=vbp}
C {lab_pin.sym} 20 890 0 1 {name=l39 lab=hyst}
C {lab_pin.sym} 20 860 0 1 {name=l40 lab=vdd}
T {6 fins: sets the hysteresis} 70 840 0 0 0.2 0.2 {}
C {pfet.sym} 480 860 0 0 {name=Nhystp model=pmos_lvt nfin=3}
C {lab_pin.sym} 500 830 0 1 {name=l41 lab=hyst}
C {lab_pin.sym} 460 860 0 0 {name=l42 lab=outn}
C {lab_pin.sym} 500 890 0 1 {name=l43 lab=inp}
C {lab_pin.sym} 500 860 0 1 {name=l44 lab=vdd}
T {current into the input that is ahead} 550 840 0 0 0.2 0.2 {}
C {pfet.sym} 960 860 0 0 {name=Nhystn model=pmos_lvt nfin=3}
C {lab_pin.sym} 980 830 0 1 {name=l45 lab=hyst}
C {lab_pin.sym} 940 860 0 0 {name=l46 lab=outp}
C {lab_pin.sym} 980 890 0 1 {name=l47 lab=inn}
C {lab_pin.sym} 980 860 0 1 {name=l48 lab=vdd}
T {output stages and power-down} -60 1200 0 0 0.3 0.3 {}
L 4 -60 1235 1840 1235 {}
C {nfet.sym} 0 1280 0 0 {name=Nclampp model=nmos_lvt nfin=1}
C {lab_pin.sym} 20 1250 0 1 {name=l49 lab=xp}
C {lab_pin.sym} -20 1280 0 0 {name=l50 lab=pd_b}
C {lab_pin.sym} 20 1310 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 20 1280 0 1 {name=l52 lab=vss}
C {nfet.sym} 480 1280 0 0 {name=Nclampn model=nmos_lvt nfin=1}
C {lab_pin.sym} 500 1250 0 1 {name=l53 lab=xn}
C {lab_pin.sym} 460 1280 0 0 {name=l54 lab=pd_b}
C {lab_pin.sym} 500 1310 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 500 1280 0 1 {name=l56 lab=vss}
C {pfet.sym} 960 1280 0 0 {name=Nheadp model=pmos_lvt nfin=4}
C {lab_pin.sym} 980 1250 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 940 1280 0 0 {name=l58 lab=pd_b}
C {lab_pin.sym} 980 1310 0 1 {name=l59 lab=headp}
C {lab_pin.sym} 980 1280 0 1 {name=l60 lab=vdd}
C {pfet.sym} 1440 1280 0 0 {name=Ninv1pp model=pmos_lvt nfin=3}
C {lab_pin.sym} 1460 1250 0 1 {name=l61 lab=headp}
C {lab_pin.sym} 1420 1280 0 0 {name=l62 lab=xp}
C {lab_pin.sym} 1460 1310 0 1 {name=l63 lab=yp}
C {lab_pin.sym} 1460 1280 0 1 {name=l64 lab=vdd}
C {nfet.sym} 0 1500 0 0 {name=Ninv1pn model=nmos_lvt nfin=2}
C {lab_pin.sym} 20 1470 0 1 {name=l65 lab=yp}
C {lab_pin.sym} -20 1500 0 0 {name=l66 lab=xp}
C {lab_pin.sym} 20 1530 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 20 1500 0 1 {name=l68 lab=vss}
C {pfet.sym} 480 1500 0 0 {name=Nheadn model=pmos_lvt nfin=4}
C {lab_pin.sym} 500 1470 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} 460 1500 0 0 {name=l70 lab=pd_b}
C {lab_pin.sym} 500 1530 0 1 {name=l71 lab=headn}
C {lab_pin.sym} 500 1500 0 1 {name=l72 lab=vdd}
C {pfet.sym} 960 1500 0 0 {name=Ninv1np model=pmos_lvt nfin=3}
C {lab_pin.sym} 980 1470 0 1 {name=l73 lab=headn}
C {lab_pin.sym} 940 1500 0 0 {name=l74 lab=xn}
C {lab_pin.sym} 980 1530 0 1 {name=l75 lab=yn}
C {lab_pin.sym} 980 1500 0 1 {name=l76 lab=vdd}
C {nfet.sym} 1440 1500 0 0 {name=Ninv1nn model=nmos_lvt nfin=2}
C {lab_pin.sym} 1460 1470 0 1 {name=l77 lab=yn}
C {lab_pin.sym} 1420 1500 0 0 {name=l78 lab=xn}
C {lab_pin.sym} 1460 1530 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 1460 1500 0 1 {name=l80 lab=vss}
C {pfet.sym} 0 1720 0 0 {name=Nholdp model=pmos_lvt nfin=1}
C {lab_pin.sym} 20 1690 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} -20 1720 0 0 {name=l82 lab=pd_n}
C {lab_pin.sym} 20 1750 0 1 {name=l83 lab=yp}
C {lab_pin.sym} 20 1720 0 1 {name=l84 lab=vdd}
C {nfet.sym} 480 1720 0 0 {name=Nholdn model=nmos_lvt nfin=1}
C {lab_pin.sym} 500 1690 0 1 {name=l85 lab=yn}
C {lab_pin.sym} 460 1720 0 0 {name=l86 lab=pd_b}
C {lab_pin.sym} 500 1750 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 500 1720 0 1 {name=l88 lab=vss}
C {pfet.sym} 960 1720 0 0 {name=Ninv2pp model=pmos_lvt nfin=2}
C {lab_pin.sym} 980 1690 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} 940 1720 0 0 {name=l90 lab=yp}
C {lab_pin.sym} 980 1750 0 1 {name=l91 lab=outp}
C {lab_pin.sym} 980 1720 0 1 {name=l92 lab=vdd}
C {nfet.sym} 1440 1720 0 0 {name=Ninv2pn model=nmos_lvt nfin=2}
C {lab_pin.sym} 1460 1690 0 1 {name=l93 lab=outp}
C {lab_pin.sym} 1420 1720 0 0 {name=l94 lab=yp}
C {lab_pin.sym} 1460 1750 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 1460 1720 0 1 {name=l96 lab=vss}
C {pfet.sym} 0 1940 0 0 {name=Ninv2np model=pmos_lvt nfin=2}
C {lab_pin.sym} 20 1910 0 1 {name=l97 lab=vdd}
C {lab_pin.sym} -20 1940 0 0 {name=l98 lab=yn}
C {lab_pin.sym} 20 1970 0 1 {name=l99 lab=outn}
C {lab_pin.sym} 20 1940 0 1 {name=l100 lab=vdd}
C {nfet.sym} 480 1940 0 0 {name=Ninv2nn model=nmos_lvt nfin=2}
C {lab_pin.sym} 500 1910 0 1 {name=l101 lab=outn}
C {lab_pin.sym} 460 1940 0 0 {name=l102 lab=yn}
C {lab_pin.sym} 500 1970 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 500 1940 0 1 {name=l104 lab=vss}
C {pfet.sym} 960 1940 0 0 {name=Nkeeppp model=pmos_lvt nfin=1}
C {lab_pin.sym} 980 1910 0 1 {name=l105 lab=vdd}
C {lab_pin.sym} 940 1940 0 0 {name=l106 lab=yn}
C {lab_pin.sym} 980 1970 0 1 {name=l107 lab=yp}
C {lab_pin.sym} 980 1940 0 1 {name=l108 lab=vdd}
T {cross-coupled so that yp and yn cross together} 1030 1920 0 0 0.2 0.2 {}
C {nfet.sym} 1440 1940 0 0 {name=Nkeeppn model=nmos_lvt nfin=1}
C {lab_pin.sym} 1460 1910 0 1 {name=l109 lab=yp}
C {lab_pin.sym} 1420 1940 0 0 {name=l110 lab=yn}
C {lab_pin.sym} 1460 1970 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 1460 1940 0 1 {name=l112 lab=vss}
C {pfet.sym} 0 2160 0 0 {name=Nkeepnp model=pmos_lvt nfin=1}
C {lab_pin.sym} 20 2130 0 1 {name=l113 lab=vdd}
C {lab_pin.sym} -20 2160 0 0 {name=l114 lab=yp}
C {lab_pin.sym} 20 2190 0 1 {name=l115 lab=yn}
C {lab_pin.sym} 20 2160 0 1 {name=l116 lab=vdd}
C {nfet.sym} 480 2160 0 0 {name=Nkeepnn model=nmos_lvt nfin=1}
C {lab_pin.sym} 500 2130 0 1 {name=l117 lab=yn}
C {lab_pin.sym} 460 2160 0 0 {name=l118 lab=yp}
C {lab_pin.sym} 500 2190 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 500 2160 0 1 {name=l120 lab=vss}
C {pfet.sym} 960 2160 0 0 {name=Noffp model=pmos_lvt nfin=1}
C {lab_pin.sym} 980 2130 0 1 {name=l121 lab=vdd}
C {lab_pin.sym} 940 2160 0 0 {name=l122 lab=pd_n}
C {lab_pin.sym} 980 2190 0 1 {name=l123 lab=vbp}
C {lab_pin.sym} 980 2160 0 1 {name=l124 lab=vdd}
C {nfet.sym} 1440 2160 0 0 {name=Noffn model=nmos_lvt nfin=1}
C {lab_pin.sym} 1460 2130 0 1 {name=l125 lab=vbn}
C {lab_pin.sym} 1420 2160 0 0 {name=l126 lab=pd_b}
C {lab_pin.sym} 1460 2190 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 1460 2160 0 1 {name=l128 lab=vss}
C {pfet.sym} 0 2380 0 0 {name=Npdbp model=pmos_lvt nfin=1}
C {lab_pin.sym} 20 2350 0 1 {name=l129 lab=vdd}
C {lab_pin.sym} -20 2380 0 0 {name=l130 lab=pd_n}
C {lab_pin.sym} 20 2410 0 1 {name=l131 lab=pd_b}
C {lab_pin.sym} 20 2380 0 1 {name=l132 lab=vdd}
C {nfet.sym} 480 2380 0 0 {name=Npdbn model=nmos_lvt nfin=1}
C {lab_pin.sym} 500 2350 0 1 {name=l133 lab=pd_b}
C {lab_pin.sym} 460 2380 0 0 {name=l134 lab=pd_n}
C {lab_pin.sym} 500 2410 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 500 2380 0 1 {name=l136 lab=vss}
