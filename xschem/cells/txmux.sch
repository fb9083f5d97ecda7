v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -700 -400 0 0 {name=p1 lab=d0}
C {ipin.sym} -700 -360 0 0 {name=p2 lab=d1}
C {ipin.sym} -700 -320 0 0 {name=p3 lab=ck}
C {ipin.sym} -700 -280 0 0 {name=p4 lab=ckb}
C {opin.sym} -700 -240 0 0 {name=p5 lab=y}
C {iopin.sym} -700 -200 0 0 {name=p6 lab=vdd}
C {iopin.sym} -700 -160 0 0 {name=p7 lab=vss}
T {HALF-RATE 2:1 MUX: y = d0 while ck = 1, y = d1 (held by the latch) while ck = 0} -700 -520 0 0 0.4 0.4 {}
T {d0 and d1 change just after ck falls; the latch is open while ck = 1 and holds d1 while the mux shows it} -700 -480 0 0 0.4 0.4 {}
T {LATCH ON d1 (open while ck = 1)} -300 -300 0 0 0.4 0.4 {}
C {devices/pfet.sym} -300 -150 0 0 {name=N1 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} -280 -180 0 1 {name=l1 lab=latch_in_p}
C {lab_pin.sym} -320 -150 0 0 {name=l2 lab=d1}
C {lab_pin.sym} -280 -120 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} -280 -150 0 1 {name=l4 lab=vdd}
T {1 fin: the latch has half a period to settle} -360 -105 0 0 0.2 0.2 {}
C {devices/pfet.sym} -300 0 0 0 {name=N2 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} -280 -30 0 1 {name=l5 lab=latch_n}
C {lab_pin.sym} -320 0 0 0 {name=l6 lab=ckb}
C {lab_pin.sym} -280 30 0 1 {name=l7 lab=latch_in_p}
C {lab_pin.sym} -280 0 0 1 {name=l8 lab=vdd}
T {1 fin: the latch has half a period to settle} -360 45 0 0 0.2 0.2 {}
C {devices/nfet.sym} -300 150 0 0 {name=N3 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} -280 120 0 1 {name=l9 lab=latch_n}
C {lab_pin.sym} -320 150 0 0 {name=l10 lab=ck}
C {lab_pin.sym} -280 180 0 1 {name=l11 lab=latch_in_n}
C {lab_pin.sym} -280 150 0 1 {name=l12 lab=vss}
T {1 fin: the latch has half a period to settle} -360 195 0 0 0.2 0.2 {}
C {devices/nfet.sym} -300 300 0 0 {name=N4 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} -280 270 0 1 {name=l13 lab=latch_in_n}
C {lab_pin.sym} -320 300 0 0 {name=l14 lab=d1}
C {lab_pin.sym} -280 330 0 1 {name=l15 lab=vss}
C {lab_pin.sym} -280 300 0 1 {name=l16 lab=vss}
T {1 fin: the latch has half a period to settle} -360 345 0 0 0.2 0.2 {}
C {devices/pfet.sym} 200 -150 0 0 {name=N5 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 220 -180 0 1 {name=l17 lab=latch}
C {lab_pin.sym} 180 -150 0 0 {name=l18 lab=latch_n}
C {lab_pin.sym} 220 -120 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 220 -150 0 1 {name=l20 lab=vdd}
T {1 fin: drives the select1 stack and the feedback} 140 -105 0 0 0.2 0.2 {}
C {devices/nfet.sym} 200 150 0 0 {name=N6 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 220 120 0 1 {name=l21 lab=latch}
C {lab_pin.sym} 180 150 0 0 {name=l22 lab=latch_n}
C {lab_pin.sym} 220 180 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 220 150 0 1 {name=l24 lab=vss}
T {1 fin: drives the select1 stack and the feedback} 140 195 0 0 0.2 0.2 {}
C {devices/pfet.sym} 700 -150 0 0 {name=N7 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 720 -180 0 1 {name=l25 lab=latch_fb_p}
C {lab_pin.sym} 680 -150 0 0 {name=l26 lab=latch}
C {lab_pin.sym} 720 -120 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 720 -150 0 1 {name=l28 lab=vdd}
T {1 fin: feedback only holds latch_n while ck = 0} 640 -105 0 0 0.2 0.2 {}
C {devices/pfet.sym} 700 0 0 0 {name=N8 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 720 -30 0 1 {name=l29 lab=latch_n}
C {lab_pin.sym} 680 0 0 0 {name=l30 lab=ck}
C {lab_pin.sym} 720 30 0 1 {name=l31 lab=latch_fb_p}
C {lab_pin.sym} 720 0 0 1 {name=l32 lab=vdd}
T {1 fin: feedback only holds latch_n while ck = 0} 640 45 0 0 0.2 0.2 {}
C {devices/nfet.sym} 700 150 0 0 {name=N9 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 720 120 0 1 {name=l33 lab=latch_n}
C {lab_pin.sym} 680 150 0 0 {name=l34 lab=ckb}
C {lab_pin.sym} 720 180 0 1 {name=l35 lab=latch_fb_n}
C {lab_pin.sym} 720 150 0 1 {name=l36 lab=vss}
T {1 fin: feedback only holds latch_n while ck = 0} 640 195 0 0 0.2 0.2 {}
C {devices/nfet.sym} 700 300 0 0 {name=N10 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 720 270 0 1 {name=l37 lab=latch_fb_n}
C {lab_pin.sym} 680 300 0 0 {name=l38 lab=latch}
C {lab_pin.sym} 720 330 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 720 300 0 1 {name=l40 lab=vss}
T {1 fin: feedback only holds latch_n while ck = 0} 640 345 0 0 0.2 0.2 {}
T {MUX (clocked inverters; the clock device next to mux_n, since ck is the late input)} 1200 -300 0 0 0.4 0.4 {}
C {devices/pfet.sym} 1200 -150 0 0 {name=N11 model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1220 -180 0 1 {name=l41 lab=select0_p}
C {lab_pin.sym} 1180 -150 0 0 {name=l42 lab=d0}
C {lab_pin.sym} 1220 -120 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 1220 -150 0 1 {name=l44 lab=vdd}
T {3 fins: pmos stack as fast as the 2-fin nmos stack; one fin here moves the y duty about 3 ps} 1140 -105 0 0 0.2 0.2 {}
C {devices/pfet.sym} 1200 0 0 0 {name=N12 model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1220 -30 0 1 {name=l45 lab=mux_n}
C {lab_pin.sym} 1180 0 0 0 {name=l46 lab=ckb}
C {lab_pin.sym} 1220 30 0 1 {name=l47 lab=select0_p}
C {lab_pin.sym} 1220 0 0 1 {name=l48 lab=vdd}
T {3 fins: pmos stack as fast as the 2-fin nmos stack; one fin here moves the y duty about 3 ps} 1140 45 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1200 150 0 0 {name=N13 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1220 120 0 1 {name=l49 lab=mux_n}
C {lab_pin.sym} 1180 150 0 0 {name=l50 lab=ck}
C {lab_pin.sym} 1220 180 0 1 {name=l51 lab=select0_n}
C {lab_pin.sym} 1220 150 0 1 {name=l52 lab=vss}
T {2 fins: mux_n falls within 5 ps of ck} 1140 195 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1200 300 0 0 {name=N14 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1220 270 0 1 {name=l53 lab=select0_n}
C {lab_pin.sym} 1180 300 0 0 {name=l54 lab=d0}
C {lab_pin.sym} 1220 330 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 1220 300 0 1 {name=l56 lab=vss}
T {2 fins: mux_n falls within 5 ps of ck} 1140 345 0 0 0.2 0.2 {}
C {devices/pfet.sym} 1700 -150 0 0 {name=N15 model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1720 -180 0 1 {name=l57 lab=select1_p}
C {lab_pin.sym} 1680 -150 0 0 {name=l58 lab=latch}
C {lab_pin.sym} 1720 -120 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 1720 -150 0 1 {name=l60 lab=vdd}
T {3 fins: pmos stack as fast as the 2-fin nmos stack; one fin here moves the y duty about 3 ps} 1640 -105 0 0 0.2 0.2 {}
C {devices/pfet.sym} 1700 0 0 0 {name=N16 model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1720 -30 0 1 {name=l61 lab=mux_n}
C {lab_pin.sym} 1680 0 0 0 {name=l62 lab=ck}
C {lab_pin.sym} 1720 30 0 1 {name=l63 lab=select1_p}
C {lab_pin.sym} 1720 0 0 1 {name=l64 lab=vdd}
T {3 fins: pmos stack as fast as the 2-fin nmos stack; one fin here moves the y duty about 3 ps} 1640 45 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1700 150 0 0 {name=N17 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1720 120 0 1 {name=l65 lab=mux_n}
C {lab_pin.sym} 1680 150 0 0 {name=l66 lab=ckb}
C {lab_pin.sym} 1720 180 0 1 {name=l67 lab=select1_n}
C {lab_pin.sym} 1720 150 0 1 {name=l68 lab=vss}
T {2 fins: mux_n falls within 5 ps of ck} 1640 195 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1700 300 0 0 {name=N18 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1720 270 0 1 {name=l69 lab=select1_n}
C {lab_pin.sym} 1680 300 0 0 {name=l70 lab=latch}
C {lab_pin.sym} 1720 330 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 1720 300 0 1 {name=l72 lab=vss}
T {2 fins: mux_n falls within 5 ps of ck} 1640 345 0 0 0.2 0.2 {}
T {OUTPUT BUFFER (fan-out about 4; y drives 155 segment units, about 90 fF)} -300 500 0 0 0.4 0.4 {}
C {devices/pfet.sym} -300 650 0 0 {name=N19 model=pmos_lvt l=20n nfin=6}
C {lab_pin.sym} -280 620 0 1 {name=l73 lab=buffer1}
C {lab_pin.sym} -320 650 0 0 {name=l74 lab=mux_n}
C {lab_pin.sym} -280 680 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} -280 650 0 1 {name=l76 lab=vdd}
T {6 fins: ratio 6:4 sets the y duty (one fin moves it about 2.5 ps)} -360 695 0 0 0.2 0.2 {}
C {devices/nfet.sym} -300 850 0 0 {name=N20 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} -280 820 0 1 {name=l77 lab=buffer1}
C {lab_pin.sym} -320 850 0 0 {name=l78 lab=mux_n}
C {lab_pin.sym} -280 880 0 1 {name=l79 lab=vss}
C {lab_pin.sym} -280 850 0 1 {name=l80 lab=vss}
T {4 fins: fan-out 4 from mux_n} -360 895 0 0 0.2 0.2 {}
C {devices/pfet.sym} 200 650 0 0 {name=N21 model=pmos_lvt l=20n nfin=28}
C {lab_pin.sym} 220 620 0 1 {name=l81 lab=buffer2}
C {lab_pin.sym} 180 650 0 0 {name=l82 lab=buffer1}
C {lab_pin.sym} 220 680 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 220 650 0 1 {name=l84 lab=vdd}
T {28 fins: fan-out 4 to the last stage} 140 695 0 0 0.2 0.2 {}
C {devices/nfet.sym} 200 850 0 0 {name=N22 model=nmos_lvt l=20n nfin=21}
C {lab_pin.sym} 220 820 0 1 {name=l85 lab=buffer2}
C {lab_pin.sym} 180 850 0 0 {name=l86 lab=buffer1}
C {lab_pin.sym} 220 880 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 220 850 0 1 {name=l88 lab=vss}
T {21 fins: fan-out 4 to the last stage} 140 895 0 0 0.2 0.2 {}
C {devices/pfet.sym} 700 650 0 0 {name=N23 model=pmos_lvt l=20n nfin=120}
C {lab_pin.sym} 720 620 0 1 {name=l89 lab=y}
C {lab_pin.sym} 680 650 0 0 {name=l90 lab=buffer2}
C {lab_pin.sym} 720 680 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 720 650 0 1 {name=l92 lab=vdd}
T {120 fins: y rise under 15 ps at ss too (txedge)} 640 695 0 0 0.2 0.2 {}
C {devices/nfet.sym} 700 850 0 0 {name=N24 model=nmos_lvt l=20n nfin=90}
C {lab_pin.sym} 720 820 0 1 {name=l93 lab=y}
C {lab_pin.sym} 680 850 0 0 {name=l94 lab=buffer2}
C {lab_pin.sym} 720 880 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 720 850 0 1 {name=l96 lab=vss}
T {90 fins: pmos/nmos 1.33 for equal y edges} 640 895 0 0 0.2 0.2 {}
T {WIRE LOADS (cwire on every net but the supplies)} -300 1050 0 0 0.4 0.4 {}
C {capa.sym} -300 1200 0 0 {name=C1 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} -300 1170 0 1 {name=l97 lab=d0}
C {lab_pin.sym} -300 1230 0 1 {name=l98 lab=vss}
C {capa.sym} -150 1200 0 0 {name=C2 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} -150 1170 0 1 {name=l99 lab=d1}
C {lab_pin.sym} -150 1230 0 1 {name=l100 lab=vss}
C {capa.sym} 0 1200 0 0 {name=C3 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 0 1170 0 1 {name=l101 lab=ck}
C {lab_pin.sym} 0 1230 0 1 {name=l102 lab=vss}
C {capa.sym} 150 1200 0 0 {name=C4 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 150 1170 0 1 {name=l103 lab=ckb}
C {lab_pin.sym} 150 1230 0 1 {name=l104 lab=vss}
C {capa.sym} 300 1200 0 0 {name=C5 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 300 1170 0 1 {name=l105 lab=y}
C {lab_pin.sym} 300 1230 0 1 {name=l106 lab=vss}
C {capa.sym} 450 1200 0 0 {name=C6 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 450 1170 0 1 {name=l107 lab=latch_in_p}
C {lab_pin.sym} 450 1230 0 1 {name=l108 lab=vss}
C {capa.sym} 600 1200 0 0 {name=C7 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 600 1170 0 1 {name=l109 lab=latch_in_n}
C {lab_pin.sym} 600 1230 0 1 {name=l110 lab=vss}
C {capa.sym} 750 1200 0 0 {name=C8 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 750 1170 0 1 {name=l111 lab=latch_n}
C {lab_pin.sym} 750 1230 0 1 {name=l112 lab=vss}
C {capa.sym} 900 1200 0 0 {name=C9 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 900 1170 0 1 {name=l113 lab=latch}
C {lab_pin.sym} 900 1230 0 1 {name=l114 lab=vss}
C {capa.sym} -300 1350 0 0 {name=C10 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} -300 1320 0 1 {name=l115 lab=latch_fb_p}
C {lab_pin.sym} -300 1380 0 1 {name=l116 lab=vss}
C {capa.sym} -150 1350 0 0 {name=C11 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} -150 1320 0 1 {name=l117 lab=latch_fb_n}
C {lab_pin.sym} -150 1380 0 1 {name=l118 lab=vss}
C {capa.sym} 0 1350 0 0 {name=C12 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 0 1320 0 1 {name=l119 lab=select0_p}
C {lab_pin.sym} 0 1380 0 1 {name=l120 lab=vss}
C {capa.sym} 150 1350 0 0 {name=C13 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 150 1320 0 1 {name=l121 lab=select0_n}
C {lab_pin.sym} 150 1380 0 1 {name=l122 lab=vss}
C {capa.sym} 300 1350 0 0 {name=C14 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 300 1320 0 1 {name=l123 lab=select1_p}
C {lab_pin.sym} 300 1380 0 1 {name=l124 lab=vss}
C {capa.sym} 450 1350 0 0 {name=C15 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 450 1320 0 1 {name=l125 lab=select1_n}
C {lab_pin.sym} 450 1380 0 1 {name=l126 lab=vss}
C {capa.sym} 600 1350 0 0 {name=C16 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 600 1320 0 1 {name=l127 lab=mux_n}
C {lab_pin.sym} 600 1380 0 1 {name=l128 lab=vss}
C {capa.sym} 750 1350 0 0 {name=C17 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 750 1320 0 1 {name=l129 lab=buffer1}
C {lab_pin.sym} 750 1380 0 1 {name=l130 lab=vss}
C {capa.sym} 900 1350 0 0 {name=C18 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 900 1320 0 1 {name=l131 lab=buffer2}
C {lab_pin.sym} 900 1380 0 1 {name=l132 lab=vss}
