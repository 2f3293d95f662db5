v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {clkbuf.sch: complementary clock driver for the spine} -400 -400 0 0 0.3 0.3 {}
T {input gate} -40 -80 0 0 0.25 0.25 {}
T {11 fins: n1 rises as fast as it falls} 60 -10 0 0 0.2 0.2 {}
T {11 fins: n1 rises as fast as it falls} 60 90 0 0 0.2 0.2 {}
T {16 fins, two in series} 60 190 0 0 0.2 0.2 {}
T {16 fins, two in series} 60 290 0 0 0.2 0.2 {}
T {true path} 380 -80 0 0 0.25 0.25 {}
T {12 fins: fanout about 3} 480 -10 0 0 0.2 0.2 {}
T {12 fins: fanout about 3} 480 90 0 0 0.2 0.2 {}
T {32 fins: fanout 3 into the driver} 480 190 0 0 0.2 0.2 {}
T {32 fins: fanout 3 into the driver} 480 290 0 0 0.2 0.2 {}
T {96 N, 112 P fins: 128 fF of spine and pins} 480 390 0 0 0.2 0.2 {}
T {96 N, 112 P fins: 128 fF of spine and pins} 480 490 0 0 0.2 0.2 {}
T {complement path} 800 -80 0 0 0.25 0.25 {}
T {9 fins: delay of stage 2} 900 -10 0 0 0.2 0.2 {}
T {9 fins: delay of stage 2} 900 90 0 0 0.2 0.2 {}
T {32 fins: fanout 3 into the driver} 900 190 0 0 0.2 0.2 {}
T {32 fins: fanout 3 into the driver} 900 290 0 0 0.2 0.2 {}
T {96 N, 112 P fins: 128 fF of spine and pins} 900 390 0 0 0.2 0.2 {}
T {96 N, 112 P fins: 128 fF of spine and pins} 900 490 0 0 0.2 0.2 {}
T {phase keepers} 1220 -80 0 0 0.25 0.25 {}
T {4 fins: pulls the pair into step} 1320 -10 0 0 0.2 0.2 {}
T {4 fins: pulls the pair into step} 1320 90 0 0 0.2 0.2 {}
T {4 fins: pulls the pair into step} 1320 190 0 0 0.2 0.2 {}
T {4 fins: pulls the pair into step} 1320 290 0 0 0.2 0.2 {}
T {12 fins: pulls the pair into step} 1320 390 0 0 0.2 0.2 {}
T {12 fins: pulls the pair into step} 1320 490 0 0 0.2 0.2 {}
T {12 fins: pulls the pair into step} 1320 590 0 0 0.2 0.2 {}
T {12 fins: pulls the pair into step} 1320 690 0 0 0.2 0.2 {}
T {32 fins: pulls the pair into step} 1320 790 0 0 0.2 0.2 {}
T {32 fins: pulls the pair into step} 1320 890 0 0 0.2 0.2 {}
T {32 fins: pulls the pair into step} 1320 990 0 0 0.2 0.2 {}
T {32 fins: pulls the pair into step} 1320 1090 0 0 0.2 0.2 {}
C {ipin.sym} -380 -300 0 0 {name=p1 lab=in}
C {ipin.sym} -380 -260 0 0 {name=p2 lab=pd_n}
C {opin.sym} -380 -220 0 0 {name=p3 lab=clk}
C {opin.sym} -380 -180 0 0 {name=p4 lab=clkb}
C {iopin.sym} -380 -140 0 0 {name=p5 lab=vdd}
C {iopin.sym} -380 -100 0 0 {name=p6 lab=vss}
C {pfet.sym} 0 0 0 0 {name=Ng1pa model=pmos_lvt nfin=11}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=in}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=n1}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {pfet.sym} 0 100 0 0 {name=Ng1pb model=pmos_lvt nfin=11}
C {lab_pin.sym} 20 70 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} -20 100 0 0 {name=l6 lab=pd_n}
C {lab_pin.sym} 20 130 0 0 {name=l7 lab=n1}
C {lab_pin.sym} 20 100 0 0 {name=l8 lab=vdd}
C {nfet.sym} 0 200 0 0 {name=Ng1na model=nmos_lvt nfin=16}
C {lab_pin.sym} 20 170 0 0 {name=l9 lab=n1}
C {lab_pin.sym} -20 200 0 0 {name=l10 lab=in}
C {lab_pin.sym} 20 230 0 0 {name=l11 lab=g1x}
C {lab_pin.sym} 20 200 0 0 {name=l12 lab=vss}
C {nfet.sym} 0 300 0 0 {name=Ng1nb model=nmos_lvt nfin=16}
C {lab_pin.sym} 20 270 0 0 {name=l13 lab=g1x}
C {lab_pin.sym} -20 300 0 0 {name=l14 lab=pd_n}
C {lab_pin.sym} 20 330 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 20 300 0 0 {name=l16 lab=vss}
C {pfet.sym} 420 0 0 0 {name=Na2p model=pmos_lvt nfin=12}
C {lab_pin.sym} 440 -30 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 400 0 0 0 {name=l18 lab=n1}
C {lab_pin.sym} 440 30 0 0 {name=l19 lab=p2}
C {lab_pin.sym} 440 0 0 0 {name=l20 lab=vdd}
C {nfet.sym} 420 100 0 0 {name=Na2n model=nmos_lvt nfin=12}
C {lab_pin.sym} 440 70 0 0 {name=l21 lab=p2}
C {lab_pin.sym} 400 100 0 0 {name=l22 lab=n1}
C {lab_pin.sym} 440 130 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 440 100 0 0 {name=l24 lab=vss}
C {pfet.sym} 420 200 0 0 {name=Na3p model=pmos_lvt nfin=32}
C {lab_pin.sym} 440 170 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 400 200 0 0 {name=l26 lab=p2}
C {lab_pin.sym} 440 230 0 0 {name=l27 lab=p3}
C {lab_pin.sym} 440 200 0 0 {name=l28 lab=vdd}
C {nfet.sym} 420 300 0 0 {name=Na3n model=nmos_lvt nfin=32}
C {lab_pin.sym} 440 270 0 0 {name=l29 lab=p3}
C {lab_pin.sym} 400 300 0 0 {name=l30 lab=p2}
C {lab_pin.sym} 440 330 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 440 300 0 0 {name=l32 lab=vss}
C {pfet.sym} 420 400 0 0 {name=Na4p model=pmos_lvt nfin=112}
C {lab_pin.sym} 440 370 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 400 400 0 0 {name=l34 lab=p3}
C {lab_pin.sym} 440 430 0 0 {name=l35 lab=clk}
C {lab_pin.sym} 440 400 0 0 {name=l36 lab=vdd}
C {nfet.sym} 420 500 0 0 {name=Na4n model=nmos_lvt nfin=96}
C {lab_pin.sym} 440 470 0 0 {name=l37 lab=clk}
C {lab_pin.sym} 400 500 0 0 {name=l38 lab=p3}
C {lab_pin.sym} 440 530 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 440 500 0 0 {name=l40 lab=vss}
C {nfet.sym} 840 0 0 0 {name=Ntgn model=nmos_lvt nfin=9}
C {lab_pin.sym} 860 -30 0 0 {name=l41 lab=n1}
C {lab_pin.sym} 820 0 0 0 {name=l42 lab=vdd}
C {lab_pin.sym} 860 30 0 0 {name=l43 lab=q2}
C {lab_pin.sym} 860 0 0 0 {name=l44 lab=vss}
C {pfet.sym} 840 100 0 0 {name=Ntgp model=pmos_lvt nfin=9}
C {lab_pin.sym} 860 70 0 0 {name=l45 lab=q2}
C {lab_pin.sym} 820 100 0 0 {name=l46 lab=vss}
C {lab_pin.sym} 860 130 0 0 {name=l47 lab=n1}
C {lab_pin.sym} 860 100 0 0 {name=l48 lab=vdd}
C {pfet.sym} 840 200 0 0 {name=Nb3p model=pmos_lvt nfin=32}
C {lab_pin.sym} 860 170 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 820 200 0 0 {name=l50 lab=q2}
C {lab_pin.sym} 860 230 0 0 {name=l51 lab=q3}
C {lab_pin.sym} 860 200 0 0 {name=l52 lab=vdd}
C {nfet.sym} 840 300 0 0 {name=Nb3n model=nmos_lvt nfin=32}
C {lab_pin.sym} 860 270 0 0 {name=l53 lab=q3}
C {lab_pin.sym} 820 300 0 0 {name=l54 lab=q2}
C {lab_pin.sym} 860 330 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 860 300 0 0 {name=l56 lab=vss}
C {pfet.sym} 840 400 0 0 {name=Nb4p model=pmos_lvt nfin=112}
C {lab_pin.sym} 860 370 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 820 400 0 0 {name=l58 lab=q3}
C {lab_pin.sym} 860 430 0 0 {name=l59 lab=clkb}
C {lab_pin.sym} 860 400 0 0 {name=l60 lab=vdd}
C {nfet.sym} 840 500 0 0 {name=Nb4n model=nmos_lvt nfin=96}
C {lab_pin.sym} 860 470 0 0 {name=l61 lab=clkb}
C {lab_pin.sym} 820 500 0 0 {name=l62 lab=q3}
C {lab_pin.sym} 860 530 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 860 500 0 0 {name=l64 lab=vss}
C {pfet.sym} 1260 0 0 0 {name=Nk2fp model=pmos_lvt nfin=4}
C {lab_pin.sym} 1280 -30 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 1240 0 0 0 {name=l66 lab=p2}
C {lab_pin.sym} 1280 30 0 0 {name=l67 lab=q2}
C {lab_pin.sym} 1280 0 0 0 {name=l68 lab=vdd}
C {nfet.sym} 1260 100 0 0 {name=Nk2fn model=nmos_lvt nfin=4}
C {lab_pin.sym} 1280 70 0 0 {name=l69 lab=q2}
C {lab_pin.sym} 1240 100 0 0 {name=l70 lab=p2}
C {lab_pin.sym} 1280 130 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 1280 100 0 0 {name=l72 lab=vss}
C {pfet.sym} 1260 200 0 0 {name=Nk2rp model=pmos_lvt nfin=4}
C {lab_pin.sym} 1280 170 0 0 {name=l73 lab=vdd}
C {lab_pin.sym} 1240 200 0 0 {name=l74 lab=q2}
C {lab_pin.sym} 1280 230 0 0 {name=l75 lab=p2}
C {lab_pin.sym} 1280 200 0 0 {name=l76 lab=vdd}
C {nfet.sym} 1260 300 0 0 {name=Nk2rn model=nmos_lvt nfin=4}
C {lab_pin.sym} 1280 270 0 0 {name=l77 lab=p2}
C {lab_pin.sym} 1240 300 0 0 {name=l78 lab=q2}
C {lab_pin.sym} 1280 330 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 1280 300 0 0 {name=l80 lab=vss}
C {pfet.sym} 1260 400 0 0 {name=Nk3fp model=pmos_lvt nfin=12}
C {lab_pin.sym} 1280 370 0 0 {name=l81 lab=vdd}
C {lab_pin.sym} 1240 400 0 0 {name=l82 lab=p3}
C {lab_pin.sym} 1280 430 0 0 {name=l83 lab=q3}
C {lab_pin.sym} 1280 400 0 0 {name=l84 lab=vdd}
C {nfet.sym} 1260 500 0 0 {name=Nk3fn model=nmos_lvt nfin=12}
C {lab_pin.sym} 1280 470 0 0 {name=l85 lab=q3}
C {lab_pin.sym} 1240 500 0 0 {name=l86 lab=p3}
C {lab_pin.sym} 1280 530 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 1280 500 0 0 {name=l88 lab=vss}
C {pfet.sym} 1260 600 0 0 {name=Nk3rp model=pmos_lvt nfin=12}
C {lab_pin.sym} 1280 570 0 0 {name=l89 lab=vdd}
C {lab_pin.sym} 1240 600 0 0 {name=l90 lab=q3}
C {lab_pin.sym} 1280 630 0 0 {name=l91 lab=p3}
C {lab_pin.sym} 1280 600 0 0 {name=l92 lab=vdd}
C {nfet.sym} 1260 700 0 0 {name=Nk3rn model=nmos_lvt nfin=12}
C {lab_pin.sym} 1280 670 0 0 {name=l93 lab=p3}
C {lab_pin.sym} 1240 700 0 0 {name=l94 lab=q3}
C {lab_pin.sym} 1280 730 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 1280 700 0 0 {name=l96 lab=vss}
C {pfet.sym} 1260 800 0 0 {name=Nk4fp model=pmos_lvt nfin=32}
C {lab_pin.sym} 1280 770 0 0 {name=l97 lab=vdd}
C {lab_pin.sym} 1240 800 0 0 {name=l98 lab=clk}
C {lab_pin.sym} 1280 830 0 0 {name=l99 lab=clkb}
C {lab_pin.sym} 1280 800 0 0 {name=l100 lab=vdd}
C {nfet.sym} 1260 900 0 0 {name=Nk4fn model=nmos_lvt nfin=32}
C {lab_pin.sym} 1280 870 0 0 {name=l101 lab=clkb}
C {lab_pin.sym} 1240 900 0 0 {name=l102 lab=clk}
C {lab_pin.sym} 1280 930 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 1280 900 0 0 {name=l104 lab=vss}
C {pfet.sym} 1260 1000 0 0 {name=Nk4rp model=pmos_lvt nfin=32}
C {lab_pin.sym} 1280 970 0 0 {name=l105 lab=vdd}
C {lab_pin.sym} 1240 1000 0 0 {name=l106 lab=clkb}
C {lab_pin.sym} 1280 1030 0 0 {name=l107 lab=clk}
C {lab_pin.sym} 1280 1000 0 0 {name=l108 lab=vdd}
C {nfet.sym} 1260 1100 0 0 {name=Nk4rn model=nmos_lvt nfin=32}
C {lab_pin.sym} 1280 1070 0 0 {name=l109 lab=clk}
C {lab_pin.sym} 1240 1100 0 0 {name=l110 lab=clkb}
C {lab_pin.sym} 1280 1130 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 1280 1100 0 0 {name=l112 lab=vss}
