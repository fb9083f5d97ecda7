v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PORTS} -400 -140 0 0 0.4 0.4 {}
C {ipin.sym} -400 -100 0 0 {name=p1 lab=ip}
C {ipin.sym} -400 -60 0 0 {name=p2 lab=in}
C {ipin.sym} -400 -20 0 0 {name=p3 lab=ck}
C {ipin.sym} -400 20 0 0 {name=p4 lab=t4}
C {ipin.sym} -400 60 0 0 {name=p5 lab=t3}
C {ipin.sym} -400 100 0 0 {name=p6 lab=t2}
C {ipin.sym} -400 140 0 0 {name=p7 lab=t1}
C {ipin.sym} -400 180 0 0 {name=p8 lab=t0}
C {opin.sym} -400 220 0 0 {name=p9 lab=q}
C {opin.sym} -400 260 0 0 {name=p10 lab=qb}
C {iopin.sym} -400 300 0 0 {name=p11 lab=vdd}
C {iopin.sym} -400 340 0 0 {name=p12 lab=vss}
T {STRONGARM} 0 -80 0 0 0.4 0.4 {}
C {devices/pfet.sym} 0 0 0 0 {name=NRSTAN model=pmos_lvt l=20n nfin=2}
T {2 fins: resets an within the 62 ps low phase} 60 -10 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=an}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ck}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
C {devices/pfet.sym} 500 0 0 0 {name=NRSTAP model=pmos_lvt l=20n nfin=2}
T {2 fins: as NRSTAN} 560 -10 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 -30 0 1 {name=l5 lab=ap}
C {lab_pin.sym} 480 0 0 0 {name=l6 lab=ck}
C {lab_pin.sym} 520 30 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 520 0 0 1 {name=l8 lab=vdd}
C {devices/pfet.sym} 1000 0 0 0 {name=NRSTXP model=pmos_lvt l=20n nfin=1}
T {1 fin: xp reset, so no memory of the last decision} 1060 -10 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 -30 0 1 {name=l9 lab=xp}
C {lab_pin.sym} 980 0 0 0 {name=l10 lab=ck}
C {lab_pin.sym} 1020 30 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 1020 0 0 1 {name=l12 lab=vdd}
C {devices/pfet.sym} 1500 0 0 0 {name=NRSTXN model=pmos_lvt l=20n nfin=1}
T {1 fin: as NRSTXP} 1560 -10 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 -30 0 1 {name=l13 lab=xn}
C {lab_pin.sym} 1480 0 0 0 {name=l14 lab=ck}
C {lab_pin.sym} 1520 30 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 1520 0 0 1 {name=l16 lab=vdd}
C {devices/pfet.sym} 0 200 0 0 {name=NLATPP model=pmos_lvt l=20n nfin=3}
T {3 fins: latch pull-up} 60 190 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 170 0 1 {name=l17 lab=an}
C {lab_pin.sym} -20 200 0 0 {name=l18 lab=ap}
C {lab_pin.sym} 20 230 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 20 200 0 1 {name=l20 lab=vdd}
C {devices/pfet.sym} 500 200 0 0 {name=NLATPN model=pmos_lvt l=20n nfin=3}
T {3 fins: as NLATPP} 560 190 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 170 0 1 {name=l21 lab=ap}
C {lab_pin.sym} 480 200 0 0 {name=l22 lab=an}
C {lab_pin.sym} 520 230 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 520 200 0 1 {name=l24 lab=vdd}
C {devices/nfet.sym} 1000 200 0 0 {name=NLATNP model=nmos_lvt l=20n nfin=4}
T {4 fins: latch pull-down, regeneration gm} 1060 190 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 170 0 1 {name=l25 lab=an}
C {lab_pin.sym} 980 200 0 0 {name=l26 lab=ap}
C {lab_pin.sym} 1020 230 0 1 {name=l27 lab=xp}
C {lab_pin.sym} 1020 200 0 1 {name=l28 lab=vss}
C {devices/nfet.sym} 1500 200 0 0 {name=NLATNN model=nmos_lvt l=20n nfin=4}
T {4 fins: as NLATNP} 1560 190 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 170 0 1 {name=l29 lab=ap}
C {lab_pin.sym} 1480 200 0 0 {name=l30 lab=an}
C {lab_pin.sym} 1520 230 0 1 {name=l31 lab=xn}
C {lab_pin.sym} 1520 200 0 1 {name=l32 lab=vss}
C {devices/nfet.sym} 0 400 0 0 {name=NINP model=nmos_lvt l=20n nfin=8}
T {8 fins: input pair, 1 fin of trim is about one 4 mV step} 60 390 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 370 0 1 {name=l33 lab=xp}
C {lab_pin.sym} -20 400 0 0 {name=l34 lab=ip}
C {lab_pin.sym} 20 430 0 1 {name=l35 lab=tail}
C {lab_pin.sym} 20 400 0 1 {name=l36 lab=vss}
C {devices/nfet.sym} 500 400 0 0 {name=NINN model=nmos_lvt l=20n nfin=8}
T {8 fins: as NINP} 560 390 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 370 0 1 {name=l37 lab=xn}
C {lab_pin.sym} 480 400 0 0 {name=l38 lab=in}
C {lab_pin.sym} 520 430 0 1 {name=l39 lab=tail}
C {lab_pin.sym} 520 400 0 1 {name=l40 lab=vss}
C {devices/nfet.sym} 1000 400 0 0 {name=NTAIL model=nmos_lvt l=20n nfin=8}
T {8 fins: tail, fires on the rising edge of ck} 1060 390 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 370 0 1 {name=l41 lab=tail}
C {lab_pin.sym} 980 400 0 0 {name=l42 lab=ck}
C {lab_pin.sym} 1020 430 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 1020 400 0 1 {name=l44 lab=vss}
T {OFFSET TRIM} 0 750 0 0 0.4 0.4 {}
C {devices/nfet.sym} 0 830 0 0 {name=NTRIMP0 model=nmos_lvt l=20n nfin=1}
T {1 fins: trim leg 0, width added to the ip side} 60 820 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 800 0 1 {name=l45 lab=xp}
C {lab_pin.sym} -20 830 0 0 {name=l46 lab=ip}
C {lab_pin.sym} 20 860 0 1 {name=l47 lab=trimp0}
C {lab_pin.sym} 20 830 0 1 {name=l48 lab=vss}
C {devices/nfet.sym} 500 830 0 0 {name=NSELP0 model=nmos_lvt l=20n nfin=1}
T {1 fins: magnitude bit 0} 560 820 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 800 0 1 {name=l49 lab=trimp0}
C {lab_pin.sym} 480 830 0 0 {name=l50 lab=t0}
C {lab_pin.sym} 520 860 0 1 {name=l51 lab=signp0}
C {lab_pin.sym} 520 830 0 1 {name=l52 lab=vss}
C {devices/nfet.sym} 1000 830 0 0 {name=NSIGNP0 model=nmos_lvt l=20n nfin=1}
T {1 fins: on when t4 = 0 (threshold down)} 1060 820 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 800 0 1 {name=l53 lab=signp0}
C {lab_pin.sym} 980 830 0 0 {name=l54 lab=t4b}
C {lab_pin.sym} 1020 860 0 1 {name=l55 lab=tail}
C {lab_pin.sym} 1020 830 0 1 {name=l56 lab=vss}
C {devices/nfet.sym} 1500 830 0 0 {name=NTRIMN0 model=nmos_lvt l=20n nfin=1}
T {1 fins: trim leg 0, width added to the in side} 1560 820 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 800 0 1 {name=l57 lab=xn}
C {lab_pin.sym} 1480 830 0 0 {name=l58 lab=in}
C {lab_pin.sym} 1520 860 0 1 {name=l59 lab=trimn0}
C {lab_pin.sym} 1520 830 0 1 {name=l60 lab=vss}
C {devices/nfet.sym} 0 1030 0 0 {name=NSELN0 model=nmos_lvt l=20n nfin=1}
T {1 fins: magnitude bit 0} 60 1020 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1000 0 1 {name=l61 lab=trimn0}
C {lab_pin.sym} -20 1030 0 0 {name=l62 lab=t0}
C {lab_pin.sym} 20 1060 0 1 {name=l63 lab=signn0}
C {lab_pin.sym} 20 1030 0 1 {name=l64 lab=vss}
C {devices/nfet.sym} 500 1030 0 0 {name=NSIGNN0 model=nmos_lvt l=20n nfin=1}
T {1 fins: on when t4 = 1 (threshold up)} 560 1020 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 1000 0 1 {name=l65 lab=signn0}
C {lab_pin.sym} 480 1030 0 0 {name=l66 lab=t4}
C {lab_pin.sym} 520 1060 0 1 {name=l67 lab=tail}
C {lab_pin.sym} 520 1030 0 1 {name=l68 lab=vss}
C {devices/nfet.sym} 1000 1030 0 0 {name=NTRIMP1 model=nmos_lvt l=20n nfin=2}
T {2 fins: trim leg 1, width added to the ip side} 1060 1020 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 1000 0 1 {name=l69 lab=xp}
C {lab_pin.sym} 980 1030 0 0 {name=l70 lab=ip}
C {lab_pin.sym} 1020 1060 0 1 {name=l71 lab=trimp1}
C {lab_pin.sym} 1020 1030 0 1 {name=l72 lab=vss}
C {devices/nfet.sym} 1500 1030 0 0 {name=NSELP1 model=nmos_lvt l=20n nfin=2}
T {2 fins: magnitude bit 1} 1560 1020 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 1000 0 1 {name=l73 lab=trimp1}
C {lab_pin.sym} 1480 1030 0 0 {name=l74 lab=t1}
C {lab_pin.sym} 1520 1060 0 1 {name=l75 lab=signp1}
C {lab_pin.sym} 1520 1030 0 1 {name=l76 lab=vss}
C {devices/nfet.sym} 0 1230 0 0 {name=NSIGNP1 model=nmos_lvt l=20n nfin=2}
T {2 fins: on when t4 = 0 (threshold down)} 60 1220 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1200 0 1 {name=l77 lab=signp1}
C {lab_pin.sym} -20 1230 0 0 {name=l78 lab=t4b}
C {lab_pin.sym} 20 1260 0 1 {name=l79 lab=tail}
C {lab_pin.sym} 20 1230 0 1 {name=l80 lab=vss}
C {devices/nfet.sym} 500 1230 0 0 {name=NTRIMN1 model=nmos_lvt l=20n nfin=2}
T {2 fins: trim leg 1, width added to the in side} 560 1220 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 1200 0 1 {name=l81 lab=xn}
C {lab_pin.sym} 480 1230 0 0 {name=l82 lab=in}
C {lab_pin.sym} 520 1260 0 1 {name=l83 lab=trimn1}
C {lab_pin.sym} 520 1230 0 1 {name=l84 lab=vss}
C {devices/nfet.sym} 1000 1230 0 0 {name=NSELN1 model=nmos_lvt l=20n nfin=2}
T {2 fins: magnitude bit 1} 1060 1220 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 1200 0 1 {name=l85 lab=trimn1}
C {lab_pin.sym} 980 1230 0 0 {name=l86 lab=t1}
C {lab_pin.sym} 1020 1260 0 1 {name=l87 lab=signn1}
C {lab_pin.sym} 1020 1230 0 1 {name=l88 lab=vss}
C {devices/nfet.sym} 1500 1230 0 0 {name=NSIGNN1 model=nmos_lvt l=20n nfin=2}
T {2 fins: on when t4 = 1 (threshold up)} 1560 1220 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 1200 0 1 {name=l89 lab=signn1}
C {lab_pin.sym} 1480 1230 0 0 {name=l90 lab=t4}
C {lab_pin.sym} 1520 1260 0 1 {name=l91 lab=tail}
C {lab_pin.sym} 1520 1230 0 1 {name=l92 lab=vss}
C {devices/nfet.sym} 0 1430 0 0 {name=NTRIMP2 model=nmos_lvt l=20n nfin=4}
T {4 fins: trim leg 2, width added to the ip side} 60 1420 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1400 0 1 {name=l93 lab=xp}
C {lab_pin.sym} -20 1430 0 0 {name=l94 lab=ip}
C {lab_pin.sym} 20 1460 0 1 {name=l95 lab=trimp2}
C {lab_pin.sym} 20 1430 0 1 {name=l96 lab=vss}
C {devices/nfet.sym} 500 1430 0 0 {name=NSELP2 model=nmos_lvt l=20n nfin=4}
T {4 fins: magnitude bit 2} 560 1420 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 1400 0 1 {name=l97 lab=trimp2}
C {lab_pin.sym} 480 1430 0 0 {name=l98 lab=t2}
C {lab_pin.sym} 520 1460 0 1 {name=l99 lab=signp2}
C {lab_pin.sym} 520 1430 0 1 {name=l100 lab=vss}
C {devices/nfet.sym} 1000 1430 0 0 {name=NSIGNP2 model=nmos_lvt l=20n nfin=4}
T {4 fins: on when t4 = 0 (threshold down)} 1060 1420 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 1400 0 1 {name=l101 lab=signp2}
C {lab_pin.sym} 980 1430 0 0 {name=l102 lab=t4b}
C {lab_pin.sym} 1020 1460 0 1 {name=l103 lab=tail}
C {lab_pin.sym} 1020 1430 0 1 {name=l104 lab=vss}
C {devices/nfet.sym} 1500 1430 0 0 {name=NTRIMN2 model=nmos_lvt l=20n nfin=4}
T {4 fins: trim leg 2, width added to the in side} 1560 1420 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 1400 0 1 {name=l105 lab=xn}
C {lab_pin.sym} 1480 1430 0 0 {name=l106 lab=in}
C {lab_pin.sym} 1520 1460 0 1 {name=l107 lab=trimn2}
C {lab_pin.sym} 1520 1430 0 1 {name=l108 lab=vss}
C {devices/nfet.sym} 0 1630 0 0 {name=NSELN2 model=nmos_lvt l=20n nfin=4}
T {4 fins: magnitude bit 2} 60 1620 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1600 0 1 {name=l109 lab=trimn2}
C {lab_pin.sym} -20 1630 0 0 {name=l110 lab=t2}
C {lab_pin.sym} 20 1660 0 1 {name=l111 lab=signn2}
C {lab_pin.sym} 20 1630 0 1 {name=l112 lab=vss}
C {devices/nfet.sym} 500 1630 0 0 {name=NSIGNN2 model=nmos_lvt l=20n nfin=4}
T {4 fins: on when t4 = 1 (threshold up)} 560 1620 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 1600 0 1 {name=l113 lab=signn2}
C {lab_pin.sym} 480 1630 0 0 {name=l114 lab=t4}
C {lab_pin.sym} 520 1660 0 1 {name=l115 lab=tail}
C {lab_pin.sym} 520 1630 0 1 {name=l116 lab=vss}
C {devices/nfet.sym} 1000 1630 0 0 {name=NTRIMP3 model=nmos_lvt l=20n nfin=8}
T {8 fins: trim leg 3, width added to the ip side} 1060 1620 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 1600 0 1 {name=l117 lab=xp}
C {lab_pin.sym} 980 1630 0 0 {name=l118 lab=ip}
C {lab_pin.sym} 1020 1660 0 1 {name=l119 lab=trimp3}
C {lab_pin.sym} 1020 1630 0 1 {name=l120 lab=vss}
C {devices/nfet.sym} 1500 1630 0 0 {name=NSELP3 model=nmos_lvt l=20n nfin=8}
T {8 fins: magnitude bit 3} 1560 1620 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 1600 0 1 {name=l121 lab=trimp3}
C {lab_pin.sym} 1480 1630 0 0 {name=l122 lab=t3}
C {lab_pin.sym} 1520 1660 0 1 {name=l123 lab=signp3}
C {lab_pin.sym} 1520 1630 0 1 {name=l124 lab=vss}
C {devices/nfet.sym} 0 1830 0 0 {name=NSIGNP3 model=nmos_lvt l=20n nfin=8}
T {8 fins: on when t4 = 0 (threshold down)} 60 1820 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1800 0 1 {name=l125 lab=signp3}
C {lab_pin.sym} -20 1830 0 0 {name=l126 lab=t4b}
C {lab_pin.sym} 20 1860 0 1 {name=l127 lab=tail}
C {lab_pin.sym} 20 1830 0 1 {name=l128 lab=vss}
C {devices/nfet.sym} 500 1830 0 0 {name=NTRIMN3 model=nmos_lvt l=20n nfin=8}
T {8 fins: trim leg 3, width added to the in side} 560 1820 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 1800 0 1 {name=l129 lab=xn}
C {lab_pin.sym} 480 1830 0 0 {name=l130 lab=in}
C {lab_pin.sym} 520 1860 0 1 {name=l131 lab=trimn3}
C {lab_pin.sym} 520 1830 0 1 {name=l132 lab=vss}
C {devices/nfet.sym} 1000 1830 0 0 {name=NSELN3 model=nmos_lvt l=20n nfin=8}
T {8 fins: magnitude bit 3} 1060 1820 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 1800 0 1 {name=l133 lab=trimn3}
C {lab_pin.sym} 980 1830 0 0 {name=l134 lab=t3}
C {lab_pin.sym} 1020 1860 0 1 {name=l135 lab=signn3}
C {lab_pin.sym} 1020 1830 0 1 {name=l136 lab=vss}
C {devices/nfet.sym} 1500 1830 0 0 {name=NSIGNN3 model=nmos_lvt l=20n nfin=8}
T {8 fins: on when t4 = 1 (threshold up)} 1560 1820 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 1800 0 1 {name=l137 lab=signn3}
C {lab_pin.sym} 1480 1830 0 0 {name=l138 lab=t4}
C {lab_pin.sym} 1520 1860 0 1 {name=l139 lab=tail}
C {lab_pin.sym} 1520 1830 0 1 {name=l140 lab=vss}
C {devices/pfet.sym} 0 2030 0 0 {name=NINVP model=pmos_lvt l=20n nfin=1}
T {1 fin: static sign inverter} 60 2020 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 2000 0 1 {name=l141 lab=t4b}
C {lab_pin.sym} -20 2030 0 0 {name=l142 lab=t4}
C {lab_pin.sym} 20 2060 0 1 {name=l143 lab=vdd}
C {lab_pin.sym} 20 2030 0 1 {name=l144 lab=vdd}
C {devices/nfet.sym} 500 2030 0 0 {name=NINVN model=nmos_lvt l=20n nfin=1}
T {1 fin: static sign inverter} 560 2020 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 2000 0 1 {name=l145 lab=t4b}
C {lab_pin.sym} 480 2030 0 0 {name=l146 lab=t4}
C {lab_pin.sym} 520 2060 0 1 {name=l147 lab=vss}
C {lab_pin.sym} 520 2030 0 1 {name=l148 lab=vss}
T {SR LATCH} 0 2380 0 0 0.4 0.4 {}
C {devices/pfet.sym} 0 2460 0 0 {name=NSRPQA model=pmos_lvt l=20n nfin=2}
T {2 fins: set, q rises when an falls} 60 2450 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 2430 0 1 {name=l149 lab=q}
C {lab_pin.sym} -20 2460 0 0 {name=l150 lab=an}
C {lab_pin.sym} 20 2490 0 1 {name=l151 lab=vdd}
C {lab_pin.sym} 20 2460 0 1 {name=l152 lab=vdd}
C {devices/pfet.sym} 500 2460 0 0 {name=NSRPQB model=pmos_lvt l=20n nfin=2}
T {2 fins: NAND pull-up} 560 2450 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 2430 0 1 {name=l153 lab=q}
C {lab_pin.sym} 480 2460 0 0 {name=l154 lab=qb}
C {lab_pin.sym} 520 2490 0 1 {name=l155 lab=vdd}
C {lab_pin.sym} 520 2460 0 1 {name=l156 lab=vdd}
C {devices/nfet.sym} 1000 2460 0 0 {name=NSRNQA model=nmos_lvt l=20n nfin=2}
T {2 fins: late input next to the output} 1060 2450 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 2430 0 1 {name=l157 lab=q}
C {lab_pin.sym} 980 2460 0 0 {name=l158 lab=qb}
C {lab_pin.sym} 1020 2490 0 1 {name=l159 lab=srq}
C {lab_pin.sym} 1020 2460 0 1 {name=l160 lab=vss}
C {devices/nfet.sym} 1500 2460 0 0 {name=NSRNQB model=nmos_lvt l=20n nfin=2}
T {2 fins: NAND pull-down} 1560 2450 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 2430 0 1 {name=l161 lab=srq}
C {lab_pin.sym} 1480 2460 0 0 {name=l162 lab=an}
C {lab_pin.sym} 1520 2490 0 1 {name=l163 lab=vss}
C {lab_pin.sym} 1520 2460 0 1 {name=l164 lab=vss}
C {devices/pfet.sym} 0 2660 0 0 {name=NSRPBA model=pmos_lvt l=20n nfin=2}
T {2 fins: reset, qb rises when ap falls} 60 2650 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 2630 0 1 {name=l165 lab=qb}
C {lab_pin.sym} -20 2660 0 0 {name=l166 lab=ap}
C {lab_pin.sym} 20 2690 0 1 {name=l167 lab=vdd}
C {lab_pin.sym} 20 2660 0 1 {name=l168 lab=vdd}
C {devices/pfet.sym} 500 2660 0 0 {name=NSRPBB model=pmos_lvt l=20n nfin=2}
T {2 fins: NAND pull-up} 560 2650 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 2630 0 1 {name=l169 lab=qb}
C {lab_pin.sym} 480 2660 0 0 {name=l170 lab=q}
C {lab_pin.sym} 520 2690 0 1 {name=l171 lab=vdd}
C {lab_pin.sym} 520 2660 0 1 {name=l172 lab=vdd}
C {devices/nfet.sym} 1000 2660 0 0 {name=NSRNBA model=nmos_lvt l=20n nfin=2}
T {2 fins: late input next to the output} 1060 2650 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 2630 0 1 {name=l173 lab=qb}
C {lab_pin.sym} 980 2660 0 0 {name=l174 lab=q}
C {lab_pin.sym} 1020 2690 0 1 {name=l175 lab=srqb}
C {lab_pin.sym} 1020 2660 0 1 {name=l176 lab=vss}
C {devices/nfet.sym} 1500 2660 0 0 {name=NSRNBB model=nmos_lvt l=20n nfin=2}
T {2 fins: NAND pull-down} 1560 2650 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 2630 0 1 {name=l177 lab=srqb}
C {lab_pin.sym} 1480 2660 0 0 {name=l178 lab=ap}
C {lab_pin.sym} 1520 2690 0 1 {name=l179 lab=vss}
C {lab_pin.sym} 1520 2660 0 1 {name=l180 lab=vss}
T {WIRE CAPACITORS} 0 3010 0 0 0.4 0.4 {}
C {capa.sym} 0 3110 0 0 {name=CW1 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 0 3080 0 1 {name=l181 lab=an}
C {lab_pin.sym} 0 3140 0 1 {name=l182 lab=vss}
C {capa.sym} 120 3110 0 0 {name=CW2 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 120 3080 0 1 {name=l183 lab=ap}
C {lab_pin.sym} 120 3140 0 1 {name=l184 lab=vss}
C {capa.sym} 240 3110 0 0 {name=CW3 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 240 3080 0 1 {name=l185 lab=ck}
C {lab_pin.sym} 240 3140 0 1 {name=l186 lab=vss}
C {capa.sym} 360 3110 0 0 {name=CW4 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 360 3080 0 1 {name=l187 lab=in}
C {lab_pin.sym} 360 3140 0 1 {name=l188 lab=vss}
C {capa.sym} 480 3110 0 0 {name=CW5 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 480 3080 0 1 {name=l189 lab=ip}
C {lab_pin.sym} 480 3140 0 1 {name=l190 lab=vss}
C {capa.sym} 600 3110 0 0 {name=CW6 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 600 3080 0 1 {name=l191 lab=q}
C {lab_pin.sym} 600 3140 0 1 {name=l192 lab=vss}
C {capa.sym} 720 3110 0 0 {name=CW7 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 720 3080 0 1 {name=l193 lab=qb}
C {lab_pin.sym} 720 3140 0 1 {name=l194 lab=vss}
C {capa.sym} 840 3110 0 0 {name=CW8 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 840 3080 0 1 {name=l195 lab=signn0}
C {lab_pin.sym} 840 3140 0 1 {name=l196 lab=vss}
C {capa.sym} 960 3110 0 0 {name=CW9 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 960 3080 0 1 {name=l197 lab=signn1}
C {lab_pin.sym} 960 3140 0 1 {name=l198 lab=vss}
C {capa.sym} 1080 3110 0 0 {name=CW10 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 1080 3080 0 1 {name=l199 lab=signn2}
C {lab_pin.sym} 1080 3140 0 1 {name=l200 lab=vss}
C {capa.sym} 0 3250 0 0 {name=CW11 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 0 3220 0 1 {name=l201 lab=signn3}
C {lab_pin.sym} 0 3280 0 1 {name=l202 lab=vss}
C {capa.sym} 120 3250 0 0 {name=CW12 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 120 3220 0 1 {name=l203 lab=signp0}
C {lab_pin.sym} 120 3280 0 1 {name=l204 lab=vss}
C {capa.sym} 240 3250 0 0 {name=CW13 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 240 3220 0 1 {name=l205 lab=signp1}
C {lab_pin.sym} 240 3280 0 1 {name=l206 lab=vss}
C {capa.sym} 360 3250 0 0 {name=CW14 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 360 3220 0 1 {name=l207 lab=signp2}
C {lab_pin.sym} 360 3280 0 1 {name=l208 lab=vss}
C {capa.sym} 480 3250 0 0 {name=CW15 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 480 3220 0 1 {name=l209 lab=signp3}
C {lab_pin.sym} 480 3280 0 1 {name=l210 lab=vss}
C {capa.sym} 600 3250 0 0 {name=CW16 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 600 3220 0 1 {name=l211 lab=srq}
C {lab_pin.sym} 600 3280 0 1 {name=l212 lab=vss}
C {capa.sym} 720 3250 0 0 {name=CW17 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 720 3220 0 1 {name=l213 lab=srqb}
C {lab_pin.sym} 720 3280 0 1 {name=l214 lab=vss}
C {capa.sym} 840 3250 0 0 {name=CW18 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 840 3220 0 1 {name=l215 lab=t0}
C {lab_pin.sym} 840 3280 0 1 {name=l216 lab=vss}
C {capa.sym} 960 3250 0 0 {name=CW19 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 960 3220 0 1 {name=l217 lab=t1}
C {lab_pin.sym} 960 3280 0 1 {name=l218 lab=vss}
C {capa.sym} 1080 3250 0 0 {name=CW20 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 1080 3220 0 1 {name=l219 lab=t2}
C {lab_pin.sym} 1080 3280 0 1 {name=l220 lab=vss}
C {capa.sym} 0 3390 0 0 {name=CW21 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 0 3360 0 1 {name=l221 lab=t3}
C {lab_pin.sym} 0 3420 0 1 {name=l222 lab=vss}
C {capa.sym} 120 3390 0 0 {name=CW22 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 120 3360 0 1 {name=l223 lab=t4}
C {lab_pin.sym} 120 3420 0 1 {name=l224 lab=vss}
C {capa.sym} 240 3390 0 0 {name=CW23 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 240 3360 0 1 {name=l225 lab=t4b}
C {lab_pin.sym} 240 3420 0 1 {name=l226 lab=vss}
C {capa.sym} 360 3390 0 0 {name=CW24 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 360 3360 0 1 {name=l227 lab=tail}
C {lab_pin.sym} 360 3420 0 1 {name=l228 lab=vss}
C {capa.sym} 480 3390 0 0 {name=CW25 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 480 3360 0 1 {name=l229 lab=trimn0}
C {lab_pin.sym} 480 3420 0 1 {name=l230 lab=vss}
C {capa.sym} 600 3390 0 0 {name=CW26 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 600 3360 0 1 {name=l231 lab=trimn1}
C {lab_pin.sym} 600 3420 0 1 {name=l232 lab=vss}
C {capa.sym} 720 3390 0 0 {name=CW27 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 720 3360 0 1 {name=l233 lab=trimn2}
C {lab_pin.sym} 720 3420 0 1 {name=l234 lab=vss}
C {capa.sym} 840 3390 0 0 {name=CW28 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 840 3360 0 1 {name=l235 lab=trimn3}
C {lab_pin.sym} 840 3420 0 1 {name=l236 lab=vss}
C {capa.sym} 960 3390 0 0 {name=CW29 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 960 3360 0 1 {name=l237 lab=trimp0}
C {lab_pin.sym} 960 3420 0 1 {name=l238 lab=vss}
C {capa.sym} 1080 3390 0 0 {name=CW30 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 1080 3360 0 1 {name=l239 lab=trimp1}
C {lab_pin.sym} 1080 3420 0 1 {name=l240 lab=vss}
C {capa.sym} 0 3530 0 0 {name=CW31 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 0 3500 0 1 {name=l241 lab=trimp2}
C {lab_pin.sym} 0 3560 0 1 {name=l242 lab=vss}
C {capa.sym} 120 3530 0 0 {name=CW32 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 120 3500 0 1 {name=l243 lab=trimp3}
C {lab_pin.sym} 120 3560 0 1 {name=l244 lab=vss}
C {capa.sym} 240 3530 0 0 {name=CW33 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 240 3500 0 1 {name=l245 lab=xn}
C {lab_pin.sym} 240 3560 0 1 {name=l246 lab=vss}
C {capa.sym} 360 3530 0 0 {name=CW34 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 360 3500 0 1 {name=l247 lab=xp}
C {lab_pin.sym} 360 3560 0 1 {name=l248 lab=vss}
