v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {demux4.sch: one to four demultiplexer retimed to div4} -700 -900 0 0 0.4 0.4 {}
L 4 -700 -850 4900 -850 {}
C {ipin.sym} -600 -700 0 0 {name=p1 lab=d}
C {ipin.sym} -600 -660 0 0 {name=p2 lab=ck}
C {ipin.sym} -600 -620 0 0 {name=p3 lab=ckb}
C {ipin.sym} -600 -580 0 0 {name=p4 lab=div2}
C {ipin.sym} -600 -540 0 0 {name=p5 lab=div2b}
C {ipin.sym} -600 -500 0 0 {name=p6 lab=div4}
C {ipin.sym} -600 -460 0 0 {name=p7 lab=div4b}
C {opin.sym} -600 -420 0 0 {name=p8 lab=q0}
C {opin.sym} -600 -380 0 0 {name=p9 lab=q1}
C {opin.sym} -600 -340 0 0 {name=p10 lab=q2}
C {opin.sym} -600 -300 0 0 {name=p11 lab=q3}
C {iopin.sym} -600 -260 0 0 {name=p12 lab=vdd}
C {iopin.sym} -600 -220 0 0 {name=p13 lab=vss}
T {Phase register clock} 300 -800 0 0 0.3 0.3 {}
L 4 300 -770 800 -770 {}
T {The phase register samples the dividers one to two inverters after ckb,} 300 -750 0 0 0.2 0.2 {}
T {a delay that follows the divider delay over corners.} 300 -728 0 0 0.2 0.2 {}
C {pfet.sym} 500 -606 0 0 {name=Npd1p model=pmos_lvt nfin=2}
C {lab_pin.sym} 520 -636 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 480 -606 0 0 {name=l2 lab=ckb}
C {lab_pin.sym} 520 -576 0 0 {name=l3 lab=pclkb}
C {lab_pin.sym} 520 -606 0 0 {name=l4 lab=vdd}
C {nfet.sym} 500 -496 0 0 {name=Npd1n model=nmos_lvt nfin=2}
C {lab_pin.sym} 520 -526 0 0 {name=l5 lab=pclkb}
C {lab_pin.sym} 480 -496 0 0 {name=l6 lab=ckb}
C {lab_pin.sym} 520 -466 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 520 -496 0 0 {name=l8 lab=vss}
C {pfet.sym} 500 -386 0 0 {name=Npd2p model=pmos_lvt nfin=2}
C {lab_pin.sym} 520 -416 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 480 -386 0 0 {name=l10 lab=pclkb}
C {lab_pin.sym} 520 -356 0 0 {name=l11 lab=pclk}
C {lab_pin.sym} 520 -386 0 0 {name=l12 lab=vdd}
C {nfet.sym} 500 -276 0 0 {name=Npd2n model=nmos_lvt nfin=2}
C {lab_pin.sym} 520 -306 0 0 {name=l13 lab=pclk}
C {lab_pin.sym} 480 -276 0 0 {name=l14 lab=pclkb}
C {lab_pin.sym} 520 -246 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 520 -276 0 0 {name=l16 lab=vss}
T {Divider phase} 1200 -800 0 0 0.3 0.3 {}
L 4 1200 -770 1700 -770 {}
T {div2 and div4 reach the far slice up to 101 ps after clk at ss_wire2x, after ckb in the rising demux} 1200 -750 0 0 0.2 0.2 {}
T {and after clk in the falling one. Both rails are written into the master and the phase is} 1200 -728 0 0 0.2 0.2 {}
T {decoded behind it, so slow divider edges do not eat into the setup.} 1200 -706 0 0 0.2 0.2 {}
C {nfet.sym} 1400 -584 0 0 {name=Ndiv2tn model=nmos_lvt nfin=1}
C {lab_pin.sym} 1420 -614 0 0 {name=l17 lab=div2_m}
C {lab_pin.sym} 1380 -584 0 0 {name=l18 lab=pclkb}
C {lab_pin.sym} 1420 -554 0 0 {name=l19 lab=div2}
C {lab_pin.sym} 1420 -584 0 0 {name=l20 lab=vss}
C {pfet.sym} 1400 -474 0 0 {name=Ndiv2tp model=pmos_lvt nfin=1}
C {lab_pin.sym} 1420 -504 0 0 {name=l21 lab=div2_m}
C {lab_pin.sym} 1380 -474 0 0 {name=l22 lab=pclk}
C {lab_pin.sym} 1420 -444 0 0 {name=l23 lab=div2}
C {lab_pin.sym} 1420 -474 0 0 {name=l24 lab=vdd}
C {nfet.sym} 1400 -364 0 0 {name=Ndiv2tbn model=nmos_lvt nfin=1}
C {lab_pin.sym} 1420 -394 0 0 {name=l25 lab=div2_mb}
C {lab_pin.sym} 1380 -364 0 0 {name=l26 lab=pclkb}
C {lab_pin.sym} 1420 -334 0 0 {name=l27 lab=div2b}
C {lab_pin.sym} 1420 -364 0 0 {name=l28 lab=vss}
C {pfet.sym} 1400 -254 0 0 {name=Ndiv2tbp model=pmos_lvt nfin=1}
C {lab_pin.sym} 1420 -284 0 0 {name=l29 lab=div2_mb}
C {lab_pin.sym} 1380 -254 0 0 {name=l30 lab=pclk}
C {lab_pin.sym} 1420 -224 0 0 {name=l31 lab=div2b}
C {lab_pin.sym} 1420 -254 0 0 {name=l32 lab=vdd}
C {pfet.sym} 1400 -144 0 0 {name=Ndiv2fp1 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1420 -174 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 1380 -144 0 0 {name=l34 lab=div2_mb}
C {lab_pin.sym} 1420 -114 0 0 {name=l35 lab=div2f_u}
C {lab_pin.sym} 1420 -144 0 0 {name=l36 lab=vdd}
C {pfet.sym} 1400 -34 0 0 {name=Ndiv2fp2 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1420 -64 0 0 {name=l37 lab=div2f_u}
C {lab_pin.sym} 1380 -34 0 0 {name=l38 lab=pclkb}
C {lab_pin.sym} 1420 -4 0 0 {name=l39 lab=div2_m}
C {lab_pin.sym} 1420 -34 0 0 {name=l40 lab=vdd}
C {nfet.sym} 1400 76 0 0 {name=Ndiv2fn2 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1420 46 0 0 {name=l41 lab=div2_m}
C {lab_pin.sym} 1380 76 0 0 {name=l42 lab=pclk}
C {lab_pin.sym} 1420 106 0 0 {name=l43 lab=div2f_w}
C {lab_pin.sym} 1420 76 0 0 {name=l44 lab=vss}
C {nfet.sym} 1400 186 0 0 {name=Ndiv2fn1 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1420 156 0 0 {name=l45 lab=div2f_w}
C {lab_pin.sym} 1380 186 0 0 {name=l46 lab=div2_mb}
C {lab_pin.sym} 1420 216 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 1420 186 0 0 {name=l48 lab=vss}
C {pfet.sym} 1400 296 0 0 {name=Ndiv2fbp1 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1420 266 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 1380 296 0 0 {name=l50 lab=div2_m}
C {lab_pin.sym} 1420 326 0 0 {name=l51 lab=div2fb_u}
C {lab_pin.sym} 1420 296 0 0 {name=l52 lab=vdd}
C {pfet.sym} 1400 406 0 0 {name=Ndiv2fbp2 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1420 376 0 0 {name=l53 lab=div2fb_u}
C {lab_pin.sym} 1380 406 0 0 {name=l54 lab=pclkb}
C {lab_pin.sym} 1420 436 0 0 {name=l55 lab=div2_mb}
C {lab_pin.sym} 1420 406 0 0 {name=l56 lab=vdd}
C {nfet.sym} 1400 516 0 0 {name=Ndiv2fbn2 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1420 486 0 0 {name=l57 lab=div2_mb}
C {lab_pin.sym} 1380 516 0 0 {name=l58 lab=pclk}
C {lab_pin.sym} 1420 546 0 0 {name=l59 lab=div2fb_w}
C {lab_pin.sym} 1420 516 0 0 {name=l60 lab=vss}
C {nfet.sym} 1400 626 0 0 {name=Ndiv2fbn1 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1420 596 0 0 {name=l61 lab=div2fb_w}
C {lab_pin.sym} 1380 626 0 0 {name=l62 lab=div2_m}
C {lab_pin.sym} 1420 656 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 1420 626 0 0 {name=l64 lab=vss}
C {nfet.sym} 1400 736 0 0 {name=Ndiv4tn model=nmos_lvt nfin=1}
C {lab_pin.sym} 1420 706 0 0 {name=l65 lab=div4_m}
C {lab_pin.sym} 1380 736 0 0 {name=l66 lab=pclkb}
C {lab_pin.sym} 1420 766 0 0 {name=l67 lab=div4}
C {lab_pin.sym} 1420 736 0 0 {name=l68 lab=vss}
C {pfet.sym} 1400 846 0 0 {name=Ndiv4tp model=pmos_lvt nfin=1}
C {lab_pin.sym} 1420 816 0 0 {name=l69 lab=div4_m}
C {lab_pin.sym} 1380 846 0 0 {name=l70 lab=pclk}
C {lab_pin.sym} 1420 876 0 0 {name=l71 lab=div4}
C {lab_pin.sym} 1420 846 0 0 {name=l72 lab=vdd}
C {nfet.sym} 1400 956 0 0 {name=Ndiv4tbn model=nmos_lvt nfin=1}
C {lab_pin.sym} 1420 926 0 0 {name=l73 lab=div4_mb}
C {lab_pin.sym} 1380 956 0 0 {name=l74 lab=pclkb}
C {lab_pin.sym} 1420 986 0 0 {name=l75 lab=div4b}
C {lab_pin.sym} 1420 956 0 0 {name=l76 lab=vss}
C {pfet.sym} 1400 1066 0 0 {name=Ndiv4tbp model=pmos_lvt nfin=1}
C {lab_pin.sym} 1420 1036 0 0 {name=l77 lab=div4_mb}
C {lab_pin.sym} 1380 1066 0 0 {name=l78 lab=pclk}
C {lab_pin.sym} 1420 1096 0 0 {name=l79 lab=div4b}
C {lab_pin.sym} 1420 1066 0 0 {name=l80 lab=vdd}
C {pfet.sym} 1400 1176 0 0 {name=Ndiv4fp1 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1420 1146 0 0 {name=l81 lab=vdd}
C {lab_pin.sym} 1380 1176 0 0 {name=l82 lab=div4_mb}
C {lab_pin.sym} 1420 1206 0 0 {name=l83 lab=div4f_u}
C {lab_pin.sym} 1420 1176 0 0 {name=l84 lab=vdd}
C {pfet.sym} 1400 1286 0 0 {name=Ndiv4fp2 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1420 1256 0 0 {name=l85 lab=div4f_u}
C {lab_pin.sym} 1380 1286 0 0 {name=l86 lab=pclkb}
C {lab_pin.sym} 1420 1316 0 0 {name=l87 lab=div4_m}
C {lab_pin.sym} 1420 1286 0 0 {name=l88 lab=vdd}
C {nfet.sym} 1400 1396 0 0 {name=Ndiv4fn2 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1420 1366 0 0 {name=l89 lab=div4_m}
C {lab_pin.sym} 1380 1396 0 0 {name=l90 lab=pclk}
C {lab_pin.sym} 1420 1426 0 0 {name=l91 lab=div4f_w}
C {lab_pin.sym} 1420 1396 0 0 {name=l92 lab=vss}
C {nfet.sym} 1400 1506 0 0 {name=Ndiv4fn1 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1420 1476 0 0 {name=l93 lab=div4f_w}
C {lab_pin.sym} 1380 1506 0 0 {name=l94 lab=div4_mb}
C {lab_pin.sym} 1420 1536 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 1420 1506 0 0 {name=l96 lab=vss}
C {pfet.sym} 1400 1616 0 0 {name=Ndiv4fbp1 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1420 1586 0 0 {name=l97 lab=vdd}
C {lab_pin.sym} 1380 1616 0 0 {name=l98 lab=div4_m}
C {lab_pin.sym} 1420 1646 0 0 {name=l99 lab=div4fb_u}
C {lab_pin.sym} 1420 1616 0 0 {name=l100 lab=vdd}
C {pfet.sym} 1400 1726 0 0 {name=Ndiv4fbp2 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1420 1696 0 0 {name=l101 lab=div4fb_u}
C {lab_pin.sym} 1380 1726 0 0 {name=l102 lab=pclkb}
C {lab_pin.sym} 1420 1756 0 0 {name=l103 lab=div4_mb}
C {lab_pin.sym} 1420 1726 0 0 {name=l104 lab=vdd}
C {nfet.sym} 1400 1836 0 0 {name=Ndiv4fbn2 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1420 1806 0 0 {name=l105 lab=div4_mb}
C {lab_pin.sym} 1380 1836 0 0 {name=l106 lab=pclk}
C {lab_pin.sym} 1420 1866 0 0 {name=l107 lab=div4fb_w}
C {lab_pin.sym} 1420 1836 0 0 {name=l108 lab=vss}
C {nfet.sym} 1400 1946 0 0 {name=Ndiv4fbn1 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1420 1916 0 0 {name=l109 lab=div4fb_w}
C {lab_pin.sym} 1380 1946 0 0 {name=l110 lab=div4_m}
C {lab_pin.sym} 1420 1976 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 1420 1946 0 0 {name=l112 lab=vss}
C {pfet.sym} 1400 2056 0 0 {name=Nselp1 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1420 2026 0 0 {name=l113 lab=vdd}
C {lab_pin.sym} 1380 2056 0 0 {name=l114 lab=div2_m}
C {lab_pin.sym} 1420 2086 0 0 {name=l115 lab=sel}
C {lab_pin.sym} 1420 2056 0 0 {name=l116 lab=vdd}
C {pfet.sym} 1400 2166 0 0 {name=Nselp2 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1420 2136 0 0 {name=l117 lab=vdd}
C {lab_pin.sym} 1380 2166 0 0 {name=l118 lab=div4_mb}
C {lab_pin.sym} 1420 2196 0 0 {name=l119 lab=sel}
C {lab_pin.sym} 1420 2166 0 0 {name=l120 lab=vdd}
C {nfet.sym} 1400 2276 0 0 {name=Nseln1 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1420 2246 0 0 {name=l121 lab=sel}
C {lab_pin.sym} 1380 2276 0 0 {name=l122 lab=div2_m}
C {lab_pin.sym} 1420 2306 0 0 {name=l123 lab=sel_w}
C {lab_pin.sym} 1420 2276 0 0 {name=l124 lab=vss}
C {nfet.sym} 1400 2386 0 0 {name=Nseln2 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1420 2356 0 0 {name=l125 lab=sel_w}
C {lab_pin.sym} 1380 2386 0 0 {name=l126 lab=div4_mb}
C {lab_pin.sym} 1420 2416 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 1420 2386 0 0 {name=l128 lab=vss}
C {nfet.sym} 1400 2496 0 0 {name=Nphtn model=nmos_lvt nfin=1}
C {lab_pin.sym} 1420 2466 0 0 {name=l129 lab=loadb}
C {lab_pin.sym} 1380 2496 0 0 {name=l130 lab=pclk}
C {lab_pin.sym} 1420 2526 0 0 {name=l131 lab=sel}
C {lab_pin.sym} 1420 2496 0 0 {name=l132 lab=vss}
C {pfet.sym} 1400 2606 0 0 {name=Nphtp model=pmos_lvt nfin=1}
C {lab_pin.sym} 1420 2576 0 0 {name=l133 lab=loadb}
C {lab_pin.sym} 1380 2606 0 0 {name=l134 lab=pclkb}
C {lab_pin.sym} 1420 2636 0 0 {name=l135 lab=sel}
C {lab_pin.sym} 1420 2606 0 0 {name=l136 lab=vdd}
C {pfet.sym} 1400 2716 0 0 {name=Nphip model=pmos_lvt nfin=1}
C {lab_pin.sym} 1420 2686 0 0 {name=l137 lab=vdd}
C {lab_pin.sym} 1380 2716 0 0 {name=l138 lab=loadb}
C {lab_pin.sym} 1420 2746 0 0 {name=l139 lab=load}
C {lab_pin.sym} 1420 2716 0 0 {name=l140 lab=vdd}
C {nfet.sym} 1400 2826 0 0 {name=Nphin model=nmos_lvt nfin=1}
C {lab_pin.sym} 1420 2796 0 0 {name=l141 lab=load}
C {lab_pin.sym} 1380 2826 0 0 {name=l142 lab=loadb}
C {lab_pin.sym} 1420 2856 0 0 {name=l143 lab=vss}
C {lab_pin.sym} 1420 2826 0 0 {name=l144 lab=vss}
C {pfet.sym} 1400 2936 0 0 {name=Nphfp1 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1420 2906 0 0 {name=l145 lab=vdd}
C {lab_pin.sym} 1380 2936 0 0 {name=l146 lab=load}
C {lab_pin.sym} 1420 2966 0 0 {name=l147 lab=phf_u}
C {lab_pin.sym} 1420 2936 0 0 {name=l148 lab=vdd}
C {pfet.sym} 1400 3046 0 0 {name=Nphfp2 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1420 3016 0 0 {name=l149 lab=phf_u}
C {lab_pin.sym} 1380 3046 0 0 {name=l150 lab=pclk}
C {lab_pin.sym} 1420 3076 0 0 {name=l151 lab=loadb}
C {lab_pin.sym} 1420 3046 0 0 {name=l152 lab=vdd}
C {nfet.sym} 1400 3156 0 0 {name=Nphfn2 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1420 3126 0 0 {name=l153 lab=loadb}
C {lab_pin.sym} 1380 3156 0 0 {name=l154 lab=pclkb}
C {lab_pin.sym} 1420 3186 0 0 {name=l155 lab=phf_w}
C {lab_pin.sym} 1420 3156 0 0 {name=l156 lab=vss}
C {nfet.sym} 1400 3266 0 0 {name=Nphfn1 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1420 3236 0 0 {name=l157 lab=phf_w}
C {lab_pin.sym} 1380 3266 0 0 {name=l158 lab=load}
C {lab_pin.sym} 1420 3296 0 0 {name=l159 lab=vss}
C {lab_pin.sym} 1420 3266 0 0 {name=l160 lab=vss}
T {Output window} 2100 -800 0 0 0.3 0.3 {}
L 4 2100 -770 2600 -770 {}
T {The output latches are open while pclk is low in the cycle after div2 high and div4 low.} 2100 -750 0 0 0.2 0.2 {}
T {pclk masks the gate while the phase slave is open, so the window cannot glitch.} 2100 -728 0 0 0.2 0.2 {}
C {pfet.sym} 2300 -606 0 0 {name=Nopp1 model=pmos_lvt nfin=2}
C {lab_pin.sym} 2320 -636 0 0 {name=l161 lab=vdd}
C {lab_pin.sym} 2280 -606 0 0 {name=l162 lab=pclk}
C {lab_pin.sym} 2320 -576 0 0 {name=l163 lab=op_u}
C {lab_pin.sym} 2320 -606 0 0 {name=l164 lab=vdd}
C {pfet.sym} 2300 -496 0 0 {name=Nopp2 model=pmos_lvt nfin=2}
C {lab_pin.sym} 2320 -526 0 0 {name=l165 lab=op_u}
C {lab_pin.sym} 2280 -496 0 0 {name=l166 lab=loadb}
C {lab_pin.sym} 2320 -466 0 0 {name=l167 lab=open}
C {lab_pin.sym} 2320 -496 0 0 {name=l168 lab=vdd}
C {nfet.sym} 2300 -386 0 0 {name=Nopn1 model=nmos_lvt nfin=1}
C {lab_pin.sym} 2320 -416 0 0 {name=l169 lab=open}
C {lab_pin.sym} 2280 -386 0 0 {name=l170 lab=pclk}
C {lab_pin.sym} 2320 -356 0 0 {name=l171 lab=vss}
C {lab_pin.sym} 2320 -386 0 0 {name=l172 lab=vss}
C {nfet.sym} 2300 -276 0 0 {name=Nopn2 model=nmos_lvt nfin=1}
C {lab_pin.sym} 2320 -306 0 0 {name=l173 lab=open}
C {lab_pin.sym} 2280 -276 0 0 {name=l174 lab=loadb}
C {lab_pin.sym} 2320 -246 0 0 {name=l175 lab=vss}
C {lab_pin.sym} 2320 -276 0 0 {name=l176 lab=vss}
C {pfet.sym} 2300 -166 0 0 {name=Nopip model=pmos_lvt nfin=2}
C {lab_pin.sym} 2320 -196 0 0 {name=l177 lab=vdd}
C {lab_pin.sym} 2280 -166 0 0 {name=l178 lab=open}
C {lab_pin.sym} 2320 -136 0 0 {name=l179 lab=openb}
C {lab_pin.sym} 2320 -166 0 0 {name=l180 lab=vdd}
C {nfet.sym} 2300 -56 0 0 {name=Nopin model=nmos_lvt nfin=2}
C {lab_pin.sym} 2320 -86 0 0 {name=l181 lab=openb}
C {lab_pin.sym} 2280 -56 0 0 {name=l182 lab=open}
C {lab_pin.sym} 2320 -26 0 0 {name=l183 lab=vss}
C {lab_pin.sym} 2320 -56 0 0 {name=l184 lab=vss}
T {Shift register} 3000 -800 0 0 0.3 0.3 {}
L 4 3000 -770 3500 -770 {}
T {The output latches read the masters, which hold from the fall of ck until its next rise.} 3000 -750 0 0 0.2 0.2 {}
C {nfet.sym} 3200 -628 0 0 {name=Nsh0mtn model=nmos_lvt nfin=2}
C {lab_pin.sym} 3220 -658 0 0 {name=l185 lab=sh0_m}
C {lab_pin.sym} 3180 -628 0 0 {name=l186 lab=ck}
C {lab_pin.sym} 3220 -598 0 0 {name=l187 lab=d}
C {lab_pin.sym} 3220 -628 0 0 {name=l188 lab=vss}
T {2 fins: takes d within a short first strobe pulse} 3250 -613 0 0 0.2 0.2 {}
C {pfet.sym} 3200 -518 0 0 {name=Nsh0mtp model=pmos_lvt nfin=2}
C {lab_pin.sym} 3220 -548 0 0 {name=l189 lab=sh0_m}
C {lab_pin.sym} 3180 -518 0 0 {name=l190 lab=ckb}
C {lab_pin.sym} 3220 -488 0 0 {name=l191 lab=d}
C {lab_pin.sym} 3220 -518 0 0 {name=l192 lab=vdd}
C {pfet.sym} 3200 -408 0 0 {name=Nsh0mip model=pmos_lvt nfin=1}
C {lab_pin.sym} 3220 -438 0 0 {name=l193 lab=vdd}
C {lab_pin.sym} 3180 -408 0 0 {name=l194 lab=sh0_m}
C {lab_pin.sym} 3220 -378 0 0 {name=l195 lab=sh0_mb}
C {lab_pin.sym} 3220 -408 0 0 {name=l196 lab=vdd}
C {nfet.sym} 3200 -298 0 0 {name=Nsh0min model=nmos_lvt nfin=1}
C {lab_pin.sym} 3220 -328 0 0 {name=l197 lab=sh0_mb}
C {lab_pin.sym} 3180 -298 0 0 {name=l198 lab=sh0_m}
C {lab_pin.sym} 3220 -268 0 0 {name=l199 lab=vss}
C {lab_pin.sym} 3220 -298 0 0 {name=l200 lab=vss}
C {pfet.sym} 3200 -188 0 0 {name=Nsh0mfp1 model=pmos_lvt nfin=1}
C {lab_pin.sym} 3220 -218 0 0 {name=l201 lab=vdd}
C {lab_pin.sym} 3180 -188 0 0 {name=l202 lab=sh0_mb}
C {lab_pin.sym} 3220 -158 0 0 {name=l203 lab=sh0mf_u}
C {lab_pin.sym} 3220 -188 0 0 {name=l204 lab=vdd}
C {pfet.sym} 3200 -78 0 0 {name=Nsh0mfp2 model=pmos_lvt nfin=1}
C {lab_pin.sym} 3220 -108 0 0 {name=l205 lab=sh0mf_u}
C {lab_pin.sym} 3180 -78 0 0 {name=l206 lab=ck}
C {lab_pin.sym} 3220 -48 0 0 {name=l207 lab=sh0_m}
C {lab_pin.sym} 3220 -78 0 0 {name=l208 lab=vdd}
C {nfet.sym} 3200 32 0 0 {name=Nsh0mfn2 model=nmos_lvt nfin=1}
C {lab_pin.sym} 3220 2 0 0 {name=l209 lab=sh0_m}
C {lab_pin.sym} 3180 32 0 0 {name=l210 lab=ckb}
C {lab_pin.sym} 3220 62 0 0 {name=l211 lab=sh0mf_w}
C {lab_pin.sym} 3220 32 0 0 {name=l212 lab=vss}
C {nfet.sym} 3200 142 0 0 {name=Nsh0mfn1 model=nmos_lvt nfin=1}
C {lab_pin.sym} 3220 112 0 0 {name=l213 lab=sh0mf_w}
C {lab_pin.sym} 3180 142 0 0 {name=l214 lab=sh0_mb}
C {lab_pin.sym} 3220 172 0 0 {name=l215 lab=vss}
C {lab_pin.sym} 3220 142 0 0 {name=l216 lab=vss}
C {nfet.sym} 3200 252 0 0 {name=Nsh0stn model=nmos_lvt nfin=1}
C {lab_pin.sym} 3220 222 0 0 {name=l217 lab=sh0_s}
C {lab_pin.sym} 3180 252 0 0 {name=l218 lab=ckb}
C {lab_pin.sym} 3220 282 0 0 {name=l219 lab=sh0_mb}
C {lab_pin.sym} 3220 252 0 0 {name=l220 lab=vss}
C {pfet.sym} 3200 362 0 0 {name=Nsh0stp model=pmos_lvt nfin=1}
C {lab_pin.sym} 3220 332 0 0 {name=l221 lab=sh0_s}
C {lab_pin.sym} 3180 362 0 0 {name=l222 lab=ck}
C {lab_pin.sym} 3220 392 0 0 {name=l223 lab=sh0_mb}
C {lab_pin.sym} 3220 362 0 0 {name=l224 lab=vdd}
C {pfet.sym} 3200 472 0 0 {name=Nsh0sip model=pmos_lvt nfin=1}
C {lab_pin.sym} 3220 442 0 0 {name=l225 lab=vdd}
C {lab_pin.sym} 3180 472 0 0 {name=l226 lab=sh0_s}
C {lab_pin.sym} 3220 502 0 0 {name=l227 lab=shift0}
C {lab_pin.sym} 3220 472 0 0 {name=l228 lab=vdd}
C {nfet.sym} 3200 582 0 0 {name=Nsh0sin model=nmos_lvt nfin=1}
C {lab_pin.sym} 3220 552 0 0 {name=l229 lab=shift0}
C {lab_pin.sym} 3180 582 0 0 {name=l230 lab=sh0_s}
C {lab_pin.sym} 3220 612 0 0 {name=l231 lab=vss}
C {lab_pin.sym} 3220 582 0 0 {name=l232 lab=vss}
C {pfet.sym} 3200 692 0 0 {name=Nsh0sfp1 model=pmos_lvt nfin=1}
C {lab_pin.sym} 3220 662 0 0 {name=l233 lab=vdd}
C {lab_pin.sym} 3180 692 0 0 {name=l234 lab=shift0}
C {lab_pin.sym} 3220 722 0 0 {name=l235 lab=sh0sf_u}
C {lab_pin.sym} 3220 692 0 0 {name=l236 lab=vdd}
C {pfet.sym} 3200 802 0 0 {name=Nsh0sfp2 model=pmos_lvt nfin=1}
C {lab_pin.sym} 3220 772 0 0 {name=l237 lab=sh0sf_u}
C {lab_pin.sym} 3180 802 0 0 {name=l238 lab=ckb}
C {lab_pin.sym} 3220 832 0 0 {name=l239 lab=sh0_s}
C {lab_pin.sym} 3220 802 0 0 {name=l240 lab=vdd}
C {nfet.sym} 3200 912 0 0 {name=Nsh0sfn2 model=nmos_lvt nfin=1}
C {lab_pin.sym} 3220 882 0 0 {name=l241 lab=sh0_s}
C {lab_pin.sym} 3180 912 0 0 {name=l242 lab=ck}
C {lab_pin.sym} 3220 942 0 0 {name=l243 lab=sh0sf_w}
C {lab_pin.sym} 3220 912 0 0 {name=l244 lab=vss}
C {nfet.sym} 3200 1022 0 0 {name=Nsh0sfn1 model=nmos_lvt nfin=1}
C {lab_pin.sym} 3220 992 0 0 {name=l245 lab=sh0sf_w}
C {lab_pin.sym} 3180 1022 0 0 {name=l246 lab=shift0}
C {lab_pin.sym} 3220 1052 0 0 {name=l247 lab=vss}
C {lab_pin.sym} 3220 1022 0 0 {name=l248 lab=vss}
C {nfet.sym} 3200 1132 0 0 {name=Nsh1mtn model=nmos_lvt nfin=1}
C {lab_pin.sym} 3220 1102 0 0 {name=l249 lab=sh1_m}
C {lab_pin.sym} 3180 1132 0 0 {name=l250 lab=ck}
C {lab_pin.sym} 3220 1162 0 0 {name=l251 lab=shift0}
C {lab_pin.sym} 3220 1132 0 0 {name=l252 lab=vss}
C {pfet.sym} 3200 1242 0 0 {name=Nsh1mtp model=pmos_lvt nfin=1}
C {lab_pin.sym} 3220 1212 0 0 {name=l253 lab=sh1_m}
C {lab_pin.sym} 3180 1242 0 0 {name=l254 lab=ckb}
C {lab_pin.sym} 3220 1272 0 0 {name=l255 lab=shift0}
C {lab_pin.sym} 3220 1242 0 0 {name=l256 lab=vdd}
C {pfet.sym} 3200 1352 0 0 {name=Nsh1mip model=pmos_lvt nfin=1}
C {lab_pin.sym} 3220 1322 0 0 {name=l257 lab=vdd}
C {lab_pin.sym} 3180 1352 0 0 {name=l258 lab=sh1_m}
C {lab_pin.sym} 3220 1382 0 0 {name=l259 lab=sh1_mb}
C {lab_pin.sym} 3220 1352 0 0 {name=l260 lab=vdd}
C {nfet.sym} 3200 1462 0 0 {name=Nsh1min model=nmos_lvt nfin=1}
C {lab_pin.sym} 3220 1432 0 0 {name=l261 lab=sh1_mb}
C {lab_pin.sym} 3180 1462 0 0 {name=l262 lab=sh1_m}
C {lab_pin.sym} 3220 1492 0 0 {name=l263 lab=vss}
C {lab_pin.sym} 3220 1462 0 0 {name=l264 lab=vss}
C {pfet.sym} 3200 1572 0 0 {name=Nsh1mfp1 model=pmos_lvt nfin=1}
C {lab_pin.sym} 3220 1542 0 0 {name=l265 lab=vdd}
C {lab_pin.sym} 3180 1572 0 0 {name=l266 lab=sh1_mb}
C {lab_pin.sym} 3220 1602 0 0 {name=l267 lab=sh1mf_u}
C {lab_pin.sym} 3220 1572 0 0 {name=l268 lab=vdd}
C {pfet.sym} 3200 1682 0 0 {name=Nsh1mfp2 model=pmos_lvt nfin=1}
C {lab_pin.sym} 3220 1652 0 0 {name=l269 lab=sh1mf_u}
C {lab_pin.sym} 3180 1682 0 0 {name=l270 lab=ck}
C {lab_pin.sym} 3220 1712 0 0 {name=l271 lab=sh1_m}
C {lab_pin.sym} 3220 1682 0 0 {name=l272 lab=vdd}
C {nfet.sym} 3200 1792 0 0 {name=Nsh1mfn2 model=nmos_lvt nfin=1}
C {lab_pin.sym} 3220 1762 0 0 {name=l273 lab=sh1_m}
C {lab_pin.sym} 3180 1792 0 0 {name=l274 lab=ckb}
C {lab_pin.sym} 3220 1822 0 0 {name=l275 lab=sh1mf_w}
C {lab_pin.sym} 3220 1792 0 0 {name=l276 lab=vss}
C {nfet.sym} 3200 1902 0 0 {name=Nsh1mfn1 model=nmos_lvt nfin=1}
C {lab_pin.sym} 3220 1872 0 0 {name=l277 lab=sh1mf_w}
C {lab_pin.sym} 3180 1902 0 0 {name=l278 lab=sh1_mb}
C {lab_pin.sym} 3220 1932 0 0 {name=l279 lab=vss}
C {lab_pin.sym} 3220 1902 0 0 {name=l280 lab=vss}
C {nfet.sym} 3200 2012 0 0 {name=Nsh1stn model=nmos_lvt nfin=1}
C {lab_pin.sym} 3220 1982 0 0 {name=l281 lab=sh1_s}
C {lab_pin.sym} 3180 2012 0 0 {name=l282 lab=ckb}
C {lab_pin.sym} 3220 2042 0 0 {name=l283 lab=sh1_mb}
C {lab_pin.sym} 3220 2012 0 0 {name=l284 lab=vss}
C {pfet.sym} 3200 2122 0 0 {name=Nsh1stp model=pmos_lvt nfin=1}
C {lab_pin.sym} 3220 2092 0 0 {name=l285 lab=sh1_s}
C {lab_pin.sym} 3180 2122 0 0 {name=l286 lab=ck}
C {lab_pin.sym} 3220 2152 0 0 {name=l287 lab=sh1_mb}
C {lab_pin.sym} 3220 2122 0 0 {name=l288 lab=vdd}
C {pfet.sym} 3200 2232 0 0 {name=Nsh1sip model=pmos_lvt nfin=1}
C {lab_pin.sym} 3220 2202 0 0 {name=l289 lab=vdd}
C {lab_pin.sym} 3180 2232 0 0 {name=l290 lab=sh1_s}
C {lab_pin.sym} 3220 2262 0 0 {name=l291 lab=shift1}
C {lab_pin.sym} 3220 2232 0 0 {name=l292 lab=vdd}
C {nfet.sym} 3200 2342 0 0 {name=Nsh1sin model=nmos_lvt nfin=1}
C {lab_pin.sym} 3220 2312 0 0 {name=l293 lab=shift1}
C {lab_pin.sym} 3180 2342 0 0 {name=l294 lab=sh1_s}
C {lab_pin.sym} 3220 2372 0 0 {name=l295 lab=vss}
C {lab_pin.sym} 3220 2342 0 0 {name=l296 lab=vss}
C {pfet.sym} 3200 2452 0 0 {name=Nsh1sfp1 model=pmos_lvt nfin=1}
C {lab_pin.sym} 3220 2422 0 0 {name=l297 lab=vdd}
C {lab_pin.sym} 3180 2452 0 0 {name=l298 lab=shift1}
C {lab_pin.sym} 3220 2482 0 0 {name=l299 lab=sh1sf_u}
C {lab_pin.sym} 3220 2452 0 0 {name=l300 lab=vdd}
C {pfet.sym} 3200 2562 0 0 {name=Nsh1sfp2 model=pmos_lvt nfin=1}
C {lab_pin.sym} 3220 2532 0 0 {name=l301 lab=sh1sf_u}
C {lab_pin.sym} 3180 2562 0 0 {name=l302 lab=ckb}
C {lab_pin.sym} 3220 2592 0 0 {name=l303 lab=sh1_s}
C {lab_pin.sym} 3220 2562 0 0 {name=l304 lab=vdd}
C {nfet.sym} 3200 2672 0 0 {name=Nsh1sfn2 model=nmos_lvt nfin=1}
C {lab_pin.sym} 3220 2642 0 0 {name=l305 lab=sh1_s}
C {lab_pin.sym} 3180 2672 0 0 {name=l306 lab=ck}
C {lab_pin.sym} 3220 2702 0 0 {name=l307 lab=sh1sf_w}
C {lab_pin.sym} 3220 2672 0 0 {name=l308 lab=vss}
C {nfet.sym} 3200 2782 0 0 {name=Nsh1sfn1 model=nmos_lvt nfin=1}
C {lab_pin.sym} 3220 2752 0 0 {name=l309 lab=sh1sf_w}
C {lab_pin.sym} 3180 2782 0 0 {name=l310 lab=shift1}
C {lab_pin.sym} 3220 2812 0 0 {name=l311 lab=vss}
C {lab_pin.sym} 3220 2782 0 0 {name=l312 lab=vss}
C {nfet.sym} 3200 2892 0 0 {name=Nsh2mtn model=nmos_lvt nfin=1}
C {lab_pin.sym} 3220 2862 0 0 {name=l313 lab=sh2_m}
C {lab_pin.sym} 3180 2892 0 0 {name=l314 lab=ck}
C {lab_pin.sym} 3220 2922 0 0 {name=l315 lab=shift1}
C {lab_pin.sym} 3220 2892 0 0 {name=l316 lab=vss}
C {pfet.sym} 3200 3002 0 0 {name=Nsh2mtp model=pmos_lvt nfin=1}
C {lab_pin.sym} 3220 2972 0 0 {name=l317 lab=sh2_m}
C {lab_pin.sym} 3180 3002 0 0 {name=l318 lab=ckb}
C {lab_pin.sym} 3220 3032 0 0 {name=l319 lab=shift1}
C {lab_pin.sym} 3220 3002 0 0 {name=l320 lab=vdd}
C {pfet.sym} 3200 3112 0 0 {name=Nsh2mip model=pmos_lvt nfin=1}
C {lab_pin.sym} 3220 3082 0 0 {name=l321 lab=vdd}
C {lab_pin.sym} 3180 3112 0 0 {name=l322 lab=sh2_m}
C {lab_pin.sym} 3220 3142 0 0 {name=l323 lab=sh2_mb}
C {lab_pin.sym} 3220 3112 0 0 {name=l324 lab=vdd}
C {nfet.sym} 3200 3222 0 0 {name=Nsh2min model=nmos_lvt nfin=1}
C {lab_pin.sym} 3220 3192 0 0 {name=l325 lab=sh2_mb}
C {lab_pin.sym} 3180 3222 0 0 {name=l326 lab=sh2_m}
C {lab_pin.sym} 3220 3252 0 0 {name=l327 lab=vss}
C {lab_pin.sym} 3220 3222 0 0 {name=l328 lab=vss}
C {pfet.sym} 3200 3332 0 0 {name=Nsh2mfp1 model=pmos_lvt nfin=1}
C {lab_pin.sym} 3220 3302 0 0 {name=l329 lab=vdd}
C {lab_pin.sym} 3180 3332 0 0 {name=l330 lab=sh2_mb}
C {lab_pin.sym} 3220 3362 0 0 {name=l331 lab=sh2mf_u}
C {lab_pin.sym} 3220 3332 0 0 {name=l332 lab=vdd}
C {pfet.sym} 3200 3442 0 0 {name=Nsh2mfp2 model=pmos_lvt nfin=1}
C {lab_pin.sym} 3220 3412 0 0 {name=l333 lab=sh2mf_u}
C {lab_pin.sym} 3180 3442 0 0 {name=l334 lab=ck}
C {lab_pin.sym} 3220 3472 0 0 {name=l335 lab=sh2_m}
C {lab_pin.sym} 3220 3442 0 0 {name=l336 lab=vdd}
C {nfet.sym} 3200 3552 0 0 {name=Nsh2mfn2 model=nmos_lvt nfin=1}
C {lab_pin.sym} 3220 3522 0 0 {name=l337 lab=sh2_m}
C {lab_pin.sym} 3180 3552 0 0 {name=l338 lab=ckb}
C {lab_pin.sym} 3220 3582 0 0 {name=l339 lab=sh2mf_w}
C {lab_pin.sym} 3220 3552 0 0 {name=l340 lab=vss}
C {nfet.sym} 3200 3662 0 0 {name=Nsh2mfn1 model=nmos_lvt nfin=1}
C {lab_pin.sym} 3220 3632 0 0 {name=l341 lab=sh2mf_w}
C {lab_pin.sym} 3180 3662 0 0 {name=l342 lab=sh2_mb}
C {lab_pin.sym} 3220 3692 0 0 {name=l343 lab=vss}
C {lab_pin.sym} 3220 3662 0 0 {name=l344 lab=vss}
C {nfet.sym} 3200 3772 0 0 {name=Nsh2stn model=nmos_lvt nfin=1}
C {lab_pin.sym} 3220 3742 0 0 {name=l345 lab=sh2_s}
C {lab_pin.sym} 3180 3772 0 0 {name=l346 lab=ckb}
C {lab_pin.sym} 3220 3802 0 0 {name=l347 lab=sh2_mb}
C {lab_pin.sym} 3220 3772 0 0 {name=l348 lab=vss}
C {pfet.sym} 3200 3882 0 0 {name=Nsh2stp model=pmos_lvt nfin=1}
C {lab_pin.sym} 3220 3852 0 0 {name=l349 lab=sh2_s}
C {lab_pin.sym} 3180 3882 0 0 {name=l350 lab=ck}
C {lab_pin.sym} 3220 3912 0 0 {name=l351 lab=sh2_mb}
C {lab_pin.sym} 3220 3882 0 0 {name=l352 lab=vdd}
C {pfet.sym} 3200 3992 0 0 {name=Nsh2sip model=pmos_lvt nfin=1}
C {lab_pin.sym} 3220 3962 0 0 {name=l353 lab=vdd}
C {lab_pin.sym} 3180 3992 0 0 {name=l354 lab=sh2_s}
C {lab_pin.sym} 3220 4022 0 0 {name=l355 lab=shift2}
C {lab_pin.sym} 3220 3992 0 0 {name=l356 lab=vdd}
C {nfet.sym} 3200 4102 0 0 {name=Nsh2sin model=nmos_lvt nfin=1}
C {lab_pin.sym} 3220 4072 0 0 {name=l357 lab=shift2}
C {lab_pin.sym} 3180 4102 0 0 {name=l358 lab=sh2_s}
C {lab_pin.sym} 3220 4132 0 0 {name=l359 lab=vss}
C {lab_pin.sym} 3220 4102 0 0 {name=l360 lab=vss}
C {pfet.sym} 3200 4212 0 0 {name=Nsh2sfp1 model=pmos_lvt nfin=1}
C {lab_pin.sym} 3220 4182 0 0 {name=l361 lab=vdd}
C {lab_pin.sym} 3180 4212 0 0 {name=l362 lab=shift2}
C {lab_pin.sym} 3220 4242 0 0 {name=l363 lab=sh2sf_u}
C {lab_pin.sym} 3220 4212 0 0 {name=l364 lab=vdd}
C {pfet.sym} 3200 4322 0 0 {name=Nsh2sfp2 model=pmos_lvt nfin=1}
C {lab_pin.sym} 3220 4292 0 0 {name=l365 lab=sh2sf_u}
C {lab_pin.sym} 3180 4322 0 0 {name=l366 lab=ckb}
C {lab_pin.sym} 3220 4352 0 0 {name=l367 lab=sh2_s}
C {lab_pin.sym} 3220 4322 0 0 {name=l368 lab=vdd}
C {nfet.sym} 3200 4432 0 0 {name=Nsh2sfn2 model=nmos_lvt nfin=1}
C {lab_pin.sym} 3220 4402 0 0 {name=l369 lab=sh2_s}
C {lab_pin.sym} 3180 4432 0 0 {name=l370 lab=ck}
C {lab_pin.sym} 3220 4462 0 0 {name=l371 lab=sh2sf_w}
C {lab_pin.sym} 3220 4432 0 0 {name=l372 lab=vss}
C {nfet.sym} 3200 4542 0 0 {name=Nsh2sfn1 model=nmos_lvt nfin=1}
C {lab_pin.sym} 3220 4512 0 0 {name=l373 lab=sh2sf_w}
C {lab_pin.sym} 3180 4542 0 0 {name=l374 lab=shift2}
C {lab_pin.sym} 3220 4572 0 0 {name=l375 lab=vss}
C {lab_pin.sym} 3220 4542 0 0 {name=l376 lab=vss}
C {nfet.sym} 3200 4652 0 0 {name=Nsh3mtn model=nmos_lvt nfin=1}
C {lab_pin.sym} 3220 4622 0 0 {name=l377 lab=sh3_m}
C {lab_pin.sym} 3180 4652 0 0 {name=l378 lab=ck}
C {lab_pin.sym} 3220 4682 0 0 {name=l379 lab=shift2}
C {lab_pin.sym} 3220 4652 0 0 {name=l380 lab=vss}
C {pfet.sym} 3200 4762 0 0 {name=Nsh3mtp model=pmos_lvt nfin=1}
C {lab_pin.sym} 3220 4732 0 0 {name=l381 lab=sh3_m}
C {lab_pin.sym} 3180 4762 0 0 {name=l382 lab=ckb}
C {lab_pin.sym} 3220 4792 0 0 {name=l383 lab=shift2}
C {lab_pin.sym} 3220 4762 0 0 {name=l384 lab=vdd}
C {pfet.sym} 3200 4872 0 0 {name=Nsh3mip model=pmos_lvt nfin=1}
C {lab_pin.sym} 3220 4842 0 0 {name=l385 lab=vdd}
C {lab_pin.sym} 3180 4872 0 0 {name=l386 lab=sh3_m}
C {lab_pin.sym} 3220 4902 0 0 {name=l387 lab=sh3_mb}
C {lab_pin.sym} 3220 4872 0 0 {name=l388 lab=vdd}
C {nfet.sym} 3200 4982 0 0 {name=Nsh3min model=nmos_lvt nfin=1}
C {lab_pin.sym} 3220 4952 0 0 {name=l389 lab=sh3_mb}
C {lab_pin.sym} 3180 4982 0 0 {name=l390 lab=sh3_m}
C {lab_pin.sym} 3220 5012 0 0 {name=l391 lab=vss}
C {lab_pin.sym} 3220 4982 0 0 {name=l392 lab=vss}
C {pfet.sym} 3200 5092 0 0 {name=Nsh3mfp1 model=pmos_lvt nfin=1}
C {lab_pin.sym} 3220 5062 0 0 {name=l393 lab=vdd}
C {lab_pin.sym} 3180 5092 0 0 {name=l394 lab=sh3_mb}
C {lab_pin.sym} 3220 5122 0 0 {name=l395 lab=sh3mf_u}
C {lab_pin.sym} 3220 5092 0 0 {name=l396 lab=vdd}
C {pfet.sym} 3200 5202 0 0 {name=Nsh3mfp2 model=pmos_lvt nfin=1}
C {lab_pin.sym} 3220 5172 0 0 {name=l397 lab=sh3mf_u}
C {lab_pin.sym} 3180 5202 0 0 {name=l398 lab=ck}
C {lab_pin.sym} 3220 5232 0 0 {name=l399 lab=sh3_m}
C {lab_pin.sym} 3220 5202 0 0 {name=l400 lab=vdd}
C {nfet.sym} 3200 5312 0 0 {name=Nsh3mfn2 model=nmos_lvt nfin=1}
C {lab_pin.sym} 3220 5282 0 0 {name=l401 lab=sh3_m}
C {lab_pin.sym} 3180 5312 0 0 {name=l402 lab=ckb}
C {lab_pin.sym} 3220 5342 0 0 {name=l403 lab=sh3mf_w}
C {lab_pin.sym} 3220 5312 0 0 {name=l404 lab=vss}
C {nfet.sym} 3200 5422 0 0 {name=Nsh3mfn1 model=nmos_lvt nfin=1}
C {lab_pin.sym} 3220 5392 0 0 {name=l405 lab=sh3mf_w}
C {lab_pin.sym} 3180 5422 0 0 {name=l406 lab=sh3_mb}
C {lab_pin.sym} 3220 5452 0 0 {name=l407 lab=vss}
C {lab_pin.sym} 3220 5422 0 0 {name=l408 lab=vss}
T {Output latches} 3900 -800 0 0 0.3 0.3 {}
L 4 3900 -770 4400 -770 {}
C {nfet.sym} 4100 -650 0 0 {name=Nq0tn model=nmos_lvt nfin=1}
C {lab_pin.sym} 4120 -680 0 0 {name=l409 lab=q0_x}
C {lab_pin.sym} 4080 -650 0 0 {name=l410 lab=open}
C {lab_pin.sym} 4120 -620 0 0 {name=l411 lab=sh3_mb}
C {lab_pin.sym} 4120 -650 0 0 {name=l412 lab=vss}
C {pfet.sym} 4100 -540 0 0 {name=Nq0tp model=pmos_lvt nfin=1}
C {lab_pin.sym} 4120 -570 0 0 {name=l413 lab=q0_x}
C {lab_pin.sym} 4080 -540 0 0 {name=l414 lab=openb}
C {lab_pin.sym} 4120 -510 0 0 {name=l415 lab=sh3_mb}
C {lab_pin.sym} 4120 -540 0 0 {name=l416 lab=vdd}
C {pfet.sym} 4100 -430 0 0 {name=Nq0ip model=pmos_lvt nfin=2}
C {lab_pin.sym} 4120 -460 0 0 {name=l417 lab=vdd}
C {lab_pin.sym} 4080 -430 0 0 {name=l418 lab=q0_x}
C {lab_pin.sym} 4120 -400 0 0 {name=l419 lab=q0}
C {lab_pin.sym} 4120 -430 0 0 {name=l420 lab=vdd}
C {nfet.sym} 4100 -320 0 0 {name=Nq0in model=nmos_lvt nfin=2}
C {lab_pin.sym} 4120 -350 0 0 {name=l421 lab=q0}
C {lab_pin.sym} 4080 -320 0 0 {name=l422 lab=q0_x}
C {lab_pin.sym} 4120 -290 0 0 {name=l423 lab=vss}
C {lab_pin.sym} 4120 -320 0 0 {name=l424 lab=vss}
C {pfet.sym} 4100 -210 0 0 {name=Nq0fp1 model=pmos_lvt nfin=1}
C {lab_pin.sym} 4120 -240 0 0 {name=l425 lab=vdd}
C {lab_pin.sym} 4080 -210 0 0 {name=l426 lab=q0}
C {lab_pin.sym} 4120 -180 0 0 {name=l427 lab=q0f_u}
C {lab_pin.sym} 4120 -210 0 0 {name=l428 lab=vdd}
C {pfet.sym} 4100 -100 0 0 {name=Nq0fp2 model=pmos_lvt nfin=1}
C {lab_pin.sym} 4120 -130 0 0 {name=l429 lab=q0f_u}
C {lab_pin.sym} 4080 -100 0 0 {name=l430 lab=open}
C {lab_pin.sym} 4120 -70 0 0 {name=l431 lab=q0_x}
C {lab_pin.sym} 4120 -100 0 0 {name=l432 lab=vdd}
C {nfet.sym} 4100 10 0 0 {name=Nq0fn2 model=nmos_lvt nfin=1}
C {lab_pin.sym} 4120 -20 0 0 {name=l433 lab=q0_x}
C {lab_pin.sym} 4080 10 0 0 {name=l434 lab=openb}
C {lab_pin.sym} 4120 40 0 0 {name=l435 lab=q0f_w}
C {lab_pin.sym} 4120 10 0 0 {name=l436 lab=vss}
C {nfet.sym} 4100 120 0 0 {name=Nq0fn1 model=nmos_lvt nfin=1}
C {lab_pin.sym} 4120 90 0 0 {name=l437 lab=q0f_w}
C {lab_pin.sym} 4080 120 0 0 {name=l438 lab=q0}
C {lab_pin.sym} 4120 150 0 0 {name=l439 lab=vss}
C {lab_pin.sym} 4120 120 0 0 {name=l440 lab=vss}
C {nfet.sym} 4100 230 0 0 {name=Nq1tn model=nmos_lvt nfin=1}
C {lab_pin.sym} 4120 200 0 0 {name=l441 lab=q1_x}
C {lab_pin.sym} 4080 230 0 0 {name=l442 lab=open}
C {lab_pin.sym} 4120 260 0 0 {name=l443 lab=sh2_mb}
C {lab_pin.sym} 4120 230 0 0 {name=l444 lab=vss}
C {pfet.sym} 4100 340 0 0 {name=Nq1tp model=pmos_lvt nfin=1}
C {lab_pin.sym} 4120 310 0 0 {name=l445 lab=q1_x}
C {lab_pin.sym} 4080 340 0 0 {name=l446 lab=openb}
C {lab_pin.sym} 4120 370 0 0 {name=l447 lab=sh2_mb}
C {lab_pin.sym} 4120 340 0 0 {name=l448 lab=vdd}
C {pfet.sym} 4100 450 0 0 {name=Nq1ip model=pmos_lvt nfin=2}
C {lab_pin.sym} 4120 420 0 0 {name=l449 lab=vdd}
C {lab_pin.sym} 4080 450 0 0 {name=l450 lab=q1_x}
C {lab_pin.sym} 4120 480 0 0 {name=l451 lab=q1}
C {lab_pin.sym} 4120 450 0 0 {name=l452 lab=vdd}
C {nfet.sym} 4100 560 0 0 {name=Nq1in model=nmos_lvt nfin=2}
C {lab_pin.sym} 4120 530 0 0 {name=l453 lab=q1}
C {lab_pin.sym} 4080 560 0 0 {name=l454 lab=q1_x}
C {lab_pin.sym} 4120 590 0 0 {name=l455 lab=vss}
C {lab_pin.sym} 4120 560 0 0 {name=l456 lab=vss}
C {pfet.sym} 4100 670 0 0 {name=Nq1fp1 model=pmos_lvt nfin=1}
C {lab_pin.sym} 4120 640 0 0 {name=l457 lab=vdd}
C {lab_pin.sym} 4080 670 0 0 {name=l458 lab=q1}
C {lab_pin.sym} 4120 700 0 0 {name=l459 lab=q1f_u}
C {lab_pin.sym} 4120 670 0 0 {name=l460 lab=vdd}
C {pfet.sym} 4100 780 0 0 {name=Nq1fp2 model=pmos_lvt nfin=1}
C {lab_pin.sym} 4120 750 0 0 {name=l461 lab=q1f_u}
C {lab_pin.sym} 4080 780 0 0 {name=l462 lab=open}
C {lab_pin.sym} 4120 810 0 0 {name=l463 lab=q1_x}
C {lab_pin.sym} 4120 780 0 0 {name=l464 lab=vdd}
C {nfet.sym} 4100 890 0 0 {name=Nq1fn2 model=nmos_lvt nfin=1}
C {lab_pin.sym} 4120 860 0 0 {name=l465 lab=q1_x}
C {lab_pin.sym} 4080 890 0 0 {name=l466 lab=openb}
C {lab_pin.sym} 4120 920 0 0 {name=l467 lab=q1f_w}
C {lab_pin.sym} 4120 890 0 0 {name=l468 lab=vss}
C {nfet.sym} 4100 1000 0 0 {name=Nq1fn1 model=nmos_lvt nfin=1}
C {lab_pin.sym} 4120 970 0 0 {name=l469 lab=q1f_w}
C {lab_pin.sym} 4080 1000 0 0 {name=l470 lab=q1}
C {lab_pin.sym} 4120 1030 0 0 {name=l471 lab=vss}
C {lab_pin.sym} 4120 1000 0 0 {name=l472 lab=vss}
C {nfet.sym} 4100 1110 0 0 {name=Nq2tn model=nmos_lvt nfin=1}
C {lab_pin.sym} 4120 1080 0 0 {name=l473 lab=q2_x}
C {lab_pin.sym} 4080 1110 0 0 {name=l474 lab=open}
C {lab_pin.sym} 4120 1140 0 0 {name=l475 lab=sh1_mb}
C {lab_pin.sym} 4120 1110 0 0 {name=l476 lab=vss}
C {pfet.sym} 4100 1220 0 0 {name=Nq2tp model=pmos_lvt nfin=1}
C {lab_pin.sym} 4120 1190 0 0 {name=l477 lab=q2_x}
C {lab_pin.sym} 4080 1220 0 0 {name=l478 lab=openb}
C {lab_pin.sym} 4120 1250 0 0 {name=l479 lab=sh1_mb}
C {lab_pin.sym} 4120 1220 0 0 {name=l480 lab=vdd}
C {pfet.sym} 4100 1330 0 0 {name=Nq2ip model=pmos_lvt nfin=2}
C {lab_pin.sym} 4120 1300 0 0 {name=l481 lab=vdd}
C {lab_pin.sym} 4080 1330 0 0 {name=l482 lab=q2_x}
C {lab_pin.sym} 4120 1360 0 0 {name=l483 lab=q2}
C {lab_pin.sym} 4120 1330 0 0 {name=l484 lab=vdd}
C {nfet.sym} 4100 1440 0 0 {name=Nq2in model=nmos_lvt nfin=2}
C {lab_pin.sym} 4120 1410 0 0 {name=l485 lab=q2}
C {lab_pin.sym} 4080 1440 0 0 {name=l486 lab=q2_x}
C {lab_pin.sym} 4120 1470 0 0 {name=l487 lab=vss}
C {lab_pin.sym} 4120 1440 0 0 {name=l488 lab=vss}
C {pfet.sym} 4100 1550 0 0 {name=Nq2fp1 model=pmos_lvt nfin=1}
C {lab_pin.sym} 4120 1520 0 0 {name=l489 lab=vdd}
C {lab_pin.sym} 4080 1550 0 0 {name=l490 lab=q2}
C {lab_pin.sym} 4120 1580 0 0 {name=l491 lab=q2f_u}
C {lab_pin.sym} 4120 1550 0 0 {name=l492 lab=vdd}
C {pfet.sym} 4100 1660 0 0 {name=Nq2fp2 model=pmos_lvt nfin=1}
C {lab_pin.sym} 4120 1630 0 0 {name=l493 lab=q2f_u}
C {lab_pin.sym} 4080 1660 0 0 {name=l494 lab=open}
C {lab_pin.sym} 4120 1690 0 0 {name=l495 lab=q2_x}
C {lab_pin.sym} 4120 1660 0 0 {name=l496 lab=vdd}
C {nfet.sym} 4100 1770 0 0 {name=Nq2fn2 model=nmos_lvt nfin=1}
C {lab_pin.sym} 4120 1740 0 0 {name=l497 lab=q2_x}
C {lab_pin.sym} 4080 1770 0 0 {name=l498 lab=openb}
C {lab_pin.sym} 4120 1800 0 0 {name=l499 lab=q2f_w}
C {lab_pin.sym} 4120 1770 0 0 {name=l500 lab=vss}
C {nfet.sym} 4100 1880 0 0 {name=Nq2fn1 model=nmos_lvt nfin=1}
C {lab_pin.sym} 4120 1850 0 0 {name=l501 lab=q2f_w}
C {lab_pin.sym} 4080 1880 0 0 {name=l502 lab=q2}
C {lab_pin.sym} 4120 1910 0 0 {name=l503 lab=vss}
C {lab_pin.sym} 4120 1880 0 0 {name=l504 lab=vss}
C {nfet.sym} 4100 1990 0 0 {name=Nq3tn model=nmos_lvt nfin=1}
C {lab_pin.sym} 4120 1960 0 0 {name=l505 lab=q3_x}
C {lab_pin.sym} 4080 1990 0 0 {name=l506 lab=open}
C {lab_pin.sym} 4120 2020 0 0 {name=l507 lab=sh0_mb}
C {lab_pin.sym} 4120 1990 0 0 {name=l508 lab=vss}
C {pfet.sym} 4100 2100 0 0 {name=Nq3tp model=pmos_lvt nfin=1}
C {lab_pin.sym} 4120 2070 0 0 {name=l509 lab=q3_x}
C {lab_pin.sym} 4080 2100 0 0 {name=l510 lab=openb}
C {lab_pin.sym} 4120 2130 0 0 {name=l511 lab=sh0_mb}
C {lab_pin.sym} 4120 2100 0 0 {name=l512 lab=vdd}
C {pfet.sym} 4100 2210 0 0 {name=Nq3ip model=pmos_lvt nfin=2}
C {lab_pin.sym} 4120 2180 0 0 {name=l513 lab=vdd}
C {lab_pin.sym} 4080 2210 0 0 {name=l514 lab=q3_x}
C {lab_pin.sym} 4120 2240 0 0 {name=l515 lab=q3}
C {lab_pin.sym} 4120 2210 0 0 {name=l516 lab=vdd}
C {nfet.sym} 4100 2320 0 0 {name=Nq3in model=nmos_lvt nfin=2}
C {lab_pin.sym} 4120 2290 0 0 {name=l517 lab=q3}
C {lab_pin.sym} 4080 2320 0 0 {name=l518 lab=q3_x}
C {lab_pin.sym} 4120 2350 0 0 {name=l519 lab=vss}
C {lab_pin.sym} 4120 2320 0 0 {name=l520 lab=vss}
C {pfet.sym} 4100 2430 0 0 {name=Nq3fp1 model=pmos_lvt nfin=1}
C {lab_pin.sym} 4120 2400 0 0 {name=l521 lab=vdd}
C {lab_pin.sym} 4080 2430 0 0 {name=l522 lab=q3}
C {lab_pin.sym} 4120 2460 0 0 {name=l523 lab=q3f_u}
C {lab_pin.sym} 4120 2430 0 0 {name=l524 lab=vdd}
C {pfet.sym} 4100 2540 0 0 {name=Nq3fp2 model=pmos_lvt nfin=1}
C {lab_pin.sym} 4120 2510 0 0 {name=l525 lab=q3f_u}
C {lab_pin.sym} 4080 2540 0 0 {name=l526 lab=open}
C {lab_pin.sym} 4120 2570 0 0 {name=l527 lab=q3_x}
C {lab_pin.sym} 4120 2540 0 0 {name=l528 lab=vdd}
C {nfet.sym} 4100 2650 0 0 {name=Nq3fn2 model=nmos_lvt nfin=1}
C {lab_pin.sym} 4120 2620 0 0 {name=l529 lab=q3_x}
C {lab_pin.sym} 4080 2650 0 0 {name=l530 lab=openb}
C {lab_pin.sym} 4120 2680 0 0 {name=l531 lab=q3f_w}
C {lab_pin.sym} 4120 2650 0 0 {name=l532 lab=vss}
C {nfet.sym} 4100 2760 0 0 {name=Nq3fn1 model=nmos_lvt nfin=1}
C {lab_pin.sym} 4120 2730 0 0 {name=l533 lab=q3f_w}
C {lab_pin.sym} 4080 2760 0 0 {name=l534 lab=q3}
C {lab_pin.sym} 4120 2790 0 0 {name=l535 lab=vss}
C {lab_pin.sym} 4120 2760 0 0 {name=l536 lab=vss}
