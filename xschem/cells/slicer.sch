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
T {8 fins: input pair; 0.56 fF a side decided, 30 ps at 5 mV (tt)} 60 390 0 0 0.2 0.2 {}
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
T {8 fins: tail, fires on the rising edge of ck; evaluates both pairs} 1060 390 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 370 0 1 {name=l41 lab=tail}
C {lab_pin.sym} 980 400 0 0 {name=l42 lab=ck}
C {lab_pin.sym} 1020 430 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 1020 400 0 1 {name=l44 lab=vss}
T {OFFSET TRIM} 0 750 0 0 0.4 0.4 {}
C {devices/nfet.sym} 0 830 0 0 {name=NTRIMP model=nmos_lvt l=20n nfin=6}
T {6 fins: trim pair, 3/4 of the input pair: 5.8 mV at gn - gp is a 4.3 mV step} 60 820 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 800 0 1 {name=l45 lab=xp}
C {lab_pin.sym} -20 830 0 0 {name=l46 lab=gp}
C {lab_pin.sym} 20 860 0 1 {name=l47 lab=tail}
C {lab_pin.sym} 20 830 0 1 {name=l48 lab=vss}
C {devices/nfet.sym} 500 830 0 0 {name=NTRIMN model=nmos_lvt l=20n nfin=6}
T {6 fins: as NTRIMP} 560 820 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 800 0 1 {name=l49 lab=xn}
C {lab_pin.sym} 480 830 0 0 {name=l50 lab=gn}
C {lab_pin.sym} 520 860 0 1 {name=l51 lab=tail}
C {lab_pin.sym} 520 830 0 1 {name=l52 lab=vss}
C {devices/pfet.sym} 1000 830 0 0 {name=NREFP model=pmos_lvt l=20n nfin=2}
T {2 fins: shorted inverter, vref at the trip point, where the rxamp holds its output} 1060 820 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 800 0 1 {name=l53 lab=vref}
C {lab_pin.sym} 980 830 0 0 {name=l54 lab=vref}
C {lab_pin.sym} 1020 860 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 1020 830 0 1 {name=l56 lab=vdd}
C {devices/nfet.sym} 1500 830 0 0 {name=NREFN model=nmos_lvt l=20n nfin=2}
T {2 fins: as NREFP, 1:1 like the rxamp's devices} 1560 820 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 800 0 1 {name=l57 lab=vref}
C {lab_pin.sym} 1480 830 0 0 {name=l58 lab=vref}
C {lab_pin.sym} 1520 860 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 1520 830 0 1 {name=l60 lab=vss}
C {devices/pfet.sym} 0 1030 0 0 {name=NSIGNP model=pmos_lvt l=20n nfin=1}
T {1 fin: sign inverter, static} 60 1020 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1000 0 1 {name=l61 lab=t4b}
C {lab_pin.sym} -20 1030 0 0 {name=l62 lab=t4}
C {lab_pin.sym} 20 1060 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 20 1030 0 1 {name=l64 lab=vdd}
C {devices/nfet.sym} 500 1030 0 0 {name=NSIGNN model=nmos_lvt l=20n nfin=1}
T {1 fin: sign inverter, static} 560 1020 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 1000 0 1 {name=l65 lab=t4b}
C {lab_pin.sym} 480 1030 0 0 {name=l66 lab=t4}
C {lab_pin.sym} 520 1060 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 520 1030 0 1 {name=l68 lab=vss}
C {devices/pfet.sym} 1000 1030 0 0 {name=NUPPA0 model=pmos_lvt l=20n nfin=1}
T {1 fin: static, output resistance well under the 1280 k leg} 1060 1020 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 1000 0 1 {name=l69 lab=upb0}
C {lab_pin.sym} 980 1030 0 0 {name=l70 lab=t0}
C {lab_pin.sym} 1020 1060 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 1020 1030 0 1 {name=l72 lab=vdd}
C {devices/pfet.sym} 1500 1030 0 0 {name=NUPPB0 model=pmos_lvt l=20n nfin=1}
T {1 fin: NAND(t0, t4)} 1560 1020 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 1000 0 1 {name=l73 lab=upb0}
C {lab_pin.sym} 1480 1030 0 0 {name=l74 lab=t4}
C {lab_pin.sym} 1520 1060 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 1520 1030 0 1 {name=l76 lab=vdd}
C {devices/nfet.sym} 0 1230 0 0 {name=NUPNA0 model=nmos_lvt l=20n nfin=1}
T {1 fin: NAND(t0, t4)} 60 1220 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1200 0 1 {name=l77 lab=upb0}
C {lab_pin.sym} -20 1230 0 0 {name=l78 lab=t0}
C {lab_pin.sym} 20 1260 0 1 {name=l79 lab=upm0}
C {lab_pin.sym} 20 1230 0 1 {name=l80 lab=vss}
C {devices/nfet.sym} 500 1230 0 0 {name=NUPNB0 model=nmos_lvt l=20n nfin=1}
T {1 fin: NAND(t0, t4)} 560 1220 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 1200 0 1 {name=l81 lab=upm0}
C {lab_pin.sym} 480 1230 0 0 {name=l82 lab=t4}
C {lab_pin.sym} 520 1260 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 520 1230 0 1 {name=l84 lab=vss}
C {devices/pfet.sym} 1000 1230 0 0 {name=NUPIP0 model=pmos_lvt l=20n nfin=1}
T {1 fin: up0 = t0 and t4} 1060 1220 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 1200 0 1 {name=l85 lab=up0}
C {lab_pin.sym} 980 1230 0 0 {name=l86 lab=upb0}
C {lab_pin.sym} 1020 1260 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 1020 1230 0 1 {name=l88 lab=vdd}
C {devices/nfet.sym} 1500 1230 0 0 {name=NUPIN0 model=nmos_lvt l=20n nfin=1}
T {1 fin: up0 = t0 and t4} 1560 1220 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 1200 0 1 {name=l89 lab=up0}
C {lab_pin.sym} 1480 1230 0 0 {name=l90 lab=upb0}
C {lab_pin.sym} 1520 1260 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 1520 1230 0 1 {name=l92 lab=vss}
C {devices/pfet.sym} 0 1430 0 0 {name=NDNPA0 model=pmos_lvt l=20n nfin=1}
T {1 fin: NAND(t0, t4b)} 60 1420 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1400 0 1 {name=l93 lab=dnb0}
C {lab_pin.sym} -20 1430 0 0 {name=l94 lab=t0}
C {lab_pin.sym} 20 1460 0 1 {name=l95 lab=vdd}
C {lab_pin.sym} 20 1430 0 1 {name=l96 lab=vdd}
C {devices/pfet.sym} 500 1430 0 0 {name=NDNPB0 model=pmos_lvt l=20n nfin=1}
T {1 fin: NAND(t0, t4b)} 560 1420 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 1400 0 1 {name=l97 lab=dnb0}
C {lab_pin.sym} 480 1430 0 0 {name=l98 lab=t4b}
C {lab_pin.sym} 520 1460 0 1 {name=l99 lab=vdd}
C {lab_pin.sym} 520 1430 0 1 {name=l100 lab=vdd}
C {devices/nfet.sym} 1000 1430 0 0 {name=NDNNA0 model=nmos_lvt l=20n nfin=1}
T {1 fin: NAND(t0, t4b)} 1060 1420 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 1400 0 1 {name=l101 lab=dnb0}
C {lab_pin.sym} 980 1430 0 0 {name=l102 lab=t0}
C {lab_pin.sym} 1020 1460 0 1 {name=l103 lab=dnm0}
C {lab_pin.sym} 1020 1430 0 1 {name=l104 lab=vss}
C {devices/nfet.sym} 1500 1430 0 0 {name=NDNNB0 model=nmos_lvt l=20n nfin=1}
T {1 fin: NAND(t0, t4b)} 1560 1420 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 1400 0 1 {name=l105 lab=dnm0}
C {lab_pin.sym} 1480 1430 0 0 {name=l106 lab=t4b}
C {lab_pin.sym} 1520 1460 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 1520 1430 0 1 {name=l108 lab=vss}
C {devices/pfet.sym} 0 1630 0 0 {name=NDNIP0 model=pmos_lvt l=20n nfin=1}
T {1 fin: dn0 = t0 and not t4} 60 1620 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1600 0 1 {name=l109 lab=dn0}
C {lab_pin.sym} -20 1630 0 0 {name=l110 lab=dnb0}
C {lab_pin.sym} 20 1660 0 1 {name=l111 lab=vdd}
C {lab_pin.sym} 20 1630 0 1 {name=l112 lab=vdd}
C {devices/nfet.sym} 500 1630 0 0 {name=NDNIN0 model=nmos_lvt l=20n nfin=1}
T {1 fin: dn0 = t0 and not t4} 560 1620 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 1600 0 1 {name=l113 lab=dn0}
C {lab_pin.sym} 480 1630 0 0 {name=l114 lab=dnb0}
C {lab_pin.sym} 520 1660 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 520 1630 0 1 {name=l116 lab=vss}
C {devices/pfet.sym} 1000 1630 0 0 {name=NUPPA1 model=pmos_lvt l=20n nfin=1}
T {1 fin: static, output resistance well under the 640 k leg} 1060 1620 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 1600 0 1 {name=l117 lab=upb1}
C {lab_pin.sym} 980 1630 0 0 {name=l118 lab=t1}
C {lab_pin.sym} 1020 1660 0 1 {name=l119 lab=vdd}
C {lab_pin.sym} 1020 1630 0 1 {name=l120 lab=vdd}
C {devices/pfet.sym} 1500 1630 0 0 {name=NUPPB1 model=pmos_lvt l=20n nfin=1}
T {1 fin: NAND(t1, t4)} 1560 1620 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 1600 0 1 {name=l121 lab=upb1}
C {lab_pin.sym} 1480 1630 0 0 {name=l122 lab=t4}
C {lab_pin.sym} 1520 1660 0 1 {name=l123 lab=vdd}
C {lab_pin.sym} 1520 1630 0 1 {name=l124 lab=vdd}
C {devices/nfet.sym} 0 1830 0 0 {name=NUPNA1 model=nmos_lvt l=20n nfin=1}
T {1 fin: NAND(t1, t4)} 60 1820 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1800 0 1 {name=l125 lab=upb1}
C {lab_pin.sym} -20 1830 0 0 {name=l126 lab=t1}
C {lab_pin.sym} 20 1860 0 1 {name=l127 lab=upm1}
C {lab_pin.sym} 20 1830 0 1 {name=l128 lab=vss}
C {devices/nfet.sym} 500 1830 0 0 {name=NUPNB1 model=nmos_lvt l=20n nfin=1}
T {1 fin: NAND(t1, t4)} 560 1820 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 1800 0 1 {name=l129 lab=upm1}
C {lab_pin.sym} 480 1830 0 0 {name=l130 lab=t4}
C {lab_pin.sym} 520 1860 0 1 {name=l131 lab=vss}
C {lab_pin.sym} 520 1830 0 1 {name=l132 lab=vss}
C {devices/pfet.sym} 1000 1830 0 0 {name=NUPIP1 model=pmos_lvt l=20n nfin=1}
T {1 fin: up1 = t1 and t4} 1060 1820 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 1800 0 1 {name=l133 lab=up1}
C {lab_pin.sym} 980 1830 0 0 {name=l134 lab=upb1}
C {lab_pin.sym} 1020 1860 0 1 {name=l135 lab=vdd}
C {lab_pin.sym} 1020 1830 0 1 {name=l136 lab=vdd}
C {devices/nfet.sym} 1500 1830 0 0 {name=NUPIN1 model=nmos_lvt l=20n nfin=1}
T {1 fin: up1 = t1 and t4} 1560 1820 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 1800 0 1 {name=l137 lab=up1}
C {lab_pin.sym} 1480 1830 0 0 {name=l138 lab=upb1}
C {lab_pin.sym} 1520 1860 0 1 {name=l139 lab=vss}
C {lab_pin.sym} 1520 1830 0 1 {name=l140 lab=vss}
C {devices/pfet.sym} 0 2030 0 0 {name=NDNPA1 model=pmos_lvt l=20n nfin=1}
T {1 fin: NAND(t1, t4b)} 60 2020 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 2000 0 1 {name=l141 lab=dnb1}
C {lab_pin.sym} -20 2030 0 0 {name=l142 lab=t1}
C {lab_pin.sym} 20 2060 0 1 {name=l143 lab=vdd}
C {lab_pin.sym} 20 2030 0 1 {name=l144 lab=vdd}
C {devices/pfet.sym} 500 2030 0 0 {name=NDNPB1 model=pmos_lvt l=20n nfin=1}
T {1 fin: NAND(t1, t4b)} 560 2020 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 2000 0 1 {name=l145 lab=dnb1}
C {lab_pin.sym} 480 2030 0 0 {name=l146 lab=t4b}
C {lab_pin.sym} 520 2060 0 1 {name=l147 lab=vdd}
C {lab_pin.sym} 520 2030 0 1 {name=l148 lab=vdd}
C {devices/nfet.sym} 1000 2030 0 0 {name=NDNNA1 model=nmos_lvt l=20n nfin=1}
T {1 fin: NAND(t1, t4b)} 1060 2020 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 2000 0 1 {name=l149 lab=dnb1}
C {lab_pin.sym} 980 2030 0 0 {name=l150 lab=t1}
C {lab_pin.sym} 1020 2060 0 1 {name=l151 lab=dnm1}
C {lab_pin.sym} 1020 2030 0 1 {name=l152 lab=vss}
C {devices/nfet.sym} 1500 2030 0 0 {name=NDNNB1 model=nmos_lvt l=20n nfin=1}
T {1 fin: NAND(t1, t4b)} 1560 2020 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 2000 0 1 {name=l153 lab=dnm1}
C {lab_pin.sym} 1480 2030 0 0 {name=l154 lab=t4b}
C {lab_pin.sym} 1520 2060 0 1 {name=l155 lab=vss}
C {lab_pin.sym} 1520 2030 0 1 {name=l156 lab=vss}
C {devices/pfet.sym} 0 2230 0 0 {name=NDNIP1 model=pmos_lvt l=20n nfin=1}
T {1 fin: dn1 = t1 and not t4} 60 2220 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 2200 0 1 {name=l157 lab=dn1}
C {lab_pin.sym} -20 2230 0 0 {name=l158 lab=dnb1}
C {lab_pin.sym} 20 2260 0 1 {name=l159 lab=vdd}
C {lab_pin.sym} 20 2230 0 1 {name=l160 lab=vdd}
C {devices/nfet.sym} 500 2230 0 0 {name=NDNIN1 model=nmos_lvt l=20n nfin=1}
T {1 fin: dn1 = t1 and not t4} 560 2220 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 2200 0 1 {name=l161 lab=dn1}
C {lab_pin.sym} 480 2230 0 0 {name=l162 lab=dnb1}
C {lab_pin.sym} 520 2260 0 1 {name=l163 lab=vss}
C {lab_pin.sym} 520 2230 0 1 {name=l164 lab=vss}
C {devices/pfet.sym} 1000 2230 0 0 {name=NUPPA2 model=pmos_lvt l=20n nfin=2}
T {2 fins: static, output resistance well under the 320 k leg} 1060 2220 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 2200 0 1 {name=l165 lab=upb2}
C {lab_pin.sym} 980 2230 0 0 {name=l166 lab=t2}
C {lab_pin.sym} 1020 2260 0 1 {name=l167 lab=vdd}
C {lab_pin.sym} 1020 2230 0 1 {name=l168 lab=vdd}
C {devices/pfet.sym} 1500 2230 0 0 {name=NUPPB2 model=pmos_lvt l=20n nfin=2}
T {2 fins: NAND(t2, t4)} 1560 2220 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 2200 0 1 {name=l169 lab=upb2}
C {lab_pin.sym} 1480 2230 0 0 {name=l170 lab=t4}
C {lab_pin.sym} 1520 2260 0 1 {name=l171 lab=vdd}
C {lab_pin.sym} 1520 2230 0 1 {name=l172 lab=vdd}
C {devices/nfet.sym} 0 2430 0 0 {name=NUPNA2 model=nmos_lvt l=20n nfin=2}
T {2 fins: NAND(t2, t4)} 60 2420 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 2400 0 1 {name=l173 lab=upb2}
C {lab_pin.sym} -20 2430 0 0 {name=l174 lab=t2}
C {lab_pin.sym} 20 2460 0 1 {name=l175 lab=upm2}
C {lab_pin.sym} 20 2430 0 1 {name=l176 lab=vss}
C {devices/nfet.sym} 500 2430 0 0 {name=NUPNB2 model=nmos_lvt l=20n nfin=2}
T {2 fins: NAND(t2, t4)} 560 2420 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 2400 0 1 {name=l177 lab=upm2}
C {lab_pin.sym} 480 2430 0 0 {name=l178 lab=t4}
C {lab_pin.sym} 520 2460 0 1 {name=l179 lab=vss}
C {lab_pin.sym} 520 2430 0 1 {name=l180 lab=vss}
C {devices/pfet.sym} 1000 2430 0 0 {name=NUPIP2 model=pmos_lvt l=20n nfin=2}
T {2 fins: up2 = t2 and t4} 1060 2420 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 2400 0 1 {name=l181 lab=up2}
C {lab_pin.sym} 980 2430 0 0 {name=l182 lab=upb2}
C {lab_pin.sym} 1020 2460 0 1 {name=l183 lab=vdd}
C {lab_pin.sym} 1020 2430 0 1 {name=l184 lab=vdd}
C {devices/nfet.sym} 1500 2430 0 0 {name=NUPIN2 model=nmos_lvt l=20n nfin=2}
T {2 fins: up2 = t2 and t4} 1560 2420 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 2400 0 1 {name=l185 lab=up2}
C {lab_pin.sym} 1480 2430 0 0 {name=l186 lab=upb2}
C {lab_pin.sym} 1520 2460 0 1 {name=l187 lab=vss}
C {lab_pin.sym} 1520 2430 0 1 {name=l188 lab=vss}
C {devices/pfet.sym} 0 2630 0 0 {name=NDNPA2 model=pmos_lvt l=20n nfin=2}
T {2 fins: NAND(t2, t4b)} 60 2620 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 2600 0 1 {name=l189 lab=dnb2}
C {lab_pin.sym} -20 2630 0 0 {name=l190 lab=t2}
C {lab_pin.sym} 20 2660 0 1 {name=l191 lab=vdd}
C {lab_pin.sym} 20 2630 0 1 {name=l192 lab=vdd}
C {devices/pfet.sym} 500 2630 0 0 {name=NDNPB2 model=pmos_lvt l=20n nfin=2}
T {2 fins: NAND(t2, t4b)} 560 2620 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 2600 0 1 {name=l193 lab=dnb2}
C {lab_pin.sym} 480 2630 0 0 {name=l194 lab=t4b}
C {lab_pin.sym} 520 2660 0 1 {name=l195 lab=vdd}
C {lab_pin.sym} 520 2630 0 1 {name=l196 lab=vdd}
C {devices/nfet.sym} 1000 2630 0 0 {name=NDNNA2 model=nmos_lvt l=20n nfin=2}
T {2 fins: NAND(t2, t4b)} 1060 2620 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 2600 0 1 {name=l197 lab=dnb2}
C {lab_pin.sym} 980 2630 0 0 {name=l198 lab=t2}
C {lab_pin.sym} 1020 2660 0 1 {name=l199 lab=dnm2}
C {lab_pin.sym} 1020 2630 0 1 {name=l200 lab=vss}
C {devices/nfet.sym} 1500 2630 0 0 {name=NDNNB2 model=nmos_lvt l=20n nfin=2}
T {2 fins: NAND(t2, t4b)} 1560 2620 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 2600 0 1 {name=l201 lab=dnm2}
C {lab_pin.sym} 1480 2630 0 0 {name=l202 lab=t4b}
C {lab_pin.sym} 1520 2660 0 1 {name=l203 lab=vss}
C {lab_pin.sym} 1520 2630 0 1 {name=l204 lab=vss}
C {devices/pfet.sym} 0 2830 0 0 {name=NDNIP2 model=pmos_lvt l=20n nfin=2}
T {2 fins: dn2 = t2 and not t4} 60 2820 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 2800 0 1 {name=l205 lab=dn2}
C {lab_pin.sym} -20 2830 0 0 {name=l206 lab=dnb2}
C {lab_pin.sym} 20 2860 0 1 {name=l207 lab=vdd}
C {lab_pin.sym} 20 2830 0 1 {name=l208 lab=vdd}
C {devices/nfet.sym} 500 2830 0 0 {name=NDNIN2 model=nmos_lvt l=20n nfin=2}
T {2 fins: dn2 = t2 and not t4} 560 2820 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 2800 0 1 {name=l209 lab=dn2}
C {lab_pin.sym} 480 2830 0 0 {name=l210 lab=dnb2}
C {lab_pin.sym} 520 2860 0 1 {name=l211 lab=vss}
C {lab_pin.sym} 520 2830 0 1 {name=l212 lab=vss}
C {devices/pfet.sym} 1000 2830 0 0 {name=NUPPA3 model=pmos_lvt l=20n nfin=4}
T {4 fins: static, output resistance well under the 160 k leg} 1060 2820 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 2800 0 1 {name=l213 lab=upb3}
C {lab_pin.sym} 980 2830 0 0 {name=l214 lab=t3}
C {lab_pin.sym} 1020 2860 0 1 {name=l215 lab=vdd}
C {lab_pin.sym} 1020 2830 0 1 {name=l216 lab=vdd}
C {devices/pfet.sym} 1500 2830 0 0 {name=NUPPB3 model=pmos_lvt l=20n nfin=4}
T {4 fins: NAND(t3, t4)} 1560 2820 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 2800 0 1 {name=l217 lab=upb3}
C {lab_pin.sym} 1480 2830 0 0 {name=l218 lab=t4}
C {lab_pin.sym} 1520 2860 0 1 {name=l219 lab=vdd}
C {lab_pin.sym} 1520 2830 0 1 {name=l220 lab=vdd}
C {devices/nfet.sym} 0 3030 0 0 {name=NUPNA3 model=nmos_lvt l=20n nfin=4}
T {4 fins: NAND(t3, t4)} 60 3020 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 3000 0 1 {name=l221 lab=upb3}
C {lab_pin.sym} -20 3030 0 0 {name=l222 lab=t3}
C {lab_pin.sym} 20 3060 0 1 {name=l223 lab=upm3}
C {lab_pin.sym} 20 3030 0 1 {name=l224 lab=vss}
C {devices/nfet.sym} 500 3030 0 0 {name=NUPNB3 model=nmos_lvt l=20n nfin=4}
T {4 fins: NAND(t3, t4)} 560 3020 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 3000 0 1 {name=l225 lab=upm3}
C {lab_pin.sym} 480 3030 0 0 {name=l226 lab=t4}
C {lab_pin.sym} 520 3060 0 1 {name=l227 lab=vss}
C {lab_pin.sym} 520 3030 0 1 {name=l228 lab=vss}
C {devices/pfet.sym} 1000 3030 0 0 {name=NUPIP3 model=pmos_lvt l=20n nfin=4}
T {4 fins: up3 = t3 and t4} 1060 3020 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 3000 0 1 {name=l229 lab=up3}
C {lab_pin.sym} 980 3030 0 0 {name=l230 lab=upb3}
C {lab_pin.sym} 1020 3060 0 1 {name=l231 lab=vdd}
C {lab_pin.sym} 1020 3030 0 1 {name=l232 lab=vdd}
C {devices/nfet.sym} 1500 3030 0 0 {name=NUPIN3 model=nmos_lvt l=20n nfin=4}
T {4 fins: up3 = t3 and t4} 1560 3020 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 3000 0 1 {name=l233 lab=up3}
C {lab_pin.sym} 1480 3030 0 0 {name=l234 lab=upb3}
C {lab_pin.sym} 1520 3060 0 1 {name=l235 lab=vss}
C {lab_pin.sym} 1520 3030 0 1 {name=l236 lab=vss}
C {devices/pfet.sym} 0 3230 0 0 {name=NDNPA3 model=pmos_lvt l=20n nfin=4}
T {4 fins: NAND(t3, t4b)} 60 3220 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 3200 0 1 {name=l237 lab=dnb3}
C {lab_pin.sym} -20 3230 0 0 {name=l238 lab=t3}
C {lab_pin.sym} 20 3260 0 1 {name=l239 lab=vdd}
C {lab_pin.sym} 20 3230 0 1 {name=l240 lab=vdd}
C {devices/pfet.sym} 500 3230 0 0 {name=NDNPB3 model=pmos_lvt l=20n nfin=4}
T {4 fins: NAND(t3, t4b)} 560 3220 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 3200 0 1 {name=l241 lab=dnb3}
C {lab_pin.sym} 480 3230 0 0 {name=l242 lab=t4b}
C {lab_pin.sym} 520 3260 0 1 {name=l243 lab=vdd}
C {lab_pin.sym} 520 3230 0 1 {name=l244 lab=vdd}
C {devices/nfet.sym} 1000 3230 0 0 {name=NDNNA3 model=nmos_lvt l=20n nfin=4}
T {4 fins: NAND(t3, t4b)} 1060 3220 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 3200 0 1 {name=l245 lab=dnb3}
C {lab_pin.sym} 980 3230 0 0 {name=l246 lab=t3}
C {lab_pin.sym} 1020 3260 0 1 {name=l247 lab=dnm3}
C {lab_pin.sym} 1020 3230 0 1 {name=l248 lab=vss}
C {devices/nfet.sym} 1500 3230 0 0 {name=NDNNB3 model=nmos_lvt l=20n nfin=4}
T {4 fins: NAND(t3, t4b)} 1560 3220 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 3200 0 1 {name=l249 lab=dnm3}
C {lab_pin.sym} 1480 3230 0 0 {name=l250 lab=t4b}
C {lab_pin.sym} 1520 3260 0 1 {name=l251 lab=vss}
C {lab_pin.sym} 1520 3230 0 1 {name=l252 lab=vss}
C {devices/pfet.sym} 0 3430 0 0 {name=NDNIP3 model=pmos_lvt l=20n nfin=4}
T {4 fins: dn3 = t3 and not t4} 60 3420 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 3400 0 1 {name=l253 lab=dn3}
C {lab_pin.sym} -20 3430 0 0 {name=l254 lab=dnb3}
C {lab_pin.sym} 20 3460 0 1 {name=l255 lab=vdd}
C {lab_pin.sym} 20 3430 0 1 {name=l256 lab=vdd}
C {devices/nfet.sym} 500 3430 0 0 {name=NDNIN3 model=nmos_lvt l=20n nfin=4}
T {4 fins: dn3 = t3 and not t4} 560 3420 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 3400 0 1 {name=l257 lab=dn3}
C {lab_pin.sym} 480 3430 0 0 {name=l258 lab=dnb3}
C {lab_pin.sym} 520 3460 0 1 {name=l259 lab=vss}
C {lab_pin.sym} 520 3430 0 1 {name=l260 lab=vss}
T {TRIM DAC} 0 3780 0 0 0.4 0.4 {}
C {res.sym} 0 3880 0 0 {name=RGNU0 value="\{1280000*rscale\}" m=1}
T {1280 k: bit 0 leg, gn up when t0 and t4} 30 3870 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 3850 0 1 {name=l261 lab=gn}
C {lab_pin.sym} 0 3910 0 1 {name=l262 lab=up0}
C {res.sym} 400 3880 0 0 {name=RGND0 value="\{1280000*rscale\}" m=1}
T {1280 k: bit 0 leg, gn down when t0 and not t4} 430 3870 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 3850 0 1 {name=l263 lab=gn}
C {lab_pin.sym} 400 3910 0 1 {name=l264 lab=dnb0}
C {res.sym} 800 3880 0 0 {name=RGPU0 value="\{1280000*rscale\}" m=1}
T {1280 k: bit 0 leg, gp up when t0 and not t4} 830 3870 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 3850 0 1 {name=l265 lab=gp}
C {lab_pin.sym} 800 3910 0 1 {name=l266 lab=dn0}
C {res.sym} 1200 3880 0 0 {name=RGPD0 value="\{1280000*rscale\}" m=1}
T {1280 k: bit 0 leg, gp down when t0 and t4} 1230 3870 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 3850 0 1 {name=l267 lab=gp}
C {lab_pin.sym} 1200 3910 0 1 {name=l268 lab=upb0}
C {res.sym} 0 4040 0 0 {name=RGNU1 value="\{640000*rscale\}" m=1}
T {640 k: bit 1 leg, gn up when t1 and t4} 30 4030 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 4010 0 1 {name=l269 lab=gn}
C {lab_pin.sym} 0 4070 0 1 {name=l270 lab=up1}
C {res.sym} 400 4040 0 0 {name=RGND1 value="\{640000*rscale\}" m=1}
T {640 k: bit 1 leg, gn down when t1 and not t4} 430 4030 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 4010 0 1 {name=l271 lab=gn}
C {lab_pin.sym} 400 4070 0 1 {name=l272 lab=dnb1}
C {res.sym} 800 4040 0 0 {name=RGPU1 value="\{640000*rscale\}" m=1}
T {640 k: bit 1 leg, gp up when t1 and not t4} 830 4030 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 4010 0 1 {name=l273 lab=gp}
C {lab_pin.sym} 800 4070 0 1 {name=l274 lab=dn1}
C {res.sym} 1200 4040 0 0 {name=RGPD1 value="\{640000*rscale\}" m=1}
T {640 k: bit 1 leg, gp down when t1 and t4} 1230 4030 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 4010 0 1 {name=l275 lab=gp}
C {lab_pin.sym} 1200 4070 0 1 {name=l276 lab=upb1}
C {res.sym} 0 4200 0 0 {name=RGNU2 value="\{320000*rscale\}" m=1}
T {320 k: bit 2 leg, gn up when t2 and t4} 30 4190 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 4170 0 1 {name=l277 lab=gn}
C {lab_pin.sym} 0 4230 0 1 {name=l278 lab=up2}
C {res.sym} 400 4200 0 0 {name=RGND2 value="\{320000*rscale\}" m=1}
T {320 k: bit 2 leg, gn down when t2 and not t4} 430 4190 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 4170 0 1 {name=l279 lab=gn}
C {lab_pin.sym} 400 4230 0 1 {name=l280 lab=dnb2}
C {res.sym} 800 4200 0 0 {name=RGPU2 value="\{320000*rscale\}" m=1}
T {320 k: bit 2 leg, gp up when t2 and not t4} 830 4190 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 4170 0 1 {name=l281 lab=gp}
C {lab_pin.sym} 800 4230 0 1 {name=l282 lab=dn2}
C {res.sym} 1200 4200 0 0 {name=RGPD2 value="\{320000*rscale\}" m=1}
T {320 k: bit 2 leg, gp down when t2 and t4} 1230 4190 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 4170 0 1 {name=l283 lab=gp}
C {lab_pin.sym} 1200 4230 0 1 {name=l284 lab=upb2}
C {res.sym} 0 4360 0 0 {name=RGNU3 value="\{160000*rscale\}" m=1}
T {160 k: bit 3 leg, gn up when t3 and t4} 30 4350 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 4330 0 1 {name=l285 lab=gn}
C {lab_pin.sym} 0 4390 0 1 {name=l286 lab=up3}
C {res.sym} 400 4360 0 0 {name=RGND3 value="\{160000*rscale\}" m=1}
T {160 k: bit 3 leg, gn down when t3 and not t4} 430 4350 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 4330 0 1 {name=l287 lab=gn}
C {lab_pin.sym} 400 4390 0 1 {name=l288 lab=dnb3}
C {res.sym} 800 4360 0 0 {name=RGPU3 value="\{160000*rscale\}" m=1}
T {160 k: bit 3 leg, gp up when t3 and not t4} 830 4350 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 4330 0 1 {name=l289 lab=gp}
C {lab_pin.sym} 800 4390 0 1 {name=l290 lab=dn3}
C {res.sym} 1200 4360 0 0 {name=RGPD3 value="\{160000*rscale\}" m=1}
T {160 k: bit 3 leg, gp down when t3 and t4} 1230 4350 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 4330 0 1 {name=l291 lab=gp}
C {lab_pin.sym} 1200 4390 0 1 {name=l292 lab=upb3}
C {res.sym} 0 4520 0 0 {name=RREFP value="\{6100*rscale\}" m=1}
T {6100 ohm: holds gp at vref; with the legs it sets the step} 30 4510 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 4490 0 1 {name=l293 lab=gp}
C {lab_pin.sym} 0 4550 0 1 {name=l294 lab=vref}
C {res.sym} 400 4520 0 0 {name=RREFN value="\{6100*rscale\}" m=1}
T {6100 ohm: as RREFP} 430 4510 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 4490 0 1 {name=l295 lab=gn}
C {lab_pin.sym} 400 4550 0 1 {name=l296 lab=vref}
C {capa.sym} 0 4740 0 0 {name=CDEC1 value="\{8f*cscale\}" m=1}
T {8 fF: holds gp against kickback from the trim pair} 30 4730 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 4710 0 1 {name=l297 lab=gp}
C {lab_pin.sym} 0 4770 0 1 {name=l298 lab=vss}
C {capa.sym} 400 4740 0 0 {name=CDEC2 value="\{8f*cscale\}" m=1}
T {8 fF: holds gn against kickback from the trim pair} 430 4730 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 4710 0 1 {name=l299 lab=gn}
C {lab_pin.sym} 400 4770 0 1 {name=l300 lab=vss}
C {capa.sym} 800 4740 0 0 {name=CDEC3 value="\{8f*cscale\}" m=1}
T {8 fF: holds vref against kickback from the trim pair} 830 4730 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 4710 0 1 {name=l301 lab=vref}
C {lab_pin.sym} 800 4770 0 1 {name=l302 lab=vss}
T {SR LATCH} 0 4880 0 0 0.4 0.4 {}
C {devices/pfet.sym} 0 4960 0 0 {name=NBUFPP model=pmos_lvt l=20n nfin=2}
T {2 fins: an inverted, for the pull-down of qb} 60 4950 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 4930 0 1 {name=l303 lab=anb}
C {lab_pin.sym} -20 4960 0 0 {name=l304 lab=an}
C {lab_pin.sym} 20 4990 0 1 {name=l305 lab=vdd}
C {lab_pin.sym} 20 4960 0 1 {name=l306 lab=vdd}
C {devices/nfet.sym} 500 4960 0 0 {name=NBUFNP model=nmos_lvt l=20n nfin=2}
T {2 fins: as NBUFPP} 560 4950 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 4930 0 1 {name=l307 lab=anb}
C {lab_pin.sym} 480 4960 0 0 {name=l308 lab=an}
C {lab_pin.sym} 520 4990 0 1 {name=l309 lab=vss}
C {lab_pin.sym} 520 4960 0 1 {name=l310 lab=vss}
C {devices/pfet.sym} 1000 4960 0 0 {name=NBUFPN model=pmos_lvt l=20n nfin=2}
T {2 fins: ap inverted, for the pull-down of q} 1060 4950 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 4930 0 1 {name=l311 lab=apb}
C {lab_pin.sym} 980 4960 0 0 {name=l312 lab=ap}
C {lab_pin.sym} 1020 4990 0 1 {name=l313 lab=vdd}
C {lab_pin.sym} 1020 4960 0 1 {name=l314 lab=vdd}
C {devices/nfet.sym} 1500 4960 0 0 {name=NBUFNN model=nmos_lvt l=20n nfin=2}
T {2 fins: as NBUFPN} 1560 4950 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 4930 0 1 {name=l315 lab=apb}
C {lab_pin.sym} 1480 4960 0 0 {name=l316 lab=ap}
C {lab_pin.sym} 1520 4990 0 1 {name=l317 lab=vss}
C {lab_pin.sym} 1520 4960 0 1 {name=l318 lab=vss}
C {devices/pfet.sym} 0 5160 0 0 {name=NSETP model=pmos_lvt l=20n nfin=3}
T {3 fins: q up as soon as an falls} 60 5150 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 5130 0 1 {name=l319 lab=q}
C {lab_pin.sym} -20 5160 0 0 {name=l320 lab=an}
C {lab_pin.sym} 20 5190 0 1 {name=l321 lab=vdd}
C {lab_pin.sym} 20 5160 0 1 {name=l322 lab=vdd}
C {devices/nfet.sym} 500 5160 0 0 {name=NSETN model=nmos_lvt l=20n nfin=3}
T {3 fins: qb down when an falls} 560 5150 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 5130 0 1 {name=l323 lab=qb}
C {lab_pin.sym} 480 5160 0 0 {name=l324 lab=anb}
C {lab_pin.sym} 520 5190 0 1 {name=l325 lab=vss}
C {lab_pin.sym} 520 5160 0 1 {name=l326 lab=vss}
C {devices/pfet.sym} 1000 5160 0 0 {name=NRESP model=pmos_lvt l=20n nfin=3}
T {3 fins: qb up as soon as ap falls} 1060 5150 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 5130 0 1 {name=l327 lab=qb}
C {lab_pin.sym} 980 5160 0 0 {name=l328 lab=ap}
C {lab_pin.sym} 1020 5190 0 1 {name=l329 lab=vdd}
C {lab_pin.sym} 1020 5160 0 1 {name=l330 lab=vdd}
C {devices/nfet.sym} 1500 5160 0 0 {name=NRESN model=nmos_lvt l=20n nfin=3}
T {3 fins: q down when ap falls} 1560 5150 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 5130 0 1 {name=l331 lab=q}
C {lab_pin.sym} 1480 5160 0 0 {name=l332 lab=apb}
C {lab_pin.sym} 1520 5190 0 1 {name=l333 lab=vss}
C {lab_pin.sym} 1520 5160 0 1 {name=l334 lab=vss}
C {devices/pfet.sym} 0 5360 0 0 {name=NKEEPPQ model=pmos_lvt l=20n nfin=1}
T {1 fin: keeper, holds q while an and ap are reset} 60 5350 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 5330 0 1 {name=l335 lab=q}
C {lab_pin.sym} -20 5360 0 0 {name=l336 lab=qb}
C {lab_pin.sym} 20 5390 0 1 {name=l337 lab=vdd}
C {lab_pin.sym} 20 5360 0 1 {name=l338 lab=vdd}
C {devices/nfet.sym} 500 5360 0 0 {name=NKEEPNQ model=nmos_lvt l=20n nfin=1}
T {1 fin: keeper, weaker than the drivers} 560 5350 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 5330 0 1 {name=l339 lab=q}
C {lab_pin.sym} 480 5360 0 0 {name=l340 lab=qb}
C {lab_pin.sym} 520 5390 0 1 {name=l341 lab=vss}
C {lab_pin.sym} 520 5360 0 1 {name=l342 lab=vss}
C {devices/pfet.sym} 1000 5360 0 0 {name=NKEEPPB model=pmos_lvt l=20n nfin=1}
T {1 fin: keeper for qb} 1060 5350 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 5330 0 1 {name=l343 lab=qb}
C {lab_pin.sym} 980 5360 0 0 {name=l344 lab=q}
C {lab_pin.sym} 1020 5390 0 1 {name=l345 lab=vdd}
C {lab_pin.sym} 1020 5360 0 1 {name=l346 lab=vdd}
C {devices/nfet.sym} 1500 5360 0 0 {name=NKEEPNB model=nmos_lvt l=20n nfin=1}
T {1 fin: keeper for qb} 1560 5350 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 5330 0 1 {name=l347 lab=qb}
C {lab_pin.sym} 1480 5360 0 0 {name=l348 lab=q}
C {lab_pin.sym} 1520 5390 0 1 {name=l349 lab=vss}
C {lab_pin.sym} 1520 5360 0 1 {name=l350 lab=vss}
T {WIRE CAPACITORS} 0 5710 0 0 0.4 0.4 {}
C {capa.sym} 0 5810 0 0 {name=CW1 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 0 5780 0 1 {name=l351 lab=an}
C {lab_pin.sym} 0 5840 0 1 {name=l352 lab=vss}
C {capa.sym} 120 5810 0 0 {name=CW2 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 120 5780 0 1 {name=l353 lab=anb}
C {lab_pin.sym} 120 5840 0 1 {name=l354 lab=vss}
C {capa.sym} 240 5810 0 0 {name=CW3 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 240 5780 0 1 {name=l355 lab=ap}
C {lab_pin.sym} 240 5840 0 1 {name=l356 lab=vss}
C {capa.sym} 360 5810 0 0 {name=CW4 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 360 5780 0 1 {name=l357 lab=apb}
C {lab_pin.sym} 360 5840 0 1 {name=l358 lab=vss}
C {capa.sym} 480 5810 0 0 {name=CW5 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 480 5780 0 1 {name=l359 lab=ck}
C {lab_pin.sym} 480 5840 0 1 {name=l360 lab=vss}
C {capa.sym} 600 5810 0 0 {name=CW6 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 600 5780 0 1 {name=l361 lab=dn0}
C {lab_pin.sym} 600 5840 0 1 {name=l362 lab=vss}
C {capa.sym} 720 5810 0 0 {name=CW7 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 720 5780 0 1 {name=l363 lab=dn1}
C {lab_pin.sym} 720 5840 0 1 {name=l364 lab=vss}
C {capa.sym} 840 5810 0 0 {name=CW8 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 840 5780 0 1 {name=l365 lab=dn2}
C {lab_pin.sym} 840 5840 0 1 {name=l366 lab=vss}
C {capa.sym} 960 5810 0 0 {name=CW9 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 960 5780 0 1 {name=l367 lab=dn3}
C {lab_pin.sym} 960 5840 0 1 {name=l368 lab=vss}
C {capa.sym} 1080 5810 0 0 {name=CW10 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 1080 5780 0 1 {name=l369 lab=dnb0}
C {lab_pin.sym} 1080 5840 0 1 {name=l370 lab=vss}
C {capa.sym} 0 5950 0 0 {name=CW11 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 0 5920 0 1 {name=l371 lab=dnb1}
C {lab_pin.sym} 0 5980 0 1 {name=l372 lab=vss}
C {capa.sym} 120 5950 0 0 {name=CW12 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 120 5920 0 1 {name=l373 lab=dnb2}
C {lab_pin.sym} 120 5980 0 1 {name=l374 lab=vss}
C {capa.sym} 240 5950 0 0 {name=CW13 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 240 5920 0 1 {name=l375 lab=dnb3}
C {lab_pin.sym} 240 5980 0 1 {name=l376 lab=vss}
C {capa.sym} 360 5950 0 0 {name=CW14 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 360 5920 0 1 {name=l377 lab=dnm0}
C {lab_pin.sym} 360 5980 0 1 {name=l378 lab=vss}
C {capa.sym} 480 5950 0 0 {name=CW15 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 480 5920 0 1 {name=l379 lab=dnm1}
C {lab_pin.sym} 480 5980 0 1 {name=l380 lab=vss}
C {capa.sym} 600 5950 0 0 {name=CW16 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 600 5920 0 1 {name=l381 lab=dnm2}
C {lab_pin.sym} 600 5980 0 1 {name=l382 lab=vss}
C {capa.sym} 720 5950 0 0 {name=CW17 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 720 5920 0 1 {name=l383 lab=dnm3}
C {lab_pin.sym} 720 5980 0 1 {name=l384 lab=vss}
C {capa.sym} 840 5950 0 0 {name=CW18 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 840 5920 0 1 {name=l385 lab=gn}
C {lab_pin.sym} 840 5980 0 1 {name=l386 lab=vss}
C {capa.sym} 960 5950 0 0 {name=CW19 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 960 5920 0 1 {name=l387 lab=gp}
C {lab_pin.sym} 960 5980 0 1 {name=l388 lab=vss}
C {capa.sym} 1080 5950 0 0 {name=CW20 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 1080 5920 0 1 {name=l389 lab=in}
C {lab_pin.sym} 1080 5980 0 1 {name=l390 lab=vss}
C {capa.sym} 0 6090 0 0 {name=CW21 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 0 6060 0 1 {name=l391 lab=ip}
C {lab_pin.sym} 0 6120 0 1 {name=l392 lab=vss}
C {capa.sym} 120 6090 0 0 {name=CW22 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 120 6060 0 1 {name=l393 lab=q}
C {lab_pin.sym} 120 6120 0 1 {name=l394 lab=vss}
C {capa.sym} 240 6090 0 0 {name=CW23 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 240 6060 0 1 {name=l395 lab=qb}
C {lab_pin.sym} 240 6120 0 1 {name=l396 lab=vss}
C {capa.sym} 360 6090 0 0 {name=CW24 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 360 6060 0 1 {name=l397 lab=t0}
C {lab_pin.sym} 360 6120 0 1 {name=l398 lab=vss}
C {capa.sym} 480 6090 0 0 {name=CW25 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 480 6060 0 1 {name=l399 lab=t1}
C {lab_pin.sym} 480 6120 0 1 {name=l400 lab=vss}
C {capa.sym} 600 6090 0 0 {name=CW26 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 600 6060 0 1 {name=l401 lab=t2}
C {lab_pin.sym} 600 6120 0 1 {name=l402 lab=vss}
C {capa.sym} 720 6090 0 0 {name=CW27 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 720 6060 0 1 {name=l403 lab=t3}
C {lab_pin.sym} 720 6120 0 1 {name=l404 lab=vss}
C {capa.sym} 840 6090 0 0 {name=CW28 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 840 6060 0 1 {name=l405 lab=t4}
C {lab_pin.sym} 840 6120 0 1 {name=l406 lab=vss}
C {capa.sym} 960 6090 0 0 {name=CW29 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 960 6060 0 1 {name=l407 lab=t4b}
C {lab_pin.sym} 960 6120 0 1 {name=l408 lab=vss}
C {capa.sym} 1080 6090 0 0 {name=CW30 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 1080 6060 0 1 {name=l409 lab=tail}
C {lab_pin.sym} 1080 6120 0 1 {name=l410 lab=vss}
C {capa.sym} 0 6230 0 0 {name=CW31 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 0 6200 0 1 {name=l411 lab=up0}
C {lab_pin.sym} 0 6260 0 1 {name=l412 lab=vss}
C {capa.sym} 120 6230 0 0 {name=CW32 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 120 6200 0 1 {name=l413 lab=up1}
C {lab_pin.sym} 120 6260 0 1 {name=l414 lab=vss}
C {capa.sym} 240 6230 0 0 {name=CW33 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 240 6200 0 1 {name=l415 lab=up2}
C {lab_pin.sym} 240 6260 0 1 {name=l416 lab=vss}
C {capa.sym} 360 6230 0 0 {name=CW34 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 360 6200 0 1 {name=l417 lab=up3}
C {lab_pin.sym} 360 6260 0 1 {name=l418 lab=vss}
C {capa.sym} 480 6230 0 0 {name=CW35 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 480 6200 0 1 {name=l419 lab=upb0}
C {lab_pin.sym} 480 6260 0 1 {name=l420 lab=vss}
C {capa.sym} 600 6230 0 0 {name=CW36 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 600 6200 0 1 {name=l421 lab=upb1}
C {lab_pin.sym} 600 6260 0 1 {name=l422 lab=vss}
C {capa.sym} 720 6230 0 0 {name=CW37 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 720 6200 0 1 {name=l423 lab=upb2}
C {lab_pin.sym} 720 6260 0 1 {name=l424 lab=vss}
C {capa.sym} 840 6230 0 0 {name=CW38 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 840 6200 0 1 {name=l425 lab=upb3}
C {lab_pin.sym} 840 6260 0 1 {name=l426 lab=vss}
C {capa.sym} 960 6230 0 0 {name=CW39 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 960 6200 0 1 {name=l427 lab=upm0}
C {lab_pin.sym} 960 6260 0 1 {name=l428 lab=vss}
C {capa.sym} 1080 6230 0 0 {name=CW40 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 1080 6200 0 1 {name=l429 lab=upm1}
C {lab_pin.sym} 1080 6260 0 1 {name=l430 lab=vss}
C {capa.sym} 0 6370 0 0 {name=CW41 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 0 6340 0 1 {name=l431 lab=upm2}
C {lab_pin.sym} 0 6400 0 1 {name=l432 lab=vss}
C {capa.sym} 120 6370 0 0 {name=CW42 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 120 6340 0 1 {name=l433 lab=upm3}
C {lab_pin.sym} 120 6400 0 1 {name=l434 lab=vss}
C {capa.sym} 240 6370 0 0 {name=CW43 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 240 6340 0 1 {name=l435 lab=vref}
C {lab_pin.sym} 240 6400 0 1 {name=l436 lab=vss}
C {capa.sym} 360 6370 0 0 {name=CW44 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 360 6340 0 1 {name=l437 lab=xn}
C {lab_pin.sym} 360 6400 0 1 {name=l438 lab=vss}
C {capa.sym} 480 6370 0 0 {name=CW45 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 480 6340 0 1 {name=l439 lab=xp}
C {lab_pin.sym} 480 6400 0 1 {name=l440 lab=vss}
