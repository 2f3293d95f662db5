v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias.sch: constant-gm bias with switched mirror outputs} -200 -260 0 0 0.3 0.3 {}
C {ipin.sym} -160 -180 0 0 {name=p1 lab=pd_n}
C {opin.sym} -160 -150 0 0 {name=p2 lab=vbp}
C {opin.sym} -160 -120 0 0 {name=p3 lab=vbn}
C {iopin.sym} -160 -90 0 0 {name=p4 lab=vdd}
C {iopin.sym} -160 -60 0 0 {name=p5 lab=vss}
C {nfet.sym} 60 70 0 0 {name=Nref model=nmos_lvt nfin=16}
C {lab_pin.sym} 80 40 0 1 {name=l1 lab=vnc}
C {lab_pin.sym} 40 70 0 0 {name=l2 lab=vnc}
C {lab_pin.sym} 80 100 0 1 {name=l3 lab=srcref}
C {lab_pin.sym} 80 70 0 1 {name=l4 lab=vss}
T {16 fins: a lighter vnc for a fast core} 130 50 0 0 0.2 0.2 {}
C {res.sym} 540 70 0 0 {name=Rref value=\{2k*rscale\} m=1}
C {lab_pin.sym} 540 40 0 1 {name=l5 lab=srcref}
C {lab_pin.sym} 540 100 0 1 {name=l6 lab=vss}
T {light degeneration: loop gain 0.4 settles fast} 610 50 0 0 0.2 0.2 {}
C {nfet.sym} 1020 70 0 0 {name=Nbeta model=nmos_lvt nfin=128}
C {lab_pin.sym} 1040 40 0 1 {name=l7 lab=vpc}
C {lab_pin.sym} 1000 70 0 0 {name=l8 lab=vnc}
C {lab_pin.sym} 1040 100 0 1 {name=l9 lab=degen}
C {lab_pin.sym} 1040 70 0 1 {name=l10 lab=vss}
T {8 times Nref: 70 mV across the beta resistor} 1090 50 0 0 0.2 0.2 {}
C {res.sym} 1500 70 0 0 {name=Rbeta value=\{14k*rscale\} m=1}
C {lab_pin.sym} 1500 40 0 1 {name=l11 lab=degen}
C {lab_pin.sym} 1500 100 0 1 {name=l12 lab=vss}
T {Rref plus 12k: sets 5 uA a branch} 1570 50 0 0 0.2 0.2 {}
C {res.sym} 60 290 0 0 {name=Rmirp value=\{20k*rscale\} m=1}
C {lab_pin.sym} 60 260 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 60 320 0 1 {name=l14 lab=topp}
T {100 mV degeneration} 130 270 0 0 0.2 0.2 {}
C {pfet.sym} 540 290 0 0 {name=Nmirp model=pmos_lvt nfin=16}
C {lab_pin.sym} 560 260 0 1 {name=l15 lab=topp}
C {lab_pin.sym} 520 290 0 0 {name=l16 lab=vpc}
C {lab_pin.sym} 560 320 0 1 {name=l17 lab=vpc}
C {lab_pin.sym} 560 290 0 1 {name=l18 lab=vdd}
T {core PMOS mirror} 610 270 0 0 0.2 0.2 {}
C {res.sym} 1020 290 0 0 {name=Rmirn value=\{20k*rscale\} m=1}
C {lab_pin.sym} 1020 260 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 1020 320 0 1 {name=l20 lab=topn}
T {matches Rmirp} 1090 270 0 0 0.2 0.2 {}
C {pfet.sym} 1500 290 0 0 {name=Nmirn model=pmos_lvt nfin=16}
C {lab_pin.sym} 1520 260 0 1 {name=l21 lab=topn}
C {lab_pin.sym} 1480 290 0 0 {name=l22 lab=vpc}
C {lab_pin.sym} 1520 320 0 1 {name=l23 lab=vnc}
C {lab_pin.sym} 1520 290 0 1 {name=l24 lab=vdd}
T {matches Nmirp} 1570 270 0 0 0.2 0.2 {}
C {res.sym} 60 510 0 0 {name=Rstart value=\{1meg*rscale\} m=1}
C {lab_pin.sym} 60 480 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 60 540 0 1 {name=l26 lab=start}
T {start-up pull-up, 0.7 uA once the core runs} 130 490 0 0 0.2 0.2 {}
C {nfet.sym} 540 510 0 0 {name=Nsense model=nmos_lvt nfin=4}
C {lab_pin.sym} 560 480 0 1 {name=l27 lab=start}
C {lab_pin.sym} 520 510 0 0 {name=l28 lab=vnc}
C {lab_pin.sym} 560 540 0 1 {name=l29 lab=vss}
C {lab_pin.sym} 560 510 0 1 {name=l30 lab=vss}
T {overpowers Rstart once the core runs} 610 490 0 0 0.2 0.2 {}
C {nfet.sym} 1020 510 0 0 {name=Nkick model=nmos_lvt nfin=1}
C {lab_pin.sym} 1040 480 0 1 {name=l31 lab=vpc}
C {lab_pin.sym} 1000 510 0 0 {name=l32 lab=start}
C {lab_pin.sym} 1040 540 0 1 {name=l33 lab=vnc}
C {lab_pin.sym} 1040 510 0 1 {name=l34 lab=vss}
T {injects current while the core is off} 1090 490 0 0 0.2 0.2 {}
C {res.sym} 1500 510 0 0 {name=Risop value=\{20k*rscale\} m=1}
C {lab_pin.sym} 1500 480 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 1500 540 0 1 {name=l36 lab=topisop}
T {matches Rmirp} 1570 490 0 0 0.2 0.2 {}
C {pfet.sym} 60 730 0 0 {name=Nisop model=pmos_lvt nfin=16}
C {lab_pin.sym} 80 700 0 1 {name=l37 lab=topisop}
C {lab_pin.sym} 40 730 0 0 {name=l38 lab=vpc}
C {lab_pin.sym} 80 760 0 1 {name=l39 lab=vni}
C {lab_pin.sym} 80 730 0 1 {name=l40 lab=vdd}
T {always-on buffer branch, 5 uA} 130 710 0 0 0.2 0.2 {}
C {nfet.sym} 540 730 0 0 {name=Nison model=nmos_lvt nfin=8}
C {lab_pin.sym} 560 700 0 1 {name=l41 lab=vni}
C {lab_pin.sym} 520 730 0 0 {name=l42 lab=vni}
C {lab_pin.sym} 560 760 0 1 {name=l43 lab=srcison}
C {lab_pin.sym} 560 730 0 1 {name=l44 lab=vss}
T {low-impedance gate node for Nsrcp} 610 710 0 0 0.2 0.2 {}
C {res.sym} 1020 730 0 0 {name=Rison value=\{20k*rscale\} m=1}
C {lab_pin.sym} 1020 700 0 1 {name=l45 lab=srcison}
C {lab_pin.sym} 1020 760 0 1 {name=l46 lab=vss}
T {100 mV degeneration} 1090 710 0 0 0.2 0.2 {}
C {nfet.sym} 1500 730 0 0 {name=Nisnp model=nmos_lvt nfin=16}
C {lab_pin.sym} 1520 700 0 1 {name=l47 lab=vpi}
C {lab_pin.sym} 1480 730 0 0 {name=l48 lab=vnc}
C {lab_pin.sym} 1520 760 0 1 {name=l49 lab=srcisnp}
C {lab_pin.sym} 1520 730 0 1 {name=l50 lab=vss}
T {always-on buffer branch, 5 uA} 1570 710 0 0 0.2 0.2 {}
C {res.sym} 60 950 0 0 {name=Risnp value=\{2.7k*rscale\} m=1}
C {lab_pin.sym} 60 920 0 1 {name=l51 lab=srcisnp}
C {lab_pin.sym} 60 980 0 1 {name=l52 lab=vss}
T {keeps vpi at 5 uA on the lighter core} 130 930 0 0 0.2 0.2 {}
C {pfet.sym} 540 950 0 0 {name=Nisnn model=pmos_lvt nfin=16}
C {lab_pin.sym} 560 920 0 1 {name=l53 lab=topisnn}
C {lab_pin.sym} 520 950 0 0 {name=l54 lab=vpi}
C {lab_pin.sym} 560 980 0 1 {name=l55 lab=vpi}
C {lab_pin.sym} 560 950 0 1 {name=l56 lab=vdd}
T {low-impedance gate node for Nsrcn} 610 930 0 0 0.2 0.2 {}
C {res.sym} 1020 950 0 0 {name=Risnn value=\{20k*rscale\} m=1}
C {lab_pin.sym} 1020 920 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 1020 980 0 1 {name=l58 lab=topisnn}
T {100 mV degeneration} 1090 930 0 0 0.2 0.2 {}
C {nfet.sym} 1500 950 0 0 {name=Nsrcp model=nmos_lvt nfin=160}
C {lab_pin.sym} 1520 920 0 1 {name=l59 lab=mirp}
C {lab_pin.sym} 1480 950 0 0 {name=l60 lab=vni}
C {lab_pin.sym} 1520 980 0 1 {name=l61 lab=srcp}
C {lab_pin.sym} 1520 950 0 1 {name=l62 lab=vss}
T {20 times Nison: 100 uA slews vbp from vdd in under 1 ns} 1570 930 0 0 0.2 0.2 {}
C {res.sym} 60 1170 0 0 {name=Rsrcp value=\{1k*rscale\} m=1}
C {lab_pin.sym} 60 1140 0 1 {name=l63 lab=srcp}
C {lab_pin.sym} 60 1200 0 1 {name=l64 lab=vss}
T {Rison over 20} 130 1150 0 0 0.2 0.2 {}
C {nfet.sym} 540 1170 0 0 {name=Nenp model=nmos_lvt nfin=16}
C {lab_pin.sym} 560 1140 0 1 {name=l65 lab=vbp}
C {lab_pin.sym} 520 1170 0 0 {name=l66 lab=pd_n}
C {lab_pin.sym} 560 1200 0 1 {name=l67 lab=mirp}
C {lab_pin.sym} 560 1170 0 1 {name=l68 lab=vss}
T {series switch, small drop} 610 1150 0 0 0.2 0.2 {}
C {pfet.sym} 1020 1170 0 0 {name=Ndiop model=pmos_lvt nfin=24}
C {lab_pin.sym} 1040 1140 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} 1000 1170 0 0 {name=l70 lab=vbp}
C {lab_pin.sym} 1040 1200 0 1 {name=l71 lab=vbp}
C {lab_pin.sym} 1040 1170 0 1 {name=l72 lab=vdd}
T {vbp diode, 4.2 uA a fin like the tails} 1090 1150 0 0 0.2 0.2 {}
C {pfet.sym} 1500 1170 0 0 {name=Noffp model=pmos_lvt nfin=4}
C {lab_pin.sym} 1520 1140 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 1480 1170 0 0 {name=l74 lab=pd_n}
C {lab_pin.sym} 1520 1200 0 1 {name=l75 lab=vbp}
C {lab_pin.sym} 1520 1170 0 1 {name=l76 lab=vdd}
T {pulls vbp to vdd in power-down} 1570 1150 0 0 0.2 0.2 {}
C {res.sym} 60 1390 0 0 {name=Rsrcn value=\{10k*rscale\} m=1}
C {lab_pin.sym} 60 1360 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 60 1420 0 1 {name=l78 lab=topsrcn}
T {Risnn over 2} 130 1370 0 0 0.2 0.2 {}
C {pfet.sym} 540 1390 0 0 {name=Nsrcn model=pmos_lvt nfin=32}
C {lab_pin.sym} 560 1360 0 1 {name=l79 lab=topsrcn}
C {lab_pin.sym} 520 1390 0 0 {name=l80 lab=vpi}
C {lab_pin.sym} 560 1420 0 1 {name=l81 lab=mirn}
C {lab_pin.sym} 560 1390 0 1 {name=l82 lab=vdd}
T {twice Nisnn: 10 uA into the vbn diode} 610 1370 0 0 0.2 0.2 {}
C {pfet.sym} 1020 1390 0 0 {name=Nenn model=pmos_lvt nfin=4}
C {lab_pin.sym} 1040 1360 0 1 {name=l83 lab=mirn}
C {lab_pin.sym} 1000 1390 0 0 {name=l84 lab=pd_b}
C {lab_pin.sym} 1040 1420 0 1 {name=l85 lab=vbn}
C {lab_pin.sym} 1040 1390 0 1 {name=l86 lab=vdd}
T {series switch} 1090 1370 0 0 0.2 0.2 {}
C {nfet.sym} 1500 1390 0 0 {name=Ndion model=nmos_lvt nfin=4}
C {lab_pin.sym} 1520 1360 0 1 {name=l87 lab=vbn}
C {lab_pin.sym} 1480 1390 0 0 {name=l88 lab=vbn}
C {lab_pin.sym} 1520 1420 0 1 {name=l89 lab=vss}
C {lab_pin.sym} 1520 1390 0 1 {name=l90 lab=vss}
T {vbn diode, 2.5 uA a fin like the sinks} 1570 1370 0 0 0.2 0.2 {}
C {nfet.sym} 60 1610 0 0 {name=Noffn model=nmos_lvt nfin=2}
C {lab_pin.sym} 80 1580 0 1 {name=l91 lab=vbn}
C {lab_pin.sym} 40 1610 0 0 {name=l92 lab=pd_b}
C {lab_pin.sym} 80 1640 0 1 {name=l93 lab=vss}
C {lab_pin.sym} 80 1610 0 1 {name=l94 lab=vss}
T {pulls vbn to vss in power-down} 130 1590 0 0 0.2 0.2 {}
C {pfet.sym} 540 1610 0 0 {name=Npdbp model=pmos_lvt nfin=1}
C {lab_pin.sym} 560 1580 0 1 {name=l95 lab=vdd}
C {lab_pin.sym} 520 1610 0 0 {name=l96 lab=pd_n}
C {lab_pin.sym} 560 1640 0 1 {name=l97 lab=pd_b}
C {lab_pin.sym} 560 1610 0 1 {name=l98 lab=vdd}
T {minimum inverter for pd_b} 610 1590 0 0 0.2 0.2 {}
C {nfet.sym} 1020 1610 0 0 {name=Npdbn model=nmos_lvt nfin=1}
C {lab_pin.sym} 1040 1580 0 1 {name=l99 lab=pd_b}
C {lab_pin.sym} 1000 1610 0 0 {name=l100 lab=pd_n}
C {lab_pin.sym} 1040 1640 0 1 {name=l101 lab=vss}
C {lab_pin.sym} 1040 1610 0 1 {name=l102 lab=vss}
T {minimum inverter for pd_b} 1090 1590 0 0 0.2 0.2 {}
