v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -900 -400 0 0 {name=p1 lab=ckpad}
C {opin.sym} -900 -360 0 0 {name=p2 lab=ckin}
C {iopin.sym} -900 -320 0 0 {name=p3 lab=vdd}
C {iopin.sym} -900 -280 0 0 {name=p4 lab=vss}
T {ckterm: 50 ohm Thevenin termination at vdd/2 on the clock pad; ckin, a quiet vdd/2 reference for the replica input of the clock hyb} -900 -520 0 0 0.4 0.4 {}
T {TERMINATION} -460 -480 0 0 0.2 0.2 {}
C {res.sym} -300 -300 0 0 {name=R1 value="\{100*rscale\}" m=1}
C {lab_pin.sym} -300 -330 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -300 -270 0 1 {name=l2 lab=ckpad}
T {100 ohm: with R2, 50 ohm at vdd/2} -360 -255 0 0 0.2 0.2 {}
C {res.sym} -300 -100 0 0 {name=R2 value="\{100*rscale\}" m=1}
C {lab_pin.sym} -300 -130 0 1 {name=l3 lab=ckpad}
C {lab_pin.sym} -300 -70 0 1 {name=l4 lab=vss}
T {100 ohm: as R1} -360 -55 0 0 0.2 0.2 {}
T {REFERENCE} 140 -480 0 0 0.2 0.2 {}
C {res.sym} 300 -300 0 0 {name=R3 value="\{10k*rscale\}" m=1}
C {lab_pin.sym} 300 -330 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 300 -270 0 1 {name=l6 lab=ckin}
T {10 kohm: 35 uA divider} 240 -255 0 0 0.2 0.2 {}
C {res.sym} 300 -100 0 0 {name=R4 value="\{10k*rscale\}" m=1}
C {lab_pin.sym} 300 -130 0 1 {name=l7 lab=ckin}
C {lab_pin.sym} 300 -70 0 1 {name=l8 lab=vss}
T {10 kohm: as R3} 240 -55 0 0 0.2 0.2 {}
C {capa.sym} 600 -100 0 0 {name=C1 value="\{1p*cscale\}" m=1}
C {lab_pin.sym} 600 -130 0 1 {name=l9 lab=ckin}
C {lab_pin.sym} 600 -70 0 1 {name=l10 lab=vss}
T {1 pF: 20 ohm at 8 GHz against the hyb input's kickback, 32 MHz corner with the 5 kohm divider} 540 -55 0 0 0.2 0.2 {}
T {WIRE LOADS: cwire on every net but the supplies} -460 80 0 0 0.2 0.2 {}
C {capa.sym} -300 200 0 0 {name=Cw1 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} -300 170 0 1 {name=l11 lab=ckpad}
C {lab_pin.sym} -300 230 0 1 {name=l12 lab=vss}
T {wire load of ckpad} -360 245 0 0 0.2 0.2 {}
C {capa.sym} 300 200 0 0 {name=Cw2 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 300 170 0 1 {name=l13 lab=ckin}
C {lab_pin.sym} 300 230 0 1 {name=l14 lab=vss}
T {wire load of ckin} 240 245 0 0 0.2 0.2 {}
