v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {.param weight=1}
E {}
C {ipin.sym} -700 -400 0 0 {name=p1 lab=d}
C {ipin.sym} -700 -360 0 0 {name=p2 lab=zu}
C {ipin.sym} -700 -320 0 0 {name=p3 lab=zd}
C {ipin.sym} -700 -280 0 0 {name=p4 lab=mid}
C {opin.sym} -700 -240 0 0 {name=p5 lab=out}
C {iopin.sym} -700 -200 0 0 {name=p6 lab=vdd}
C {iopin.sym} -700 -160 0 0 {name=p7 lab=vss}
T {SST SEGMENT, ONE UNIT x weight (weight: binary bit weight from the parent; m= is not used, ngspice drops it on OSDI devices)} -700 -520 0 0 0.4 0.4 {}
T {mid = 1: half a holds up (zu), half b holds down (zd), whatever d is: 100 ohm up || 100 ohm down at the main's calibrated codes} -700 -480 0 0 0.4 0.4 {}
T {STATIC DECODE} -300 -300 0 0 0.4 0.4 {}
C {devices/pfet.sym} -300 -150 0 0 {name=N1 model=pmos_lvt l=20n nfin=\{1*weight\}}
C {lab_pin.sym} -280 -180 0 1 {name=l1 lab=zu_n}
C {lab_pin.sym} -320 -150 0 0 {name=l2 lab=zu}
C {lab_pin.sym} -280 -120 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} -280 -150 0 1 {name=l4 lab=vdd}
T {1 fin: static code decode} -360 -105 0 0 0.2 0.2 {}
C {devices/nfet.sym} -300 50 0 0 {name=N2 model=nmos_lvt l=20n nfin=\{1*weight\}}
C {lab_pin.sym} -280 20 0 1 {name=l5 lab=zu_n}
C {lab_pin.sym} -320 50 0 0 {name=l6 lab=zu}
C {lab_pin.sym} -280 80 0 1 {name=l7 lab=vss}
C {lab_pin.sym} -280 50 0 1 {name=l8 lab=vss}
T {1 fin: static code decode} -360 95 0 0 0.2 0.2 {}
C {devices/pfet.sym} -100 -150 0 0 {name=N3 model=pmos_lvt l=20n nfin=\{1*weight\}}
C {lab_pin.sym} -80 -180 0 1 {name=l9 lab=zd_n}
C {lab_pin.sym} -120 -150 0 0 {name=l10 lab=zd}
C {lab_pin.sym} -80 -120 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} -80 -150 0 1 {name=l12 lab=vdd}
T {1 fin: static code decode} -160 -105 0 0 0.2 0.2 {}
C {devices/nfet.sym} -100 50 0 0 {name=N4 model=nmos_lvt l=20n nfin=\{1*weight\}}
C {lab_pin.sym} -80 20 0 1 {name=l13 lab=zd_n}
C {lab_pin.sym} -120 50 0 0 {name=l14 lab=zd}
C {lab_pin.sym} -80 80 0 1 {name=l15 lab=vss}
C {lab_pin.sym} -80 50 0 1 {name=l16 lab=vss}
T {1 fin: static code decode} -160 95 0 0 0.2 0.2 {}
C {devices/pfet.sym} 100 -150 0 0 {name=N5 model=pmos_lvt l=20n nfin=\{1*weight\}}
C {lab_pin.sym} 120 -180 0 1 {name=l17 lab=mid_n}
C {lab_pin.sym} 80 -150 0 0 {name=l18 lab=mid}
C {lab_pin.sym} 120 -120 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 120 -150 0 1 {name=l20 lab=vdd}
T {1 fin: static code decode} 40 -105 0 0 0.2 0.2 {}
C {devices/nfet.sym} 100 50 0 0 {name=N6 model=nmos_lvt l=20n nfin=\{1*weight\}}
C {lab_pin.sym} 120 20 0 1 {name=l21 lab=mid_n}
C {lab_pin.sym} 80 50 0 0 {name=l22 lab=mid}
C {lab_pin.sym} 120 80 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 120 50 0 1 {name=l24 lab=vss}
T {1 fin: static code decode} 40 95 0 0 0.2 0.2 {}
C {devices/pfet.sym} 400 -150 0 0 {name=N7 model=pmos_lvt l=20n nfin=\{1*weight\}}
C {lab_pin.sym} 420 -180 0 1 {name=l25 lab=stack_up_en}
C {lab_pin.sym} 380 -150 0 0 {name=l26 lab=zu_n}
C {lab_pin.sym} 420 -120 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 420 -150 0 1 {name=l28 lab=vdd}
T {1 fin: static code decode} 340 -105 0 0 0.2 0.2 {}
C {devices/pfet.sym} 400 0 0 0 {name=N8 model=pmos_lvt l=20n nfin=\{1*weight\}}
C {lab_pin.sym} 420 -30 0 1 {name=l29 lab=up_en}
C {lab_pin.sym} 380 0 0 0 {name=l30 lab=mid}
C {lab_pin.sym} 420 30 0 1 {name=l31 lab=stack_up_en}
C {lab_pin.sym} 420 0 0 1 {name=l32 lab=vdd}
T {up_en = zu and not mid} 340 45 0 0 0.2 0.2 {}
C {devices/nfet.sym} 400 150 0 0 {name=N9 model=nmos_lvt l=20n nfin=\{1*weight\}}
C {lab_pin.sym} 420 120 0 1 {name=l33 lab=up_en}
C {lab_pin.sym} 380 150 0 0 {name=l34 lab=zu_n}
C {lab_pin.sym} 420 180 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 420 150 0 1 {name=l36 lab=vss}
T {1 fin: static code decode} 340 195 0 0 0.2 0.2 {}
C {devices/nfet.sym} 600 150 0 0 {name=N10 model=nmos_lvt l=20n nfin=\{1*weight\}}
C {lab_pin.sym} 620 120 0 1 {name=l37 lab=up_en}
C {lab_pin.sym} 580 150 0 0 {name=l38 lab=mid}
C {lab_pin.sym} 620 180 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 620 150 0 1 {name=l40 lab=vss}
T {1 fin: static code decode} 540 195 0 0 0.2 0.2 {}
C {devices/pfet.sym} 900 -150 0 0 {name=N11 model=pmos_lvt l=20n nfin=\{1*weight\}}
C {lab_pin.sym} 920 -180 0 1 {name=l41 lab=down_en_n}
C {lab_pin.sym} 880 -150 0 0 {name=l42 lab=zd}
C {lab_pin.sym} 920 -120 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 920 -150 0 1 {name=l44 lab=vdd}
T {1 fin: static code decode} 840 -105 0 0 0.2 0.2 {}
C {devices/pfet.sym} 1100 -150 0 0 {name=N12 model=pmos_lvt l=20n nfin=\{1*weight\}}
C {lab_pin.sym} 1120 -180 0 1 {name=l45 lab=down_en_n}
C {lab_pin.sym} 1080 -150 0 0 {name=l46 lab=mid_n}
C {lab_pin.sym} 1120 -120 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 1120 -150 0 1 {name=l48 lab=vdd}
T {1 fin: static code decode} 1040 -105 0 0 0.2 0.2 {}
C {devices/nfet.sym} 900 0 0 0 {name=N13 model=nmos_lvt l=20n nfin=\{1*weight\}}
C {lab_pin.sym} 920 -30 0 1 {name=l49 lab=down_en_n}
C {lab_pin.sym} 880 0 0 0 {name=l50 lab=zd}
C {lab_pin.sym} 920 30 0 1 {name=l51 lab=stack_down_en}
C {lab_pin.sym} 920 0 0 1 {name=l52 lab=vss}
T {down_en_n = not (zd and not mid)} 840 45 0 0 0.2 0.2 {}
C {devices/nfet.sym} 900 150 0 0 {name=N14 model=nmos_lvt l=20n nfin=\{1*weight\}}
C {lab_pin.sym} 920 120 0 1 {name=l53 lab=stack_down_en}
C {lab_pin.sym} 880 150 0 0 {name=l54 lab=mid_n}
C {lab_pin.sym} 920 180 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 920 150 0 1 {name=l56 lab=vss}
T {1 fin: static code decode} 840 195 0 0 0.2 0.2 {}
C {devices/pfet.sym} 1400 -150 0 0 {name=N15 model=pmos_lvt l=20n nfin=\{1*weight\}}
C {lab_pin.sym} 1420 -180 0 1 {name=l57 lab=hold_up_n}
C {lab_pin.sym} 1380 -150 0 0 {name=l58 lab=zu}
C {lab_pin.sym} 1420 -120 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 1420 -150 0 1 {name=l60 lab=vdd}
T {1 fin: static code decode} 1340 -105 0 0 0.2 0.2 {}
C {devices/pfet.sym} 1600 -150 0 0 {name=N16 model=pmos_lvt l=20n nfin=\{1*weight\}}
C {lab_pin.sym} 1620 -180 0 1 {name=l61 lab=hold_up_n}
C {lab_pin.sym} 1580 -150 0 0 {name=l62 lab=mid}
C {lab_pin.sym} 1620 -120 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 1620 -150 0 1 {name=l64 lab=vdd}
T {1 fin: static code decode} 1540 -105 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1400 0 0 0 {name=N17 model=nmos_lvt l=20n nfin=\{1*weight\}}
C {lab_pin.sym} 1420 -30 0 1 {name=l65 lab=hold_up_n}
C {lab_pin.sym} 1380 0 0 0 {name=l66 lab=zu}
C {lab_pin.sym} 1420 30 0 1 {name=l67 lab=stack_hold_up}
C {lab_pin.sym} 1420 0 0 1 {name=l68 lab=vss}
T {hold_up_n = not (zu and mid)} 1340 45 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1400 150 0 0 {name=N18 model=nmos_lvt l=20n nfin=\{1*weight\}}
C {lab_pin.sym} 1420 120 0 1 {name=l69 lab=stack_hold_up}
C {lab_pin.sym} 1380 150 0 0 {name=l70 lab=mid}
C {lab_pin.sym} 1420 180 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 1420 150 0 1 {name=l72 lab=vss}
T {1 fin: static code decode} 1340 195 0 0 0.2 0.2 {}
C {devices/pfet.sym} 1900 -150 0 0 {name=N19 model=pmos_lvt l=20n nfin=\{1*weight\}}
C {lab_pin.sym} 1920 -180 0 1 {name=l73 lab=stack_hold_down}
C {lab_pin.sym} 1880 -150 0 0 {name=l74 lab=zd_n}
C {lab_pin.sym} 1920 -120 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 1920 -150 0 1 {name=l76 lab=vdd}
T {1 fin: static code decode} 1840 -105 0 0 0.2 0.2 {}
C {devices/pfet.sym} 1900 0 0 0 {name=N20 model=pmos_lvt l=20n nfin=\{1*weight\}}
C {lab_pin.sym} 1920 -30 0 1 {name=l77 lab=hold_down}
C {lab_pin.sym} 1880 0 0 0 {name=l78 lab=mid_n}
C {lab_pin.sym} 1920 30 0 1 {name=l79 lab=stack_hold_down}
C {lab_pin.sym} 1920 0 0 1 {name=l80 lab=vdd}
T {hold_down = zd and mid} 1840 45 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1900 150 0 0 {name=N21 model=nmos_lvt l=20n nfin=\{1*weight\}}
C {lab_pin.sym} 1920 120 0 1 {name=l81 lab=hold_down}
C {lab_pin.sym} 1880 150 0 0 {name=l82 lab=zd_n}
C {lab_pin.sym} 1920 180 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 1920 150 0 1 {name=l84 lab=vss}
T {1 fin: static code decode} 1840 195 0 0 0.2 0.2 {}
C {devices/nfet.sym} 2100 150 0 0 {name=N22 model=nmos_lvt l=20n nfin=\{1*weight\}}
C {lab_pin.sym} 2120 120 0 1 {name=l85 lab=hold_down}
C {lab_pin.sym} 2080 150 0 0 {name=l86 lab=mid_n}
C {lab_pin.sym} 2120 180 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 2120 150 0 1 {name=l88 lab=vss}
T {1 fin: static code decode} 2040 195 0 0 0.2 0.2 {}
T {PREDRIVER (d path, one stage; the enable sits at the rail side of each stack)} -300 350 0 0 0.4 0.4 {}
C {devices/pfet.sym} -300 500 0 0 {name=N23 model=pmos_lvt l=20n nfin=\{1*weight\}}
C {lab_pin.sym} -280 470 0 1 {name=l89 lab=pull_up_n}
C {lab_pin.sym} -320 500 0 0 {name=l90 lab=d}
C {lab_pin.sym} -280 530 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} -280 500 0 1 {name=l92 lab=vdd}
T {1 fin: d input kept small, y drives 155 units} -360 545 0 0 0.2 0.2 {}
C {devices/pfet.sym} -100 500 0 0 {name=N24 model=pmos_lvt l=20n nfin=\{1*weight\}}
C {lab_pin.sym} -80 470 0 1 {name=l93 lab=pull_up_n}
C {lab_pin.sym} -120 500 0 0 {name=l94 lab=up_en}
C {lab_pin.sym} -80 530 0 1 {name=l95 lab=vdd}
C {lab_pin.sym} -80 500 0 1 {name=l96 lab=vdd}
T {1 fin: holds pull_up_n high when off} -160 545 0 0 0.2 0.2 {}
C {devices/nfet.sym} -300 650 0 0 {name=N25 model=nmos_lvt l=20n nfin=\{1*weight\}}
C {lab_pin.sym} -280 620 0 1 {name=l97 lab=pull_up_n}
C {lab_pin.sym} -320 650 0 0 {name=l98 lab=d}
C {lab_pin.sym} -280 680 0 1 {name=l99 lab=stack_pull_up}
C {lab_pin.sym} -280 650 0 1 {name=l100 lab=vss}
T {1 fin: d input kept small} -360 695 0 0 0.2 0.2 {}
C {devices/nfet.sym} -300 800 0 0 {name=N26 model=nmos_lvt l=20n nfin=\{2*weight\}}
C {lab_pin.sym} -280 770 0 1 {name=l101 lab=stack_pull_up}
C {lab_pin.sym} -320 800 0 0 {name=l102 lab=up_en}
C {lab_pin.sym} -280 830 0 1 {name=l103 lab=vss}
C {lab_pin.sym} -280 800 0 1 {name=l104 lab=vss}
T {2 fins: static, speeds the pull-up turn-on so that pad rise and fall delays match (1 fin: pad duty 2 ps below y duty)} -360 845 0 0 0.2 0.2 {}
C {devices/pfet.sym} 400 500 0 0 {name=N27 model=pmos_lvt l=20n nfin=\{2*weight\}}
C {lab_pin.sym} 420 470 0 1 {name=l105 lab=stack_pull_down}
C {lab_pin.sym} 380 500 0 0 {name=l106 lab=down_en_n}
C {lab_pin.sym} 420 530 0 1 {name=l107 lab=vdd}
C {lab_pin.sym} 420 500 0 1 {name=l108 lab=vdd}
T {2 fins: static, with N28 sets the pull-down turn-on} 340 545 0 0 0.2 0.2 {}
C {devices/pfet.sym} 400 650 0 0 {name=N28 model=pmos_lvt l=20n nfin=\{2*weight\}}
C {lab_pin.sym} 420 620 0 1 {name=l109 lab=pull_down}
C {lab_pin.sym} 380 650 0 0 {name=l110 lab=d}
C {lab_pin.sym} 420 680 0 1 {name=l111 lab=stack_pull_down}
C {lab_pin.sym} 420 650 0 1 {name=l112 lab=vdd}
T {2 fins: series pair, pull_down rise in step with pull_up_n fall} 340 695 0 0 0.2 0.2 {}
C {devices/nfet.sym} 400 800 0 0 {name=N29 model=nmos_lvt l=20n nfin=\{1*weight\}}
C {lab_pin.sym} 420 770 0 1 {name=l113 lab=pull_down}
C {lab_pin.sym} 380 800 0 0 {name=l114 lab=d}
C {lab_pin.sym} 420 830 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 420 800 0 1 {name=l116 lab=vss}
T {1 fin: d input kept small} 340 845 0 0 0.2 0.2 {}
C {devices/nfet.sym} 600 800 0 0 {name=N30 model=nmos_lvt l=20n nfin=\{1*weight\}}
C {lab_pin.sym} 620 770 0 1 {name=l117 lab=pull_down}
C {lab_pin.sym} 580 800 0 0 {name=l118 lab=down_en_n}
C {lab_pin.sym} 620 830 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 620 800 0 1 {name=l120 lab=vss}
T {1 fin: holds pull_down low when off} 540 845 0 0 0.2 0.2 {}
T {OUTPUT: two half legs, each (device + 7 kohm)/weight; a unit is 4.8 kohm at tt, main 50 ohm at 4 x 24 units} 1000 350 0 0 0.4 0.4 {}
C {devices/pfet.sym} 1000 500 0 0 {name=N31 model=pmos_lvt l=20n nfin=\{3*weight\}}
C {lab_pin.sym} 1020 470 0 1 {name=l121 lab=leg_a}
C {lab_pin.sym} 980 500 0 0 {name=l122 lab=pull_up_n}
C {lab_pin.sym} 1020 530 0 1 {name=l123 lab=vdd}
C {lab_pin.sym} 1020 500 0 1 {name=l124 lab=vdd}
T {3 fins: 2.5 kohm, a quarter of the half leg at tt, so the code spans 20-30 over the corners} 940 545 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1000 700 0 0 {name=N32 model=nmos_lvt l=20n nfin=\{2*weight\}}
C {lab_pin.sym} 1020 670 0 1 {name=l125 lab=leg_a}
C {lab_pin.sym} 980 700 0 0 {name=l126 lab=pull_down}
C {lab_pin.sym} 1020 730 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 1020 700 0 1 {name=l128 lab=vss}
T {2 fins: 2.7 kohm, as the pull-up} 940 745 0 0 0.2 0.2 {}
C {devices/pfet.sym} 1200 500 0 0 {name=N33 model=pmos_lvt l=20n nfin=\{3*weight\}}
C {lab_pin.sym} 1220 470 0 1 {name=l129 lab=leg_a}
C {lab_pin.sym} 1180 500 0 0 {name=l130 lab=hold_up_n}
C {lab_pin.sym} 1220 530 0 1 {name=l131 lab=vdd}
C {lab_pin.sym} 1220 500 0 1 {name=l132 lab=vdd}
T {3 fins: as N31, holds half a up in mid} 1140 545 0 0 0.2 0.2 {}
C {devices/pfet.sym} 1450 500 0 0 {name=N34 model=pmos_lvt l=20n nfin=\{3*weight\}}
C {lab_pin.sym} 1470 470 0 1 {name=l133 lab=leg_b}
C {lab_pin.sym} 1430 500 0 0 {name=l134 lab=pull_up_n}
C {lab_pin.sym} 1470 530 0 1 {name=l135 lab=vdd}
C {lab_pin.sym} 1470 500 0 1 {name=l136 lab=vdd}
T {3 fins: 2.5 kohm, a quarter of the half leg at tt, so the code spans 20-30 over the corners} 1390 545 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1450 700 0 0 {name=N35 model=nmos_lvt l=20n nfin=\{2*weight\}}
C {lab_pin.sym} 1470 670 0 1 {name=l137 lab=leg_b}
C {lab_pin.sym} 1430 700 0 0 {name=l138 lab=pull_down}
C {lab_pin.sym} 1470 730 0 1 {name=l139 lab=vss}
C {lab_pin.sym} 1470 700 0 1 {name=l140 lab=vss}
T {2 fins: 2.7 kohm, as the pull-up} 1390 745 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1650 700 0 0 {name=N36 model=nmos_lvt l=20n nfin=\{2*weight\}}
C {lab_pin.sym} 1670 670 0 1 {name=l141 lab=leg_b}
C {lab_pin.sym} 1630 700 0 0 {name=l142 lab=hold_down}
C {lab_pin.sym} 1670 730 0 1 {name=l143 lab=vss}
C {lab_pin.sym} 1670 700 0 1 {name=l144 lab=vss}
T {2 fins: as N35, holds half b down in mid} 1590 745 0 0 0.2 0.2 {}
C {res.sym} 1900 600 0 0 {name=R1 value="\{7000*rscale/weight\}" m=1}
C {lab_pin.sym} 1900 570 0 1 {name=l145 lab=leg_a}
C {lab_pin.sym} 1900 630 0 1 {name=l146 lab=out}
T {7 kohm/weight: 74 % of the half leg, so the code span stays within 5 bits over the corners} 1840 645 0 0 0.2 0.2 {}
C {res.sym} 2150 600 0 0 {name=R2 value="\{7000*rscale/weight\}" m=1}
C {lab_pin.sym} 2150 570 0 1 {name=l147 lab=leg_b}
C {lab_pin.sym} 2150 630 0 1 {name=l148 lab=out}
T {7 kohm/weight: 74 % of the half leg, so the code span stays within 5 bits over the corners} 2090 645 0 0 0.2 0.2 {}
T {WIRE LOADS (cwire on every net but the supplies, times weight)} -300 1000 0 0 0.4 0.4 {}
C {capa.sym} -300 1150 0 0 {name=C1 value="\{cwire*cscale*weight\}" m=1}
C {lab_pin.sym} -300 1120 0 1 {name=l149 lab=d}
C {lab_pin.sym} -300 1180 0 1 {name=l150 lab=vss}
C {capa.sym} -150 1150 0 0 {name=C2 value="\{cwire*cscale*weight\}" m=1}
C {lab_pin.sym} -150 1120 0 1 {name=l151 lab=zu}
C {lab_pin.sym} -150 1180 0 1 {name=l152 lab=vss}
C {capa.sym} 0 1150 0 0 {name=C3 value="\{cwire*cscale*weight\}" m=1}
C {lab_pin.sym} 0 1120 0 1 {name=l153 lab=zd}
C {lab_pin.sym} 0 1180 0 1 {name=l154 lab=vss}
C {capa.sym} 150 1150 0 0 {name=C4 value="\{cwire*cscale*weight\}" m=1}
C {lab_pin.sym} 150 1120 0 1 {name=l155 lab=mid}
C {lab_pin.sym} 150 1180 0 1 {name=l156 lab=vss}
C {capa.sym} 300 1150 0 0 {name=C5 value="\{cwire*cscale*weight\}" m=1}
C {lab_pin.sym} 300 1120 0 1 {name=l157 lab=out}
C {lab_pin.sym} 300 1180 0 1 {name=l158 lab=vss}
C {capa.sym} 450 1150 0 0 {name=C6 value="\{cwire*cscale*weight\}" m=1}
C {lab_pin.sym} 450 1120 0 1 {name=l159 lab=zu_n}
C {lab_pin.sym} 450 1180 0 1 {name=l160 lab=vss}
C {capa.sym} 600 1150 0 0 {name=C7 value="\{cwire*cscale*weight\}" m=1}
C {lab_pin.sym} 600 1120 0 1 {name=l161 lab=zd_n}
C {lab_pin.sym} 600 1180 0 1 {name=l162 lab=vss}
C {capa.sym} 750 1150 0 0 {name=C8 value="\{cwire*cscale*weight\}" m=1}
C {lab_pin.sym} 750 1120 0 1 {name=l163 lab=mid_n}
C {lab_pin.sym} 750 1180 0 1 {name=l164 lab=vss}
C {capa.sym} 900 1150 0 0 {name=C9 value="\{cwire*cscale*weight\}" m=1}
C {lab_pin.sym} 900 1120 0 1 {name=l165 lab=up_en}
C {lab_pin.sym} 900 1180 0 1 {name=l166 lab=vss}
C {capa.sym} 1050 1150 0 0 {name=C10 value="\{cwire*cscale*weight\}" m=1}
C {lab_pin.sym} 1050 1120 0 1 {name=l167 lab=stack_up_en}
C {lab_pin.sym} 1050 1180 0 1 {name=l168 lab=vss}
C {capa.sym} 1200 1150 0 0 {name=C11 value="\{cwire*cscale*weight\}" m=1}
C {lab_pin.sym} 1200 1120 0 1 {name=l169 lab=down_en_n}
C {lab_pin.sym} 1200 1180 0 1 {name=l170 lab=vss}
C {capa.sym} -300 1300 0 0 {name=C12 value="\{cwire*cscale*weight\}" m=1}
C {lab_pin.sym} -300 1270 0 1 {name=l171 lab=stack_down_en}
C {lab_pin.sym} -300 1330 0 1 {name=l172 lab=vss}
C {capa.sym} -150 1300 0 0 {name=C13 value="\{cwire*cscale*weight\}" m=1}
C {lab_pin.sym} -150 1270 0 1 {name=l173 lab=hold_up_n}
C {lab_pin.sym} -150 1330 0 1 {name=l174 lab=vss}
C {capa.sym} 0 1300 0 0 {name=C14 value="\{cwire*cscale*weight\}" m=1}
C {lab_pin.sym} 0 1270 0 1 {name=l175 lab=stack_hold_up}
C {lab_pin.sym} 0 1330 0 1 {name=l176 lab=vss}
C {capa.sym} 150 1300 0 0 {name=C15 value="\{cwire*cscale*weight\}" m=1}
C {lab_pin.sym} 150 1270 0 1 {name=l177 lab=hold_down}
C {lab_pin.sym} 150 1330 0 1 {name=l178 lab=vss}
C {capa.sym} 300 1300 0 0 {name=C16 value="\{cwire*cscale*weight\}" m=1}
C {lab_pin.sym} 300 1270 0 1 {name=l179 lab=stack_hold_down}
C {lab_pin.sym} 300 1330 0 1 {name=l180 lab=vss}
C {capa.sym} 450 1300 0 0 {name=C17 value="\{cwire*cscale*weight\}" m=1}
C {lab_pin.sym} 450 1270 0 1 {name=l181 lab=pull_up_n}
C {lab_pin.sym} 450 1330 0 1 {name=l182 lab=vss}
C {capa.sym} 600 1300 0 0 {name=C18 value="\{cwire*cscale*weight\}" m=1}
C {lab_pin.sym} 600 1270 0 1 {name=l183 lab=stack_pull_up}
C {lab_pin.sym} 600 1330 0 1 {name=l184 lab=vss}
C {capa.sym} 750 1300 0 0 {name=C19 value="\{cwire*cscale*weight\}" m=1}
C {lab_pin.sym} 750 1270 0 1 {name=l185 lab=pull_down}
C {lab_pin.sym} 750 1330 0 1 {name=l186 lab=vss}
C {capa.sym} 900 1300 0 0 {name=C20 value="\{cwire*cscale*weight\}" m=1}
C {lab_pin.sym} 900 1270 0 1 {name=l187 lab=stack_pull_down}
C {lab_pin.sym} 900 1330 0 1 {name=l188 lab=vss}
C {capa.sym} 1050 1300 0 0 {name=C21 value="\{cwire*cscale*weight\}" m=1}
C {lab_pin.sym} 1050 1270 0 1 {name=l189 lab=leg_a}
C {lab_pin.sym} 1050 1330 0 1 {name=l190 lab=vss}
C {capa.sym} 1200 1300 0 0 {name=C22 value="\{cwire*cscale*weight\}" m=1}
C {lab_pin.sym} 1200 1270 0 1 {name=l191 lab=leg_b}
C {lab_pin.sym} 1200 1330 0 1 {name=l192 lab=vss}
