v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -700 -400 0 0 {name=p1 lab=pad}
C {iopin.sym} -700 -360 0 0 {name=p2 lab=vss}
T {PAD AND ESD AS A CAPACITOR: the kit has no pad or ESD device, so this cell is their estimated load alone} -700 -520 0 0 0.4 0.4 {}
C {capa.sym} -300 -100 0 0 {name=C1 value="\{150f*cscale\}" m=1}
C {lab_pin.sym} -300 -130 0 1 {name=l1 lab=pad}
C {lab_pin.sym} -300 -70 0 1 {name=l2 lab=vss}
T {150 fF: bond pad and ESD estimate (architecture row)} -360 -55 0 0 0.2 0.2 {}
C {capa.sym} 0 -100 0 0 {name=C2 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 0 -130 0 1 {name=l3 lab=pad}
C {lab_pin.sym} 0 -70 0 1 {name=l4 lab=vss}
T {wire load of the pad net} -60 -55 0 0 0.2 0.2 {}
