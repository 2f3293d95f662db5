v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rx_af.sch: active-feedback receiver amplifier} -200 -260 0 0 0.3 0.3 {}
C {ipin.sym} -160 -180 0 0 {name=p1 lab=inp}
C {ipin.sym} -160 -150 0 0 {name=p2 lab=inn}
C {opin.sym} -160 -120 0 0 {name=p3 lab=outp}
C {opin.sym} -160 -90 0 0 {name=p4 lab=outn}
C {ipin.sym} -160 -60 0 0 {name=p5 lab=vbp}
C {ipin.sym} -160 -30 0 0 {name=p6 lab=vbn}
C {ipin.sym} -160 0 0 0 {name=p7 lab=pd_n}
C {iopin.sym} -160 30 0 0 {name=p8 lab=vdd}
C {iopin.sym} -160 60 0 0 {name=p9 lab=vss}
C {pfet.sym} 60 190 0 0 {name=Ntail1 model=pmos_lvt nfin=64}
C {lab_pin.sym} 80 160 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 40 190 0 0 {name=l2 lab=vbp}
C {lab_pin.sym} 80 220 0 1 {name=l3 lab=tail1}
C {lab_pin.sym} 80 190 0 1 {name=l4 lab=vdd}
T {256 uA: first-stage gm sets the noise} 130 170 0 0 0.2 0.2 {}
C {pfet.sym} 540 190 0 0 {name=Ninp model=pmos_lvt nfin=64}
C {lab_pin.sym} 560 160 0 1 {name=l5 lab=tail1}
C {lab_pin.sym} 520 190 0 0 {name=l6 lab=inp}
C {lab_pin.sym} 560 220 0 1 {name=l7 lab=midn}
C {lab_pin.sym} 560 190 0 1 {name=l8 lab=vdd}
T {64 fins a side: 1.9 mV sigma each, low noise} 610 170 0 0 0.2 0.2 {}
C {pfet.sym} 1020 190 0 0 {name=Ninn model=pmos_lvt nfin=64}
C {lab_pin.sym} 1040 160 0 1 {name=l9 lab=tail1}
C {lab_pin.sym} 1000 190 0 0 {name=l10 lab=inn}
C {lab_pin.sym} 1040 220 0 1 {name=l11 lab=midp}
C {lab_pin.sym} 1040 190 0 1 {name=l12 lab=vdd}
T {matches Ninp} 1090 170 0 0 0.2 0.2 {}
C {res.sym} 1500 190 0 0 {name=R1p value=\{1.6k*rscale\} m=1}
C {lab_pin.sym} 1500 160 0 1 {name=l13 lab=midp}
C {lab_pin.sym} 1500 220 0 1 {name=l14 lab=vss}
T {first-stage load, common mode near 0.19 V} 1570 170 0 0 0.2 0.2 {}
C {res.sym} 60 410 0 0 {name=R1n value=\{1.6k*rscale\} m=1}
C {lab_pin.sym} 60 380 0 1 {name=l15 lab=midn}
C {lab_pin.sym} 60 440 0 1 {name=l16 lab=vss}
T {matches R1p} 130 390 0 0 0.2 0.2 {}
C {pfet.sym} 540 410 0 0 {name=Ntail2 model=pmos_lvt nfin=16}
C {lab_pin.sym} 560 380 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 520 410 0 0 {name=l18 lab=vbp}
C {lab_pin.sym} 560 440 0 1 {name=l19 lab=tail2}
C {lab_pin.sym} 560 410 0 1 {name=l20 lab=vdd}
T {63 uA: second stage} 610 390 0 0 0.2 0.2 {}
C {pfet.sym} 1020 410 0 0 {name=Nampp model=pmos_lvt nfin=32}
C {lab_pin.sym} 1040 380 0 1 {name=l21 lab=tail2}
C {lab_pin.sym} 1000 410 0 0 {name=l22 lab=midn}
C {lab_pin.sym} 1040 440 0 1 {name=l23 lab=outp}
C {lab_pin.sym} 1040 410 0 1 {name=l24 lab=vdd}
T {low current density for gm over Id} 1090 390 0 0 0.2 0.2 {}
C {pfet.sym} 1500 410 0 0 {name=Nampn model=pmos_lvt nfin=32}
C {lab_pin.sym} 1520 380 0 1 {name=l25 lab=tail2}
C {lab_pin.sym} 1480 410 0 0 {name=l26 lab=midp}
C {lab_pin.sym} 1520 440 0 1 {name=l27 lab=outn}
C {lab_pin.sym} 1520 410 0 1 {name=l28 lab=vdd}
T {matches Nampp} 1570 390 0 0 0.2 0.2 {}
C {res.sym} 60 630 0 0 {name=R2p value=\{6.5k*rscale\} m=1}
C {lab_pin.sym} 60 600 0 1 {name=l29 lab=outp}
C {lab_pin.sym} 60 660 0 1 {name=l30 lab=vss}
T {output common mode near 0.2 V} 130 610 0 0 0.2 0.2 {}
C {res.sym} 540 630 0 0 {name=R2n value=\{6.5k*rscale\} m=1}
C {lab_pin.sym} 540 600 0 1 {name=l31 lab=outn}
C {lab_pin.sym} 540 660 0 1 {name=l32 lab=vss}
T {matches R2p} 610 610 0 0 0.2 0.2 {}
C {pfet.sym} 1020 630 0 0 {name=Ntailf model=pmos_lvt nfin=4}
C {lab_pin.sym} 1040 600 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 1000 630 0 0 {name=l34 lab=vbp}
C {lab_pin.sym} 1040 660 0 1 {name=l35 lab=tailf}
C {lab_pin.sym} 1040 630 0 1 {name=l36 lab=vdd}
T {16 uA: light feedback keeps 13 dB at ss} 1090 610 0 0 0.2 0.2 {}
C {pfet.sym} 1500 630 0 0 {name=Nfbp model=pmos_lvt nfin=4}
C {lab_pin.sym} 1520 600 0 1 {name=l37 lab=tailf}
C {lab_pin.sym} 1480 630 0 0 {name=l38 lab=outp}
C {lab_pin.sym} 1520 660 0 1 {name=l39 lab=midp}
C {lab_pin.sym} 1520 630 0 1 {name=l40 lab=vdd}
T {Gmf: output current back into midp} 1570 610 0 0 0.2 0.2 {}
C {pfet.sym} 60 850 0 0 {name=Nfbn model=pmos_lvt nfin=4}
C {lab_pin.sym} 80 820 0 1 {name=l41 lab=tailf}
C {lab_pin.sym} 40 850 0 0 {name=l42 lab=outn}
C {lab_pin.sym} 80 880 0 1 {name=l43 lab=midn}
C {lab_pin.sym} 80 850 0 1 {name=l44 lab=vdd}
T {matches Nfbp} 130 830 0 0 0.2 0.2 {}
C {nfet.sym} 540 850 0 0 {name=Nsinkp model=nmos_lvt nfin=8}
C {lab_pin.sym} 560 820 0 1 {name=l45 lab=midp}
C {lab_pin.sym} 520 850 0 0 {name=l46 lab=vbn}
C {lab_pin.sym} 560 880 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 560 850 0 1 {name=l48 lab=vss}
T {takes the Gmf bias current back out} 610 830 0 0 0.2 0.2 {}
C {nfet.sym} 1020 850 0 0 {name=Nsinkn model=nmos_lvt nfin=8}
C {lab_pin.sym} 1040 820 0 1 {name=l49 lab=midn}
C {lab_pin.sym} 1000 850 0 0 {name=l50 lab=vbn}
C {lab_pin.sym} 1040 880 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 1040 850 0 1 {name=l52 lab=vss}
T {matches Nsinkp} 1090 830 0 0 0.2 0.2 {}
C {capa.sym} 1500 850 0 0 {name=Cband value=\{0.5f*cscale\} m=1}
C {lab_pin.sym} 1500 820 0 1 {name=l53 lab=outp}
C {lab_pin.sym} 1500 880 0 1 {name=l54 lab=outn}
T {trims the bandwidth and the noise} 1570 830 0 0 0.2 0.2 {}
C {pfet.sym} 60 1070 0 0 {name=Noff model=pmos_lvt nfin=1}
C {lab_pin.sym} 80 1040 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 40 1070 0 0 {name=l56 lab=pd_n}
C {lab_pin.sym} 80 1100 0 1 {name=l57 lab=vbp}
C {lab_pin.sym} 80 1070 0 1 {name=l58 lab=vdd}
T {local clamp: tails off in power-down} 130 1050 0 0 0.2 0.2 {}
