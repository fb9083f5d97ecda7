v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -900 -400 0 0 {name=p1 lab=ip}
C {ipin.sym} -900 -360 0 0 {name=p2 lab=in}
C {opin.sym} -900 -320 0 0 {name=p3 lab=op}
C {opin.sym} -900 -280 0 0 {name=p4 lab=on}
C {iopin.sym} -900 -240 0 0 {name=p5 lab=vdd}
C {iopin.sym} -900 -200 0 0 {name=p6 lab=vss}
T {rxamp: ip inverter drives on, in inverter drives op, so op - on = gain x (ip - in)} -900 -520 0 0 0.4 0.4 {}
T {INPUTS} -460 -480 0 0 0.2 0.2 {}
C {devices/nfet.sym} -400 -400 0 0 {name=Nin_ip_n model=nmos_lvt l=20n nfin=42}
C {lab_pin.sym} -380 -430 0 1 {name=l7 lab=on}
C {lab_pin.sym} -420 -400 0 0 {name=l8 lab=ip}
C {lab_pin.sym} -380 -370 0 1 {name=l9 lab=vss}
C {lab_pin.sym} -380 -400 0 1 {name=l10 lab=vss}
T {42 fins: gm for 14 GHz a stage at ss into two slicers} -360 -410 0 0 0.2 0.2 {}
C {devices/pfet.sym} -400 -280 0 0 {name=Nin_ip_p model=pmos_lvt l=20n nfin=42}
C {lab_pin.sym} -380 -310 0 1 {name=l11 lab=on}
C {lab_pin.sym} -420 -280 0 0 {name=l12 lab=ip}
C {lab_pin.sym} -380 -250 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} -380 -280 0 1 {name=l14 lab=vdd}
T {42 fins: 1:1, trip near vdd/2 like the hyb} -360 -290 0 0 0.2 0.2 {}
C {devices/nfet.sym} 120 -400 0 0 {name=Nin_in_n model=nmos_lvt l=20n nfin=42}
C {lab_pin.sym} 140 -430 0 1 {name=l15 lab=op}
C {lab_pin.sym} 100 -400 0 0 {name=l16 lab=in}
C {lab_pin.sym} 140 -370 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 140 -400 0 1 {name=l18 lab=vss}
T {42 fins: as ip} 160 -410 0 0 0.2 0.2 {}
C {devices/pfet.sym} 120 -280 0 0 {name=Nin_in_p model=pmos_lvt l=20n nfin=42}
C {lab_pin.sym} 140 -310 0 1 {name=l19 lab=op}
C {lab_pin.sym} 100 -280 0 0 {name=l20 lab=in}
C {lab_pin.sym} 140 -250 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 140 -280 0 1 {name=l22 lab=vdd}
T {42 fins: as ip} 160 -290 0 0 0.2 0.2 {}
T {LOADS AND CROSS PAIR} -460 -120 0 0 0.2 0.2 {}
C {devices/nfet.sym} -400 -40 0 0 {name=Nload_op_n model=nmos_lvt l=20n nfin=32}
C {lab_pin.sym} -380 -70 0 1 {name=l23 lab=op}
C {lab_pin.sym} -420 -40 0 0 {name=l24 lab=op}
C {lab_pin.sym} -380 -10 0 1 {name=l25 lab=vss}
C {lab_pin.sym} -380 -40 0 1 {name=l26 lab=vss}
T {32 fins: gL - gx + gds = g_in / 3} -360 -50 0 0 0.2 0.2 {}
C {devices/pfet.sym} -400 80 0 0 {name=Nload_op_p model=pmos_lvt l=20n nfin=32}
C {lab_pin.sym} -380 50 0 1 {name=l27 lab=op}
C {lab_pin.sym} -420 80 0 0 {name=l28 lab=op}
C {lab_pin.sym} -380 110 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} -380 80 0 1 {name=l30 lab=vdd}
T {32 fins: P half} -360 70 0 0 0.2 0.2 {}
C {devices/nfet.sym} 120 -40 0 0 {name=Nload_on_n model=nmos_lvt l=20n nfin=32}
C {lab_pin.sym} 140 -70 0 1 {name=l31 lab=on}
C {lab_pin.sym} 100 -40 0 0 {name=l32 lab=on}
C {lab_pin.sym} 140 -10 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 140 -40 0 1 {name=l34 lab=vss}
T {32 fins: as op} 160 -50 0 0 0.2 0.2 {}
C {devices/pfet.sym} 120 80 0 0 {name=Nload_on_p model=pmos_lvt l=20n nfin=32}
C {lab_pin.sym} 140 50 0 1 {name=l35 lab=on}
C {lab_pin.sym} 100 80 0 0 {name=l36 lab=on}
C {lab_pin.sym} 140 110 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 140 80 0 1 {name=l38 lab=vdd}
T {32 fins: as op} 160 70 0 0 0.2 0.2 {}
C {devices/nfet.sym} 640 -40 0 0 {name=Ncross_op_n model=nmos_lvt l=20n nfin=23}
C {lab_pin.sym} 660 -70 0 1 {name=l39 lab=op}
C {lab_pin.sym} 620 -40 0 0 {name=l40 lab=on}
C {lab_pin.sym} 660 -10 0 1 {name=l41 lab=vss}
C {lab_pin.sym} 660 -40 0 1 {name=l42 lab=vss}
T {23 fins: gain 2.6-3.4 over corners and own levels} 680 -50 0 0 0.2 0.2 {}
C {devices/pfet.sym} 640 80 0 0 {name=Ncross_op_p model=pmos_lvt l=20n nfin=23}
C {lab_pin.sym} 660 50 0 1 {name=l43 lab=op}
C {lab_pin.sym} 620 80 0 0 {name=l44 lab=on}
C {lab_pin.sym} 660 110 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 660 80 0 1 {name=l46 lab=vdd}
T {23 fins: P half} 680 70 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1160 -40 0 0 {name=Ncross_on_n model=nmos_lvt l=20n nfin=23}
C {lab_pin.sym} 1180 -70 0 1 {name=l47 lab=on}
C {lab_pin.sym} 1140 -40 0 0 {name=l48 lab=op}
C {lab_pin.sym} 1180 -10 0 1 {name=l49 lab=vss}
C {lab_pin.sym} 1180 -40 0 1 {name=l50 lab=vss}
T {23 fins: as op} 1200 -50 0 0 0.2 0.2 {}
C {devices/pfet.sym} 1160 80 0 0 {name=Ncross_on_p model=pmos_lvt l=20n nfin=23}
C {lab_pin.sym} 1180 50 0 1 {name=l51 lab=on}
C {lab_pin.sym} 1140 80 0 0 {name=l52 lab=op}
C {lab_pin.sym} 1180 110 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 1180 80 0 1 {name=l54 lab=vdd}
T {23 fins: as op} 1200 70 0 0 0.2 0.2 {}
T {WIRE LOADS: cwire on every net but the supplies} -460 280 0 0 0.2 0.2 {}
C {capa.sym} -400 380 0 0 {name=Cw_ip value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} -400 350 0 0 {name=l55 lab=ip}
C {lab_pin.sym} -400 410 0 0 {name=l56 lab=vss}
C {capa.sym} -280 380 0 0 {name=Cw_in value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} -280 350 0 0 {name=l57 lab=in}
C {lab_pin.sym} -280 410 0 0 {name=l58 lab=vss}
C {capa.sym} -160 380 0 0 {name=Cw_op value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} -160 350 0 0 {name=l59 lab=op}
C {lab_pin.sym} -160 410 0 0 {name=l60 lab=vss}
C {capa.sym} -40 380 0 0 {name=Cw_on value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} -40 350 0 0 {name=l61 lab=on}
C {lab_pin.sym} -40 410 0 0 {name=l62 lab=vss}
