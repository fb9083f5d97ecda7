v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -900 -400 0 0 {name=p1 lab=ip}
C {ipin.sym} -900 -360 0 0 {name=p2 lab=in}
C {opin.sym} -900 -320 0 0 {name=p3 lab=ck}
C {opin.sym} -900 -280 0 0 {name=p4 lab=ckb}
C {iopin.sym} -900 -240 0 0 {name=p5 lab=vdd}
C {iopin.sym} -900 -200 0 0 {name=p6 lab=vss}
T {ckbuf: pseudo-differential limiting buffer, rxamp copy out (80-250 mV peak differential) to rail-to-rail ck and ckb} -900 -520 0 0 0.4 0.4 {}
T {STAGE 1: input inverters, shorted-inverter loads (common mode down) and a cross pair (differential gain up)} -460 -80 0 0 0.2 0.2 {}
C {devices/nfet.sym} -400 0 0 0 {name=Nstage1_ip_n model=nmos_lvt l=20n nfin=6}
C {lab_pin.sym} -380 -30 0 1 {name=l1 lab=stage1_n}
C {lab_pin.sym} -420 0 0 0 {name=l2 lab=ip}
C {lab_pin.sym} -380 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} -380 0 0 1 {name=l4 lab=vss}
T {6 fins: input gm, 1:1 like the rxamp so both trip at the same level} -360 -10 0 0 0.2 0.2 {}
C {devices/pfet.sym} -400 120 0 0 {name=Nstage1_ip_p model=pmos_lvt l=20n nfin=6}
C {lab_pin.sym} -380 90 0 1 {name=l5 lab=stage1_n}
C {lab_pin.sym} -420 120 0 0 {name=l6 lab=ip}
C {lab_pin.sym} -380 150 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} -380 120 0 1 {name=l8 lab=vdd}
T {6 fins: as N} -360 110 0 0 0.2 0.2 {}
C {devices/nfet.sym} 120 0 0 0 {name=Nstage1_in_n model=nmos_lvt l=20n nfin=6}
C {lab_pin.sym} 140 -30 0 1 {name=l9 lab=stage1_p}
C {lab_pin.sym} 100 0 0 0 {name=l10 lab=in}
C {lab_pin.sym} 140 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 140 0 0 1 {name=l12 lab=vss}
T {6 fins: as the ip side} 160 -10 0 0 0.2 0.2 {}
C {devices/pfet.sym} 120 120 0 0 {name=Nstage1_in_p model=pmos_lvt l=20n nfin=6}
C {lab_pin.sym} 140 90 0 1 {name=l13 lab=stage1_p}
C {lab_pin.sym} 100 120 0 0 {name=l14 lab=in}
C {lab_pin.sym} 140 150 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 140 120 0 1 {name=l16 lab=vdd}
T {6 fins: as N} 160 110 0 0 0.2 0.2 {}
C {devices/nfet.sym} 640 0 0 0 {name=Nstage1_load_n_n model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 660 -30 0 1 {name=l17 lab=stage1_n}
C {lab_pin.sym} 620 0 0 0 {name=l18 lab=stage1_n}
C {lab_pin.sym} 660 30 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 660 0 0 1 {name=l20 lab=vss}
T {4 fins: shorted load, holds the output common mode at the trip point} 680 -10 0 0 0.2 0.2 {}
C {devices/pfet.sym} 640 120 0 0 {name=Nstage1_load_n_p model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 660 90 0 1 {name=l21 lab=stage1_n}
C {lab_pin.sym} 620 120 0 0 {name=l22 lab=stage1_n}
C {lab_pin.sym} 660 150 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 660 120 0 1 {name=l24 lab=vdd}
T {4 fins: as N} 680 110 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1160 0 0 0 {name=Nstage1_load_p_n model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1180 -30 0 1 {name=l25 lab=stage1_p}
C {lab_pin.sym} 1140 0 0 0 {name=l26 lab=stage1_p}
C {lab_pin.sym} 1180 30 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 1180 0 0 1 {name=l28 lab=vss}
T {4 fins: as the other load} 1200 -10 0 0 0.2 0.2 {}
C {devices/pfet.sym} 1160 120 0 0 {name=Nstage1_load_p_p model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1180 90 0 1 {name=l29 lab=stage1_p}
C {lab_pin.sym} 1140 120 0 0 {name=l30 lab=stage1_p}
C {lab_pin.sym} 1180 150 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 1180 120 0 1 {name=l32 lab=vdd}
T {4 fins: as N} 1200 110 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1680 0 0 0 {name=Nstage1_cross_np_n model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1700 -30 0 1 {name=l33 lab=stage1_p}
C {lab_pin.sym} 1660 0 0 0 {name=l34 lab=stage1_n}
C {lab_pin.sym} 1700 30 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 1700 0 0 1 {name=l36 lab=vss}
T {3 fins: under the load, so gain without hysteresis} 1720 -10 0 0 0.2 0.2 {}
C {devices/pfet.sym} 1680 120 0 0 {name=Nstage1_cross_np_p model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1700 90 0 1 {name=l37 lab=stage1_p}
C {lab_pin.sym} 1660 120 0 0 {name=l38 lab=stage1_n}
C {lab_pin.sym} 1700 150 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 1700 120 0 1 {name=l40 lab=vdd}
T {3 fins: as N} 1720 110 0 0 0.2 0.2 {}
C {devices/nfet.sym} 2200 0 0 0 {name=Nstage1_cross_pn_n model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 2220 -30 0 1 {name=l41 lab=stage1_n}
C {lab_pin.sym} 2180 0 0 0 {name=l42 lab=stage1_p}
C {lab_pin.sym} 2220 30 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 2220 0 0 1 {name=l44 lab=vss}
T {3 fins: as the other half} 2240 -10 0 0 0.2 0.2 {}
C {devices/pfet.sym} 2200 120 0 0 {name=Nstage1_cross_pn_p model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 2220 90 0 1 {name=l45 lab=stage1_n}
C {lab_pin.sym} 2180 120 0 0 {name=l46 lab=stage1_p}
C {lab_pin.sym} 2220 150 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 2220 120 0 1 {name=l48 lab=vdd}
T {3 fins: as N} 2240 110 0 0 0.2 0.2 {}
T {STAGE 2} -460 420 0 0 0.2 0.2 {}
C {devices/nfet.sym} -400 500 0 0 {name=Nstage2_n_n model=nmos_lvt l=20n nfin=6}
C {lab_pin.sym} -380 470 0 1 {name=l49 lab=stage2_p}
C {lab_pin.sym} -420 500 0 0 {name=l50 lab=stage1_n}
C {lab_pin.sym} -380 530 0 1 {name=l51 lab=vss}
C {lab_pin.sym} -380 500 0 1 {name=l52 lab=vss}
T {6 fins: second gain stage} -360 490 0 0 0.2 0.2 {}
C {devices/pfet.sym} -400 620 0 0 {name=Nstage2_n_p model=pmos_lvt l=20n nfin=6}
C {lab_pin.sym} -380 590 0 1 {name=l53 lab=stage2_p}
C {lab_pin.sym} -420 620 0 0 {name=l54 lab=stage1_n}
C {lab_pin.sym} -380 650 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} -380 620 0 1 {name=l56 lab=vdd}
T {6 fins: as N} -360 610 0 0 0.2 0.2 {}
C {devices/nfet.sym} 120 500 0 0 {name=Nstage2_p_n model=nmos_lvt l=20n nfin=6}
C {lab_pin.sym} 140 470 0 1 {name=l57 lab=stage2_n}
C {lab_pin.sym} 100 500 0 0 {name=l58 lab=stage1_p}
C {lab_pin.sym} 140 530 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 140 500 0 1 {name=l60 lab=vss}
T {6 fins: as the other side} 160 490 0 0 0.2 0.2 {}
C {devices/pfet.sym} 120 620 0 0 {name=Nstage2_p_p model=pmos_lvt l=20n nfin=6}
C {lab_pin.sym} 140 590 0 1 {name=l61 lab=stage2_n}
C {lab_pin.sym} 100 620 0 0 {name=l62 lab=stage1_p}
C {lab_pin.sym} 140 650 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 140 620 0 1 {name=l64 lab=vdd}
T {6 fins: as N} 160 610 0 0 0.2 0.2 {}
C {devices/nfet.sym} 640 500 0 0 {name=Nstage2_cross_pn_n model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 660 470 0 1 {name=l65 lab=stage2_n}
C {lab_pin.sym} 620 500 0 0 {name=l66 lab=stage2_p}
C {lab_pin.sym} 660 530 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 660 500 0 1 {name=l68 lab=vss}
T {2 fins: pulls the two sides into opposite phase} 680 490 0 0 0.2 0.2 {}
C {devices/pfet.sym} 640 620 0 0 {name=Nstage2_cross_pn_p model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 660 590 0 1 {name=l69 lab=stage2_n}
C {lab_pin.sym} 620 620 0 0 {name=l70 lab=stage2_p}
C {lab_pin.sym} 660 650 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 660 620 0 1 {name=l72 lab=vdd}
T {2 fins: as N} 680 610 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1160 500 0 0 {name=Nstage2_cross_np_n model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1180 470 0 1 {name=l73 lab=stage2_p}
C {lab_pin.sym} 1140 500 0 0 {name=l74 lab=stage2_n}
C {lab_pin.sym} 1180 530 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 1180 500 0 1 {name=l76 lab=vss}
T {2 fins: as the other half} 1200 490 0 0 0.2 0.2 {}
C {devices/pfet.sym} 1160 620 0 0 {name=Nstage2_cross_np_p model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1180 590 0 1 {name=l77 lab=stage2_p}
C {lab_pin.sym} 1140 620 0 0 {name=l78 lab=stage2_n}
C {lab_pin.sym} 1180 650 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 1180 620 0 1 {name=l80 lab=vdd}
T {2 fins: as N} 1200 610 0 0 0.2 0.2 {}
T {STAGE 3} -460 920 0 0 0.2 0.2 {}
C {devices/nfet.sym} -400 1000 0 0 {name=Nstage3_p_n model=nmos_lvt l=20n nfin=6}
C {lab_pin.sym} -380 970 0 1 {name=l81 lab=stage3_n}
C {lab_pin.sym} -420 1000 0 0 {name=l82 lab=stage2_p}
C {lab_pin.sym} -380 1030 0 1 {name=l83 lab=vss}
C {lab_pin.sym} -380 1000 0 1 {name=l84 lab=vss}
T {6 fins: limits to the rails} -360 990 0 0 0.2 0.2 {}
C {devices/pfet.sym} -400 1120 0 0 {name=Nstage3_p_p model=pmos_lvt l=20n nfin=6}
C {lab_pin.sym} -380 1090 0 1 {name=l85 lab=stage3_n}
C {lab_pin.sym} -420 1120 0 0 {name=l86 lab=stage2_p}
C {lab_pin.sym} -380 1150 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} -380 1120 0 1 {name=l88 lab=vdd}
T {6 fins: as N} -360 1110 0 0 0.2 0.2 {}
C {devices/nfet.sym} 120 1000 0 0 {name=Nstage3_n_n model=nmos_lvt l=20n nfin=6}
C {lab_pin.sym} 140 970 0 1 {name=l89 lab=stage3_p}
C {lab_pin.sym} 100 1000 0 0 {name=l90 lab=stage2_n}
C {lab_pin.sym} 140 1030 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 140 1000 0 1 {name=l92 lab=vss}
T {6 fins: as the other side} 160 990 0 0 0.2 0.2 {}
C {devices/pfet.sym} 120 1120 0 0 {name=Nstage3_n_p model=pmos_lvt l=20n nfin=6}
C {lab_pin.sym} 140 1090 0 1 {name=l93 lab=stage3_p}
C {lab_pin.sym} 100 1120 0 0 {name=l94 lab=stage2_n}
C {lab_pin.sym} 140 1150 0 1 {name=l95 lab=vdd}
C {lab_pin.sym} 140 1120 0 1 {name=l96 lab=vdd}
T {6 fins: as N} 160 1110 0 0 0.2 0.2 {}
C {devices/nfet.sym} 640 1000 0 0 {name=Nstage3_cross_np_n model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 660 970 0 1 {name=l97 lab=stage3_p}
C {lab_pin.sym} 620 1000 0 0 {name=l98 lab=stage3_n}
C {lab_pin.sym} 660 1030 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 660 1000 0 1 {name=l100 lab=vss}
T {2 fins: aligns the two edges} 680 990 0 0 0.2 0.2 {}
C {devices/pfet.sym} 640 1120 0 0 {name=Nstage3_cross_np_p model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 660 1090 0 1 {name=l101 lab=stage3_p}
C {lab_pin.sym} 620 1120 0 0 {name=l102 lab=stage3_n}
C {lab_pin.sym} 660 1150 0 1 {name=l103 lab=vdd}
C {lab_pin.sym} 660 1120 0 1 {name=l104 lab=vdd}
T {2 fins: as N} 680 1110 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1160 1000 0 0 {name=Nstage3_cross_pn_n model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1180 970 0 1 {name=l105 lab=stage3_n}
C {lab_pin.sym} 1140 1000 0 0 {name=l106 lab=stage3_p}
C {lab_pin.sym} 1180 1030 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 1180 1000 0 1 {name=l108 lab=vss}
T {2 fins: as the other half} 1200 990 0 0 0.2 0.2 {}
C {devices/pfet.sym} 1160 1120 0 0 {name=Nstage3_cross_pn_p model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1180 1090 0 1 {name=l109 lab=stage3_n}
C {lab_pin.sym} 1140 1120 0 0 {name=l110 lab=stage3_p}
C {lab_pin.sym} 1180 1150 0 1 {name=l111 lab=vdd}
C {lab_pin.sym} 1180 1120 0 1 {name=l112 lab=vdd}
T {2 fins: as N} 1200 1110 0 0 0.2 0.2 {}
T {OUTPUT: drives the first stage of a ckdly line, about 2.5 fF} -460 1420 0 0 0.2 0.2 {}
C {devices/nfet.sym} -400 1500 0 0 {name=Nout_ck_n model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} -380 1470 0 1 {name=l113 lab=ck}
C {lab_pin.sym} -420 1500 0 0 {name=l114 lab=stage3_n}
C {lab_pin.sym} -380 1530 0 1 {name=l115 lab=vss}
C {lab_pin.sym} -380 1500 0 1 {name=l116 lab=vss}
T {8 fins: ckdly input and wire} -360 1490 0 0 0.2 0.2 {}
C {devices/pfet.sym} -400 1620 0 0 {name=Nout_ck_p model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} -380 1590 0 1 {name=l117 lab=ck}
C {lab_pin.sym} -420 1620 0 0 {name=l118 lab=stage3_n}
C {lab_pin.sym} -380 1650 0 1 {name=l119 lab=vdd}
C {lab_pin.sym} -380 1620 0 1 {name=l120 lab=vdd}
T {8 fins: as N} -360 1610 0 0 0.2 0.2 {}
C {devices/nfet.sym} 120 1500 0 0 {name=Nout_ckb_n model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 140 1470 0 1 {name=l121 lab=ckb}
C {lab_pin.sym} 100 1500 0 0 {name=l122 lab=stage3_p}
C {lab_pin.sym} 140 1530 0 1 {name=l123 lab=vss}
C {lab_pin.sym} 140 1500 0 1 {name=l124 lab=vss}
T {8 fins: as ck} 160 1490 0 0 0.2 0.2 {}
C {devices/pfet.sym} 120 1620 0 0 {name=Nout_ckb_p model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 140 1590 0 1 {name=l125 lab=ckb}
C {lab_pin.sym} 100 1620 0 0 {name=l126 lab=stage3_p}
C {lab_pin.sym} 140 1650 0 1 {name=l127 lab=vdd}
C {lab_pin.sym} 140 1620 0 1 {name=l128 lab=vdd}
T {8 fins: as N} 160 1610 0 0 0.2 0.2 {}
C {devices/nfet.sym} 640 1500 0 0 {name=Nout_cross_ck_n model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 660 1470 0 1 {name=l129 lab=ckb}
C {lab_pin.sym} 620 1500 0 0 {name=l130 lab=ck}
C {lab_pin.sym} 660 1530 0 1 {name=l131 lab=vss}
C {lab_pin.sym} 660 1500 0 1 {name=l132 lab=vss}
T {4 fins: holds ck and ckb complementary, skew under 2 ps} 680 1490 0 0 0.2 0.2 {}
C {devices/pfet.sym} 640 1620 0 0 {name=Nout_cross_ck_p model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 660 1590 0 1 {name=l133 lab=ckb}
C {lab_pin.sym} 620 1620 0 0 {name=l134 lab=ck}
C {lab_pin.sym} 660 1650 0 1 {name=l135 lab=vdd}
C {lab_pin.sym} 660 1620 0 1 {name=l136 lab=vdd}
T {4 fins: as N} 680 1610 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1160 1500 0 0 {name=Nout_cross_ckb_n model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1180 1470 0 1 {name=l137 lab=ck}
C {lab_pin.sym} 1140 1500 0 0 {name=l138 lab=ckb}
C {lab_pin.sym} 1180 1530 0 1 {name=l139 lab=vss}
C {lab_pin.sym} 1180 1500 0 1 {name=l140 lab=vss}
T {4 fins: as the other half} 1200 1490 0 0 0.2 0.2 {}
C {devices/pfet.sym} 1160 1620 0 0 {name=Nout_cross_ckb_p model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1180 1590 0 1 {name=l141 lab=ck}
C {lab_pin.sym} 1140 1620 0 0 {name=l142 lab=ckb}
C {lab_pin.sym} 1180 1650 0 1 {name=l143 lab=vdd}
C {lab_pin.sym} 1180 1620 0 1 {name=l144 lab=vdd}
T {4 fins: as N} 1200 1610 0 0 0.2 0.2 {}
T {WIRE LOADS: cwire on every net but the supplies} -460 1920 0 0 0.2 0.2 {}
C {capa.sym} -300 2050 0 0 {name=Cw1 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} -300 2020 0 1 {name=l145 lab=ck}
C {lab_pin.sym} -300 2080 0 1 {name=l146 lab=vss}
T {wire load of ck} -360 2095 0 0 0.2 0.2 {}
C {capa.sym} 0 2050 0 0 {name=Cw2 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 0 2020 0 1 {name=l147 lab=ckb}
C {lab_pin.sym} 0 2080 0 1 {name=l148 lab=vss}
T {wire load of ckb} -60 2095 0 0 0.2 0.2 {}
C {capa.sym} 300 2050 0 0 {name=Cw3 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 300 2020 0 1 {name=l149 lab=in}
C {lab_pin.sym} 300 2080 0 1 {name=l150 lab=vss}
T {wire load of in} 240 2095 0 0 0.2 0.2 {}
C {capa.sym} 600 2050 0 0 {name=Cw4 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 600 2020 0 1 {name=l151 lab=ip}
C {lab_pin.sym} 600 2080 0 1 {name=l152 lab=vss}
T {wire load of ip} 540 2095 0 0 0.2 0.2 {}
C {capa.sym} 900 2050 0 0 {name=Cw5 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 900 2020 0 1 {name=l153 lab=stage1_n}
C {lab_pin.sym} 900 2080 0 1 {name=l154 lab=vss}
T {wire load of stage1_n} 840 2095 0 0 0.2 0.2 {}
C {capa.sym} 1200 2050 0 0 {name=Cw6 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 1200 2020 0 1 {name=l155 lab=stage1_p}
C {lab_pin.sym} 1200 2080 0 1 {name=l156 lab=vss}
T {wire load of stage1_p} 1140 2095 0 0 0.2 0.2 {}
C {capa.sym} 1500 2050 0 0 {name=Cw7 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 1500 2020 0 1 {name=l157 lab=stage2_n}
C {lab_pin.sym} 1500 2080 0 1 {name=l158 lab=vss}
T {wire load of stage2_n} 1440 2095 0 0 0.2 0.2 {}
C {capa.sym} 1800 2050 0 0 {name=Cw8 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 1800 2020 0 1 {name=l159 lab=stage2_p}
C {lab_pin.sym} 1800 2080 0 1 {name=l160 lab=vss}
T {wire load of stage2_p} 1740 2095 0 0 0.2 0.2 {}
C {capa.sym} 2100 2050 0 0 {name=Cw9 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 2100 2020 0 1 {name=l161 lab=stage3_n}
C {lab_pin.sym} 2100 2080 0 1 {name=l162 lab=vss}
T {wire load of stage3_n} 2040 2095 0 0 0.2 0.2 {}
C {capa.sym} 2400 2050 0 0 {name=Cw10 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 2400 2020 0 1 {name=l163 lab=stage3_p}
C {lab_pin.sym} 2400 2080 0 1 {name=l164 lab=vss}
T {wire load of stage3_p} 2340 2095 0 0 0.2 0.2 {}
