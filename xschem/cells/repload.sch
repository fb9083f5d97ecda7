v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -700 -400 0 0 {name=p1 lab=rep}
C {ipin.sym} -700 -360 0 0 {name=p2 lab=rc2}
C {ipin.sym} -700 -320 0 0 {name=p3 lab=rc1}
C {ipin.sym} -700 -280 0 0 {name=p4 lab=rc0}
C {iopin.sym} -700 -240 0 0 {name=p5 lab=vdd}
C {iopin.sym} -700 -200 0 0 {name=p6 lab=vss}
T {REPLICA LOAD: 400 ohm to vdd and to vss (200 ohm at vdd/2) with the node capacitor and its 3-bit trim} -700 -520 0 0 0.4 0.4 {}
T {rc = 0..7 adds rc x 2.5 fF (times cscale): the trim follows rscale, since the line's 50 ohm does not spread} -700 -480 0 0 0.4 0.4 {}
C {res.sym} -300 -100 0 0 {name=R1 value="\{400*rscale\}" m=1}
C {lab_pin.sym} -300 -130 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -300 -70 0 1 {name=l2 lab=rep}
T {400 ohm: with R2, 200 ohm at vdd/2, a quarter-scale line} -360 -55 0 0 0.2 0.2 {}
C {res.sym} -50 -100 0 0 {name=R2 value="\{400*rscale\}" m=1}
C {lab_pin.sym} -50 -130 0 1 {name=l3 lab=rep}
C {lab_pin.sym} -50 -70 0 1 {name=l4 lab=vss}
T {400 ohm: as R1} -110 -55 0 0 0.2 0.2 {}
C {capa.sym} 200 -100 0 0 {name=C1 value="\{25f*cscale\}" m=1}
C {lab_pin.sym} 200 -130 0 1 {name=l5 lab=rep}
C {lab_pin.sym} 200 -70 0 1 {name=l6 lab=vss}
T {25 fF: 37.5 less the hyb input's excess (3.75) and the trim's middle (8.75), so ss, tt and ff train to rc 2, 3 and 5} 140 -55 0 0 0.2 0.2 {}
C {capa.sym} 500 -100 0 0 {name=C2 value="\{10f*cscale\}" m=1}
C {lab_pin.sym} 500 -130 0 1 {name=l7 lab=rep}
C {lab_pin.sym} 500 -70 0 1 {name=l8 lab=trim2}
T {10 fF: trim bit 2} 440 -55 0 0 0.2 0.2 {}
C {devices/nfet.sym} 500 150 0 0 {name=N1 model=nmos_lvt l=20n nfin=56}
C {lab_pin.sym} 520 120 0 1 {name=l9 lab=trim2}
C {lab_pin.sym} 480 150 0 0 {name=l10 lab=rc2}
C {lab_pin.sym} 520 180 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 520 150 0 1 {name=l12 lab=vss}
T {56 fins: 96 ohm, 1 ps with 10 fF, short against the 5 ps node} 440 195 0 0 0.2 0.2 {}
C {capa.sym} 800 -100 0 0 {name=C3 value="\{5f*cscale\}" m=1}
C {lab_pin.sym} 800 -130 0 1 {name=l13 lab=rep}
C {lab_pin.sym} 800 -70 0 1 {name=l14 lab=trim1}
T {5 fF: trim bit 1} 740 -55 0 0 0.2 0.2 {}
C {devices/nfet.sym} 800 150 0 0 {name=N2 model=nmos_lvt l=20n nfin=28}
C {lab_pin.sym} 820 120 0 1 {name=l15 lab=trim1}
C {lab_pin.sym} 780 150 0 0 {name=l16 lab=rc1}
C {lab_pin.sym} 820 180 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 820 150 0 1 {name=l18 lab=vss}
T {28 fins: 190 ohm, 1 ps with 5 fF} 740 195 0 0 0.2 0.2 {}
C {capa.sym} 1100 -100 0 0 {name=C4 value="\{2.5f*cscale\}" m=1}
C {lab_pin.sym} 1100 -130 0 1 {name=l19 lab=rep}
C {lab_pin.sym} 1100 -70 0 1 {name=l20 lab=trim0}
T {2.5 fF: trim bit 0, 0.23 ps a step at tt} 1040 -55 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1100 150 0 0 {name=N3 model=nmos_lvt l=20n nfin=14}
C {lab_pin.sym} 1120 120 0 1 {name=l21 lab=trim0}
C {lab_pin.sym} 1080 150 0 0 {name=l22 lab=rc0}
C {lab_pin.sym} 1120 180 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 1120 150 0 1 {name=l24 lab=vss}
T {14 fins: 390 ohm, 1 ps with 2.5 fF} 1040 195 0 0 0.2 0.2 {}
T {WIRE LOADS} -300 400 0 0 0.4 0.4 {}
C {capa.sym} -300 550 0 0 {name=C5 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} -300 520 0 1 {name=l25 lab=rep}
C {lab_pin.sym} -300 580 0 1 {name=l26 lab=vss}
C {capa.sym} -150 550 0 0 {name=C6 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} -150 520 0 1 {name=l27 lab=rc2}
C {lab_pin.sym} -150 580 0 1 {name=l28 lab=vss}
C {capa.sym} 0 550 0 0 {name=C7 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 0 520 0 1 {name=l29 lab=rc1}
C {lab_pin.sym} 0 580 0 1 {name=l30 lab=vss}
C {capa.sym} 150 550 0 0 {name=C8 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 150 520 0 1 {name=l31 lab=rc0}
C {lab_pin.sym} 150 580 0 1 {name=l32 lab=vss}
C {capa.sym} 300 550 0 0 {name=C9 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 300 520 0 1 {name=l33 lab=trim2}
C {lab_pin.sym} 300 580 0 1 {name=l34 lab=vss}
C {capa.sym} 450 550 0 0 {name=C10 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 450 520 0 1 {name=l35 lab=trim1}
C {lab_pin.sym} 450 580 0 1 {name=l36 lab=vss}
C {capa.sym} 600 550 0 0 {name=C11 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 600 520 0 1 {name=l37 lab=trim0}
C {lab_pin.sym} 600 580 0 1 {name=l38 lab=vss}
