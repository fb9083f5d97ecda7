v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -900 -400 0 0 {name=p1 lab=c5}
C {ipin.sym} -900 -360 0 0 {name=p2 lab=c4}
C {ipin.sym} -900 -320 0 0 {name=p3 lab=c3}
C {ipin.sym} -900 -280 0 0 {name=p4 lab=c2}
C {ipin.sym} -900 -240 0 0 {name=p5 lab=c1}
C {ipin.sym} -900 -200 0 0 {name=p6 lab=c0}
C {ipin.sym} -900 -160 0 0 {name=p7 lab=s}
C {opin.sym} -900 -120 0 0 {name=p8 lab=op}
C {opin.sym} -900 -80 0 0 {name=p9 lab=on}
C {iopin.sym} -900 -40 0 0 {name=p10 lab=vdd}
C {iopin.sym} -900 0 0 0 {name=p11 lab=vss}
T {ofsdac: 63 binary units sunk from on (s = 1, op - on rises) or from op (s = 0)} -900 -520 0 0 0.4 0.4 {}
T {BIAS: shorted inverter near the trip point, so a leg tracks the hyb gm over corners; SIGN} -460 -480 0 0 0.2 0.2 {}
C {devices/nfet.sym} -400 -400 0 0 {name=Nbias_n model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} -380 -430 0 1 {name=l12 lab=bias}
C {lab_pin.sym} -420 -400 0 0 {name=l13 lab=bias}
C {lab_pin.sym} -380 -370 0 1 {name=l14 lab=vss}
C {lab_pin.sym} -380 -400 0 1 {name=l15 lab=vss}
T {2 fins: with 6 P fins, bias sits above the trip point} -360 -410 0 0 0.2 0.2 {}
C {devices/pfet.sym} -400 -280 0 0 {name=Nbias_p model=pmos_lvt l=20n nfin=6}
C {lab_pin.sym} -380 -310 0 1 {name=l16 lab=bias}
C {lab_pin.sym} -420 -280 0 0 {name=l17 lab=bias}
C {lab_pin.sym} -380 -250 0 1 {name=l18 lab=vdd}
C {lab_pin.sym} -380 -280 0 1 {name=l19 lab=vdd}
T {6 fins: sets 2.4 mV a unit at the hyb out at tt} -360 -290 0 0 0.2 0.2 {}
C {devices/nfet.sym} 120 -400 0 0 {name=Nsign_invert_n model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 140 -430 0 1 {name=l20 lab=s_bar}
C {lab_pin.sym} 100 -400 0 0 {name=l21 lab=s}
C {lab_pin.sym} 140 -370 0 1 {name=l22 lab=vss}
C {lab_pin.sym} 140 -400 0 1 {name=l23 lab=vss}
T {1 fin: static control inverter} 160 -410 0 0 0.2 0.2 {}
C {devices/pfet.sym} 120 -280 0 0 {name=Nsign_invert_p model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 140 -310 0 1 {name=l24 lab=s_bar}
C {lab_pin.sym} 100 -280 0 0 {name=l25 lab=s}
C {lab_pin.sym} 140 -250 0 1 {name=l26 lab=vdd}
C {lab_pin.sym} 140 -280 0 1 {name=l27 lab=vdd}
T {1 fin: static control inverter} 160 -290 0 0 0.2 0.2 {}
T {LEGS: a code bit switches its leg gate between bias and vss, so only the leg and one steering switch stand in the current path} -460 -120 0 0 0.2 0.2 {}
C {devices/nfet.sym} -400 -40 0 0 {name=Ncode0_invert_n model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} -380 -70 0 1 {name=l28 lab=c0_bar}
C {lab_pin.sym} -420 -40 0 0 {name=l29 lab=c0}
C {lab_pin.sym} -380 -10 0 1 {name=l30 lab=vss}
C {lab_pin.sym} -380 -40 0 1 {name=l31 lab=vss}
T {1 fin: static control inverter} -360 -50 0 0 0.2 0.2 {}
C {devices/pfet.sym} -400 80 0 0 {name=Ncode0_invert_p model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} -380 50 0 1 {name=l32 lab=c0_bar}
C {lab_pin.sym} -420 80 0 0 {name=l33 lab=c0}
C {lab_pin.sym} -380 110 0 1 {name=l34 lab=vdd}
C {lab_pin.sym} -380 80 0 1 {name=l35 lab=vdd}
T {1 fin: static control inverter} -360 70 0 0 0.2 0.2 {}
C {devices/nfet.sym} -400 200 0 0 {name=Npass0 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} -380 170 0 1 {name=l36 lab=gate0}
C {lab_pin.sym} -420 200 0 0 {name=l37 lab=c0}
C {lab_pin.sym} -380 230 0 1 {name=l38 lab=bias}
C {lab_pin.sym} -380 200 0 1 {name=l39 lab=vss}
T {1 fin: passes bias, no DC current} -360 190 0 0 0.2 0.2 {}
C {devices/nfet.sym} -400 320 0 0 {name=Nclear0 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} -380 290 0 1 {name=l40 lab=gate0}
C {lab_pin.sym} -420 320 0 0 {name=l41 lab=c0_bar}
C {lab_pin.sym} -380 350 0 1 {name=l42 lab=vss}
C {lab_pin.sym} -380 320 0 1 {name=l43 lab=vss}
T {1 fin: holds the leg off} -360 310 0 0 0.2 0.2 {}
C {devices/nfet.sym} -400 440 0 0 {name=Nleg0 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} -380 410 0 1 {name=l44 lab=sum}
C {lab_pin.sym} -420 440 0 0 {name=l45 lab=gate0}
C {lab_pin.sym} -380 470 0 1 {name=l46 lab=vss}
C {lab_pin.sym} -380 440 0 1 {name=l47 lab=vss}
T {1 fin: binary weight, 1 unit} -360 430 0 0 0.2 0.2 {}
C {devices/nfet.sym} 120 -40 0 0 {name=Ncode1_invert_n model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 140 -70 0 1 {name=l48 lab=c1_bar}
C {lab_pin.sym} 100 -40 0 0 {name=l49 lab=c1}
C {lab_pin.sym} 140 -10 0 1 {name=l50 lab=vss}
C {lab_pin.sym} 140 -40 0 1 {name=l51 lab=vss}
T {1 fin: static control inverter} 160 -50 0 0 0.2 0.2 {}
C {devices/pfet.sym} 120 80 0 0 {name=Ncode1_invert_p model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 140 50 0 1 {name=l52 lab=c1_bar}
C {lab_pin.sym} 100 80 0 0 {name=l53 lab=c1}
C {lab_pin.sym} 140 110 0 1 {name=l54 lab=vdd}
C {lab_pin.sym} 140 80 0 1 {name=l55 lab=vdd}
T {1 fin: static control inverter} 160 70 0 0 0.2 0.2 {}
C {devices/nfet.sym} 120 200 0 0 {name=Npass1 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 140 170 0 1 {name=l56 lab=gate1}
C {lab_pin.sym} 100 200 0 0 {name=l57 lab=c1}
C {lab_pin.sym} 140 230 0 1 {name=l58 lab=bias}
C {lab_pin.sym} 140 200 0 1 {name=l59 lab=vss}
T {1 fin: passes bias, no DC current} 160 190 0 0 0.2 0.2 {}
C {devices/nfet.sym} 120 320 0 0 {name=Nclear1 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 140 290 0 1 {name=l60 lab=gate1}
C {lab_pin.sym} 100 320 0 0 {name=l61 lab=c1_bar}
C {lab_pin.sym} 140 350 0 1 {name=l62 lab=vss}
C {lab_pin.sym} 140 320 0 1 {name=l63 lab=vss}
T {1 fin: holds the leg off} 160 310 0 0 0.2 0.2 {}
C {devices/nfet.sym} 120 440 0 0 {name=Nleg1 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 140 410 0 1 {name=l64 lab=sum}
C {lab_pin.sym} 100 440 0 0 {name=l65 lab=gate1}
C {lab_pin.sym} 140 470 0 1 {name=l66 lab=vss}
C {lab_pin.sym} 140 440 0 1 {name=l67 lab=vss}
T {2 fins: binary weight, 2 units} 160 430 0 0 0.2 0.2 {}
C {devices/nfet.sym} 640 -40 0 0 {name=Ncode2_invert_n model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 660 -70 0 1 {name=l68 lab=c2_bar}
C {lab_pin.sym} 620 -40 0 0 {name=l69 lab=c2}
C {lab_pin.sym} 660 -10 0 1 {name=l70 lab=vss}
C {lab_pin.sym} 660 -40 0 1 {name=l71 lab=vss}
T {1 fin: static control inverter} 680 -50 0 0 0.2 0.2 {}
C {devices/pfet.sym} 640 80 0 0 {name=Ncode2_invert_p model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 660 50 0 1 {name=l72 lab=c2_bar}
C {lab_pin.sym} 620 80 0 0 {name=l73 lab=c2}
C {lab_pin.sym} 660 110 0 1 {name=l74 lab=vdd}
C {lab_pin.sym} 660 80 0 1 {name=l75 lab=vdd}
T {1 fin: static control inverter} 680 70 0 0 0.2 0.2 {}
C {devices/nfet.sym} 640 200 0 0 {name=Npass2 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 660 170 0 1 {name=l76 lab=gate2}
C {lab_pin.sym} 620 200 0 0 {name=l77 lab=c2}
C {lab_pin.sym} 660 230 0 1 {name=l78 lab=bias}
C {lab_pin.sym} 660 200 0 1 {name=l79 lab=vss}
T {1 fin: passes bias, no DC current} 680 190 0 0 0.2 0.2 {}
C {devices/nfet.sym} 640 320 0 0 {name=Nclear2 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 660 290 0 1 {name=l80 lab=gate2}
C {lab_pin.sym} 620 320 0 0 {name=l81 lab=c2_bar}
C {lab_pin.sym} 660 350 0 1 {name=l82 lab=vss}
C {lab_pin.sym} 660 320 0 1 {name=l83 lab=vss}
T {1 fin: holds the leg off} 680 310 0 0 0.2 0.2 {}
C {devices/nfet.sym} 640 440 0 0 {name=Nleg2 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 660 410 0 1 {name=l84 lab=sum}
C {lab_pin.sym} 620 440 0 0 {name=l85 lab=gate2}
C {lab_pin.sym} 660 470 0 1 {name=l86 lab=vss}
C {lab_pin.sym} 660 440 0 1 {name=l87 lab=vss}
T {4 fins: binary weight, 4 units} 680 430 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1160 -40 0 0 {name=Ncode3_invert_n model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1180 -70 0 1 {name=l88 lab=c3_bar}
C {lab_pin.sym} 1140 -40 0 0 {name=l89 lab=c3}
C {lab_pin.sym} 1180 -10 0 1 {name=l90 lab=vss}
C {lab_pin.sym} 1180 -40 0 1 {name=l91 lab=vss}
T {1 fin: static control inverter} 1200 -50 0 0 0.2 0.2 {}
C {devices/pfet.sym} 1160 80 0 0 {name=Ncode3_invert_p model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1180 50 0 1 {name=l92 lab=c3_bar}
C {lab_pin.sym} 1140 80 0 0 {name=l93 lab=c3}
C {lab_pin.sym} 1180 110 0 1 {name=l94 lab=vdd}
C {lab_pin.sym} 1180 80 0 1 {name=l95 lab=vdd}
T {1 fin: static control inverter} 1200 70 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1160 200 0 0 {name=Npass3 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1180 170 0 1 {name=l96 lab=gate3}
C {lab_pin.sym} 1140 200 0 0 {name=l97 lab=c3}
C {lab_pin.sym} 1180 230 0 1 {name=l98 lab=bias}
C {lab_pin.sym} 1180 200 0 1 {name=l99 lab=vss}
T {1 fin: passes bias, no DC current} 1200 190 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1160 320 0 0 {name=Nclear3 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1180 290 0 1 {name=l100 lab=gate3}
C {lab_pin.sym} 1140 320 0 0 {name=l101 lab=c3_bar}
C {lab_pin.sym} 1180 350 0 1 {name=l102 lab=vss}
C {lab_pin.sym} 1180 320 0 1 {name=l103 lab=vss}
T {1 fin: holds the leg off} 1200 310 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1160 440 0 0 {name=Nleg3 model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 1180 410 0 1 {name=l104 lab=sum}
C {lab_pin.sym} 1140 440 0 0 {name=l105 lab=gate3}
C {lab_pin.sym} 1180 470 0 1 {name=l106 lab=vss}
C {lab_pin.sym} 1180 440 0 1 {name=l107 lab=vss}
T {8 fins: binary weight, 8 units} 1200 430 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1680 -40 0 0 {name=Ncode4_invert_n model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1700 -70 0 1 {name=l108 lab=c4_bar}
C {lab_pin.sym} 1660 -40 0 0 {name=l109 lab=c4}
C {lab_pin.sym} 1700 -10 0 1 {name=l110 lab=vss}
C {lab_pin.sym} 1700 -40 0 1 {name=l111 lab=vss}
T {1 fin: static control inverter} 1720 -50 0 0 0.2 0.2 {}
C {devices/pfet.sym} 1680 80 0 0 {name=Ncode4_invert_p model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1700 50 0 1 {name=l112 lab=c4_bar}
C {lab_pin.sym} 1660 80 0 0 {name=l113 lab=c4}
C {lab_pin.sym} 1700 110 0 1 {name=l114 lab=vdd}
C {lab_pin.sym} 1700 80 0 1 {name=l115 lab=vdd}
T {1 fin: static control inverter} 1720 70 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1680 200 0 0 {name=Npass4 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1700 170 0 1 {name=l116 lab=gate4}
C {lab_pin.sym} 1660 200 0 0 {name=l117 lab=c4}
C {lab_pin.sym} 1700 230 0 1 {name=l118 lab=bias}
C {lab_pin.sym} 1700 200 0 1 {name=l119 lab=vss}
T {1 fin: passes bias, no DC current} 1720 190 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1680 320 0 0 {name=Nclear4 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1700 290 0 1 {name=l120 lab=gate4}
C {lab_pin.sym} 1660 320 0 0 {name=l121 lab=c4_bar}
C {lab_pin.sym} 1700 350 0 1 {name=l122 lab=vss}
C {lab_pin.sym} 1700 320 0 1 {name=l123 lab=vss}
T {1 fin: holds the leg off} 1720 310 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1680 440 0 0 {name=Nleg4 model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 1700 410 0 1 {name=l124 lab=sum}
C {lab_pin.sym} 1660 440 0 0 {name=l125 lab=gate4}
C {lab_pin.sym} 1700 470 0 1 {name=l126 lab=vss}
C {lab_pin.sym} 1700 440 0 1 {name=l127 lab=vss}
T {16 fins: binary weight, 16 units} 1720 430 0 0 0.2 0.2 {}
C {devices/nfet.sym} 2200 -40 0 0 {name=Ncode5_invert_n model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2220 -70 0 1 {name=l128 lab=c5_bar}
C {lab_pin.sym} 2180 -40 0 0 {name=l129 lab=c5}
C {lab_pin.sym} 2220 -10 0 1 {name=l130 lab=vss}
C {lab_pin.sym} 2220 -40 0 1 {name=l131 lab=vss}
T {1 fin: static control inverter} 2240 -50 0 0 0.2 0.2 {}
C {devices/pfet.sym} 2200 80 0 0 {name=Ncode5_invert_p model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2220 50 0 1 {name=l132 lab=c5_bar}
C {lab_pin.sym} 2180 80 0 0 {name=l133 lab=c5}
C {lab_pin.sym} 2220 110 0 1 {name=l134 lab=vdd}
C {lab_pin.sym} 2220 80 0 1 {name=l135 lab=vdd}
T {1 fin: static control inverter} 2240 70 0 0 0.2 0.2 {}
C {devices/nfet.sym} 2200 200 0 0 {name=Npass5 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2220 170 0 1 {name=l136 lab=gate5}
C {lab_pin.sym} 2180 200 0 0 {name=l137 lab=c5}
C {lab_pin.sym} 2220 230 0 1 {name=l138 lab=bias}
C {lab_pin.sym} 2220 200 0 1 {name=l139 lab=vss}
T {1 fin: passes bias, no DC current} 2240 190 0 0 0.2 0.2 {}
C {devices/nfet.sym} 2200 320 0 0 {name=Nclear5 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2220 290 0 1 {name=l140 lab=gate5}
C {lab_pin.sym} 2180 320 0 0 {name=l141 lab=c5_bar}
C {lab_pin.sym} 2220 350 0 1 {name=l142 lab=vss}
C {lab_pin.sym} 2220 320 0 1 {name=l143 lab=vss}
T {1 fin: holds the leg off} 2240 310 0 0 0.2 0.2 {}
C {devices/nfet.sym} 2200 440 0 0 {name=Nleg5 model=nmos_lvt l=20n nfin=32}
C {lab_pin.sym} 2220 410 0 1 {name=l144 lab=sum}
C {lab_pin.sym} 2180 440 0 0 {name=l145 lab=gate5}
C {lab_pin.sym} 2220 470 0 1 {name=l146 lab=vss}
C {lab_pin.sym} 2220 440 0 1 {name=l147 lab=vss}
T {32 fins: binary weight, 32 units} 2240 430 0 0 0.2 0.2 {}
T {STEERING} -460 600 0 0 0.2 0.2 {}
C {devices/nfet.sym} -400 680 0 0 {name=Nsteer_on model=nmos_lvt l=20n nfin=96}
C {lab_pin.sym} -380 650 0 1 {name=l148 lab=on}
C {lab_pin.sym} -420 680 0 0 {name=l149 lab=s}
C {lab_pin.sym} -380 710 0 1 {name=l150 lab=sum}
C {lab_pin.sym} -380 680 0 1 {name=l151 lab=vss}
T {96 fins: small drop at full scale, range holds at own high} -360 670 0 0 0.2 0.2 {}
C {devices/nfet.sym} 120 680 0 0 {name=Nsteer_op model=nmos_lvt l=20n nfin=96}
C {lab_pin.sym} 140 650 0 1 {name=l152 lab=op}
C {lab_pin.sym} 100 680 0 0 {name=l153 lab=s_bar}
C {lab_pin.sym} 140 710 0 1 {name=l154 lab=sum}
C {lab_pin.sym} 140 680 0 1 {name=l155 lab=vss}
T {96 fins: as on} 160 670 0 0 0.2 0.2 {}
T {WIRE LOADS: cwire on every net but the supplies} -460 840 0 0 0.2 0.2 {}
C {capa.sym} -400 940 0 0 {name=Cw_c5 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} -400 910 0 0 {name=l156 lab=c5}
C {lab_pin.sym} -400 970 0 0 {name=l157 lab=vss}
C {capa.sym} -280 940 0 0 {name=Cw_c4 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} -280 910 0 0 {name=l158 lab=c4}
C {lab_pin.sym} -280 970 0 0 {name=l159 lab=vss}
C {capa.sym} -160 940 0 0 {name=Cw_c3 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} -160 910 0 0 {name=l160 lab=c3}
C {lab_pin.sym} -160 970 0 0 {name=l161 lab=vss}
C {capa.sym} -40 940 0 0 {name=Cw_c2 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} -40 910 0 0 {name=l162 lab=c2}
C {lab_pin.sym} -40 970 0 0 {name=l163 lab=vss}
C {capa.sym} 80 940 0 0 {name=Cw_c1 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 80 910 0 0 {name=l164 lab=c1}
C {lab_pin.sym} 80 970 0 0 {name=l165 lab=vss}
C {capa.sym} 200 940 0 0 {name=Cw_c0 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 200 910 0 0 {name=l166 lab=c0}
C {lab_pin.sym} 200 970 0 0 {name=l167 lab=vss}
C {capa.sym} 320 940 0 0 {name=Cw_s value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 320 910 0 0 {name=l168 lab=s}
C {lab_pin.sym} 320 970 0 0 {name=l169 lab=vss}
C {capa.sym} 440 940 0 0 {name=Cw_op value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 440 910 0 0 {name=l170 lab=op}
C {lab_pin.sym} 440 970 0 0 {name=l171 lab=vss}
C {capa.sym} 560 940 0 0 {name=Cw_on value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 560 910 0 0 {name=l172 lab=on}
C {lab_pin.sym} 560 970 0 0 {name=l173 lab=vss}
C {capa.sym} 680 940 0 0 {name=Cw_bias value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 680 910 0 0 {name=l174 lab=bias}
C {lab_pin.sym} 680 970 0 0 {name=l175 lab=vss}
C {capa.sym} -400 1060 0 0 {name=Cw_s_bar value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} -400 1030 0 0 {name=l176 lab=s_bar}
C {lab_pin.sym} -400 1090 0 0 {name=l177 lab=vss}
C {capa.sym} -280 1060 0 0 {name=Cw_c0_bar value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} -280 1030 0 0 {name=l178 lab=c0_bar}
C {lab_pin.sym} -280 1090 0 0 {name=l179 lab=vss}
C {capa.sym} -160 1060 0 0 {name=Cw_gate0 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} -160 1030 0 0 {name=l180 lab=gate0}
C {lab_pin.sym} -160 1090 0 0 {name=l181 lab=vss}
C {capa.sym} -40 1060 0 0 {name=Cw_sum value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} -40 1030 0 0 {name=l182 lab=sum}
C {lab_pin.sym} -40 1090 0 0 {name=l183 lab=vss}
C {capa.sym} 80 1060 0 0 {name=Cw_c1_bar value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 80 1030 0 0 {name=l184 lab=c1_bar}
C {lab_pin.sym} 80 1090 0 0 {name=l185 lab=vss}
C {capa.sym} 200 1060 0 0 {name=Cw_gate1 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 200 1030 0 0 {name=l186 lab=gate1}
C {lab_pin.sym} 200 1090 0 0 {name=l187 lab=vss}
C {capa.sym} 320 1060 0 0 {name=Cw_c2_bar value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 320 1030 0 0 {name=l188 lab=c2_bar}
C {lab_pin.sym} 320 1090 0 0 {name=l189 lab=vss}
C {capa.sym} 440 1060 0 0 {name=Cw_gate2 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 440 1030 0 0 {name=l190 lab=gate2}
C {lab_pin.sym} 440 1090 0 0 {name=l191 lab=vss}
C {capa.sym} 560 1060 0 0 {name=Cw_c3_bar value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 560 1030 0 0 {name=l192 lab=c3_bar}
C {lab_pin.sym} 560 1090 0 0 {name=l193 lab=vss}
C {capa.sym} 680 1060 0 0 {name=Cw_gate3 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 680 1030 0 0 {name=l194 lab=gate3}
C {lab_pin.sym} 680 1090 0 0 {name=l195 lab=vss}
C {capa.sym} -400 1180 0 0 {name=Cw_c4_bar value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} -400 1150 0 0 {name=l196 lab=c4_bar}
C {lab_pin.sym} -400 1210 0 0 {name=l197 lab=vss}
C {capa.sym} -280 1180 0 0 {name=Cw_gate4 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} -280 1150 0 0 {name=l198 lab=gate4}
C {lab_pin.sym} -280 1210 0 0 {name=l199 lab=vss}
C {capa.sym} -160 1180 0 0 {name=Cw_c5_bar value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} -160 1150 0 0 {name=l200 lab=c5_bar}
C {lab_pin.sym} -160 1210 0 0 {name=l201 lab=vss}
C {capa.sym} -40 1180 0 0 {name=Cw_gate5 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} -40 1150 0 0 {name=l202 lab=gate5}
C {lab_pin.sym} -40 1210 0 0 {name=l203 lab=vss}
