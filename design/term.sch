v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {term.sch: pad termination and pad capacitance} -200 -200 0 0 0.3 0.3 {}
T {40 ohm to ground matches the trace and the DRAM driver} 60 -40 0 0 0.2 0.2 {}
T {pad, ESD and bump capacitance} 260 -40 0 0 0.2 0.2 {}
C {ipin.sym} -160 -100 0 0 {name=p1 lab=pad}
C {iopin.sym} -160 -60 0 0 {name=p2 lab=vss}
C {res.sym} 0 0 0 0 {name=R1 value=\{40*rscale\} m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=pad}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=vss}
C {capa.sym} 200 0 0 0 {name=C1 value=\{150f*cscale\} m=1}
C {lab_pin.sym} 200 -30 0 0 {name=l3 lab=pad}
C {lab_pin.sym} 200 30 0 0 {name=l4 lab=vss}
