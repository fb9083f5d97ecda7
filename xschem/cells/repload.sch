v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -700 -400 0 0 {name=p1 lab=rep}
C {ipin.sym} -700 -360 0 0 {name=p2 lab=rc1}
C {ipin.sym} -700 -320 0 0 {name=p3 lab=rc0}
C {iopin.sym} -700 -280 0 0 {name=p4 lab=vdd}
C {iopin.sym} -700 -240 0 0 {name=p5 lab=vss}
T {REPLICA LOAD: 400 ohm to vdd and to vss (200 ohm at vdd/2) with the node capacitor and its 2-bit trim} -700 -520 0 0 0.4 0.4 {}
T {rc = 0..3 adds 0, 2.75, 5.5, 8.25 fF (times cscale): the trim follows rscale, since the line's 50 ohm does not spread} -700 -480 0 0 0.4 0.4 {}
C {res.sym} -300 -100 0 0 {name=R1 value="\{400*rscale\}" m=1}
C {lab_pin.sym} -300 -130 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -300 -70 0 1 {name=l2 lab=rep}
T {400 ohm: with R2, 200 ohm at vdd/2, a quarter-scale line} -360 -55 0 0 0.2 0.2 {}
C {res.sym} -50 -100 0 0 {name=R2 value="\{400*rscale\}" m=1}
C {lab_pin.sym} -50 -130 0 1 {name=l3 lab=rep}
C {lab_pin.sym} -50 -70 0 1 {name=l4 lab=vss}
T {400 ohm: as R1} -110 -55 0 0 0.2 0.2 {}
C {capa.sym} 200 -100 0 0 {name=C1 value="\{30f*cscale\}" m=1}
C {lab_pin.sym} 200 -130 0 1 {name=l5 lab=rep}
C {lab_pin.sym} 200 -70 0 1 {name=l6 lab=vss}
T {30 fF, not 37.5: the hyb input is 5 fF here, not a quarter of 5 (3.75 fF too much), and the trim adds 4.1 fF at mid range} 140 -55 0 0 0.2 0.2 {}
C {capa.sym} 500 -100 0 0 {name=C2 value="\{5.5f*cscale\}" m=1}
C {lab_pin.sym} 500 -130 0 1 {name=l7 lab=rep}
C {lab_pin.sym} 500 -70 0 1 {name=l8 lab=trim1}
T {5.5 fF: trim bit 1} 440 -55 0 0 0.2 0.2 {}
C {devices/nfet.sym} 500 150 0 0 {name=N1 model=nmos_lvt l=20n nfin=30}
C {lab_pin.sym} 520 120 0 1 {name=l9 lab=trim1}
C {lab_pin.sym} 480 150 0 0 {name=l10 lab=rc1}
C {lab_pin.sym} 520 180 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 520 150 0 1 {name=l12 lab=vss}
T {30 fins: 180 ohm, 1 ps with 5.5 fF, short against the 5 ps node} 440 195 0 0 0.2 0.2 {}
C {capa.sym} 800 -100 0 0 {name=C3 value="\{2.75f*cscale\}" m=1}
C {lab_pin.sym} 800 -130 0 1 {name=l13 lab=rep}
C {lab_pin.sym} 800 -70 0 1 {name=l14 lab=trim0}
T {2.75 fF: trim bit 0, 0.25 ps a step at tt} 740 -55 0 0 0.2 0.2 {}
C {devices/nfet.sym} 800 150 0 0 {name=N2 model=nmos_lvt l=20n nfin=15}
C {lab_pin.sym} 820 120 0 1 {name=l15 lab=trim0}
C {lab_pin.sym} 780 150 0 0 {name=l16 lab=rc0}
C {lab_pin.sym} 820 180 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 820 150 0 1 {name=l18 lab=vss}
T {15 fins: 360 ohm, 1 ps with 2.75 fF} 740 195 0 0 0.2 0.2 {}
T {WIRE LOADS} -300 400 0 0 0.4 0.4 {}
C {capa.sym} -300 550 0 0 {name=C4 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} -300 520 0 1 {name=l19 lab=rep}
C {lab_pin.sym} -300 580 0 1 {name=l20 lab=vss}
C {capa.sym} -150 550 0 0 {name=C5 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} -150 520 0 1 {name=l21 lab=rc1}
C {lab_pin.sym} -150 580 0 1 {name=l22 lab=vss}
C {capa.sym} 0 550 0 0 {name=C6 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 0 520 0 1 {name=l23 lab=rc0}
C {lab_pin.sym} 0 580 0 1 {name=l24 lab=vss}
C {capa.sym} 150 550 0 0 {name=C7 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 150 520 0 1 {name=l25 lab=trim1}
C {lab_pin.sym} 150 580 0 1 {name=l26 lab=vss}
C {capa.sym} 300 550 0 0 {name=C8 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 300 520 0 1 {name=l27 lab=trim0}
C {lab_pin.sym} 300 580 0 1 {name=l28 lab=vss}
