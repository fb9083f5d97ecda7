v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -900 -400 0 0 {name=p1 lab=pad}
C {ipin.sym} -900 -360 0 0 {name=p2 lab=rep}
C {ipin.sym} -900 -320 0 0 {name=p3 lab=eg4}
C {ipin.sym} -900 -280 0 0 {name=p4 lab=eg3}
C {ipin.sym} -900 -240 0 0 {name=p5 lab=eg2}
C {ipin.sym} -900 -200 0 0 {name=p6 lab=eg1}
C {ipin.sym} -900 -160 0 0 {name=p7 lab=eg0}
C {opin.sym} -900 -120 0 0 {name=p8 lab=op}
C {opin.sym} -900 -80 0 0 {name=p9 lab=on}
C {iopin.sym} -900 -40 0 0 {name=p10 lab=vdd}
C {iopin.sym} -900 0 0 0 {name=p11 lab=vss}
T {hyb: pad inverter drives on, rep inverter drives op, so op - on = gain x (pad - rep)} -900 -520 0 0 0.4 0.4 {}
T {CONTROL: eg bits and their complements for the P switches} -460 -480 0 0 0.2 0.2 {}
C {devices/nfet.sym} -400 -400 0 0 {name=Neg0_invert_n model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} -380 -430 0 1 {name=l12 lab=eg0_bar}
C {lab_pin.sym} -420 -400 0 0 {name=l13 lab=eg0}
C {lab_pin.sym} -380 -370 0 1 {name=l14 lab=vss}
C {lab_pin.sym} -380 -400 0 1 {name=l15 lab=vss}
T {1 fin: static control inverter} -360 -410 0 0 0.2 0.2 {}
C {devices/pfet.sym} -400 -280 0 0 {name=Neg0_invert_p model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} -380 -310 0 1 {name=l16 lab=eg0_bar}
C {lab_pin.sym} -420 -280 0 0 {name=l17 lab=eg0}
C {lab_pin.sym} -380 -250 0 1 {name=l18 lab=vdd}
C {lab_pin.sym} -380 -280 0 1 {name=l19 lab=vdd}
T {1 fin: static control inverter} -360 -290 0 0 0.2 0.2 {}
C {devices/nfet.sym} 120 -400 0 0 {name=Neg1_invert_n model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 140 -430 0 1 {name=l20 lab=eg1_bar}
C {lab_pin.sym} 100 -400 0 0 {name=l21 lab=eg1}
C {lab_pin.sym} 140 -370 0 1 {name=l22 lab=vss}
C {lab_pin.sym} 140 -400 0 1 {name=l23 lab=vss}
T {1 fin: static control inverter} 160 -410 0 0 0.2 0.2 {}
C {devices/pfet.sym} 120 -280 0 0 {name=Neg1_invert_p model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 140 -310 0 1 {name=l24 lab=eg1_bar}
C {lab_pin.sym} 100 -280 0 0 {name=l25 lab=eg1}
C {lab_pin.sym} 140 -250 0 1 {name=l26 lab=vdd}
C {lab_pin.sym} 140 -280 0 1 {name=l27 lab=vdd}
T {1 fin: static control inverter} 160 -290 0 0 0.2 0.2 {}
C {devices/nfet.sym} 640 -400 0 0 {name=Neg2_invert_n model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 660 -430 0 1 {name=l28 lab=eg2_bar}
C {lab_pin.sym} 620 -400 0 0 {name=l29 lab=eg2}
C {lab_pin.sym} 660 -370 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 660 -400 0 1 {name=l31 lab=vss}
T {1 fin: static control inverter} 680 -410 0 0 0.2 0.2 {}
C {devices/pfet.sym} 640 -280 0 0 {name=Neg2_invert_p model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 660 -310 0 1 {name=l32 lab=eg2_bar}
C {lab_pin.sym} 620 -280 0 0 {name=l33 lab=eg2}
C {lab_pin.sym} 660 -250 0 1 {name=l34 lab=vdd}
C {lab_pin.sym} 660 -280 0 1 {name=l35 lab=vdd}
T {1 fin: static control inverter} 680 -290 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1160 -400 0 0 {name=Neg3_invert_n model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1180 -430 0 1 {name=l36 lab=eg3_bar}
C {lab_pin.sym} 1140 -400 0 0 {name=l37 lab=eg3}
C {lab_pin.sym} 1180 -370 0 1 {name=l38 lab=vss}
C {lab_pin.sym} 1180 -400 0 1 {name=l39 lab=vss}
T {1 fin: static control inverter} 1200 -410 0 0 0.2 0.2 {}
C {devices/pfet.sym} 1160 -280 0 0 {name=Neg3_invert_p model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1180 -310 0 1 {name=l40 lab=eg3_bar}
C {lab_pin.sym} 1140 -280 0 0 {name=l41 lab=eg3}
C {lab_pin.sym} 1180 -250 0 1 {name=l42 lab=vdd}
C {lab_pin.sym} 1180 -280 0 1 {name=l43 lab=vdd}
T {1 fin: static control inverter} 1200 -290 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1680 -400 0 0 {name=Neg4_invert_n model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1700 -430 0 1 {name=l44 lab=eg4_bar}
C {lab_pin.sym} 1660 -400 0 0 {name=l45 lab=eg4}
C {lab_pin.sym} 1700 -370 0 1 {name=l46 lab=vss}
C {lab_pin.sym} 1700 -400 0 1 {name=l47 lab=vss}
T {1 fin: static control inverter} 1720 -410 0 0 0.2 0.2 {}
C {devices/pfet.sym} 1680 -280 0 0 {name=Neg4_invert_p model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1700 -310 0 1 {name=l48 lab=eg4_bar}
C {lab_pin.sym} 1660 -280 0 0 {name=l49 lab=eg4}
C {lab_pin.sym} 1700 -250 0 1 {name=l50 lab=vdd}
C {lab_pin.sym} 1700 -280 0 1 {name=l51 lab=vdd}
T {1 fin: static control inverter} 1720 -290 0 0 0.2 0.2 {}
T {REPLICA INPUT: 13 fixed units plus eg-weighted units; code 16 equals the pad side} -460 -180 0 0 0.2 0.2 {}
C {devices/nfet.sym} -400 -100 0 0 {name=Nrep_fixed_n model=nmos_lvt l=20n nfin=13}
C {lab_pin.sym} -380 -130 0 1 {name=l52 lab=op}
C {lab_pin.sym} -420 -100 0 0 {name=l53 lab=rep}
C {lab_pin.sym} -380 -70 0 1 {name=l54 lab=vss}
C {lab_pin.sym} -380 -100 0 1 {name=l55 lab=vss}
T {13 fins: fixed units, 63 % of nominal gm (code 0 = -36 %)} -360 -110 0 0 0.2 0.2 {}
C {devices/pfet.sym} -400 20 0 0 {name=Nrep_fixed_p model=pmos_lvt l=20n nfin=13}
C {lab_pin.sym} -380 -10 0 1 {name=l56 lab=op}
C {lab_pin.sym} -420 20 0 0 {name=l57 lab=rep}
C {lab_pin.sym} -380 50 0 1 {name=l58 lab=vdd}
C {lab_pin.sym} -380 20 0 1 {name=l59 lab=vdd}
T {13 fins: 1:1 with N, trip point near vdd/2} -360 10 0 0 0.2 0.2 {}
C {devices/nfet.sym} 120 -100 0 0 {name=Nrep_bit0_n model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 140 -130 0 1 {name=l60 lab=op}
C {lab_pin.sym} 100 -100 0 0 {name=l61 lab=rep}
C {lab_pin.sym} 140 -70 0 1 {name=l62 lab=rep_bit0_source_n_a}
C {lab_pin.sym} 140 -100 0 1 {name=l63 lab=vss}
T {1 fin: LSB unit, half gm by its stacked switch} 160 -110 0 0 0.2 0.2 {}
C {devices/nfet.sym} 120 20 0 0 {name=Nrep_bit0_switch_n_a model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 140 -10 0 1 {name=l64 lab=rep_bit0_source_n_a}
C {lab_pin.sym} 100 20 0 0 {name=l65 lab=eg0}
C {lab_pin.sym} 140 50 0 1 {name=l66 lab=rep_bit0_source_n_b}
C {lab_pin.sym} 140 20 0 1 {name=l67 lab=vss}
T {1 fin, 2 stacked: degenerates the unit to half} 160 10 0 0 0.2 0.2 {}
C {devices/nfet.sym} 120 140 0 0 {name=Nrep_bit0_switch_n_b model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 140 110 0 1 {name=l68 lab=rep_bit0_source_n_b}
C {lab_pin.sym} 100 140 0 0 {name=l69 lab=eg0}
C {lab_pin.sym} 140 170 0 1 {name=l70 lab=vss}
C {lab_pin.sym} 140 140 0 1 {name=l71 lab=vss}
T {1 fin: second of the stack} 160 130 0 0 0.2 0.2 {}
C {devices/pfet.sym} 120 260 0 0 {name=Nrep_bit0_p model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 140 230 0 1 {name=l72 lab=op}
C {lab_pin.sym} 100 260 0 0 {name=l73 lab=rep}
C {lab_pin.sym} 140 290 0 1 {name=l74 lab=rep_bit0_source_p_a}
C {lab_pin.sym} 140 260 0 1 {name=l75 lab=vdd}
T {1 fin: LSB unit, P half} 160 250 0 0 0.2 0.2 {}
C {devices/pfet.sym} 120 380 0 0 {name=Nrep_bit0_switch_p_a model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 140 350 0 1 {name=l76 lab=rep_bit0_source_p_a}
C {lab_pin.sym} 100 380 0 0 {name=l77 lab=eg0_bar}
C {lab_pin.sym} 140 410 0 1 {name=l78 lab=rep_bit0_source_p_b}
C {lab_pin.sym} 140 380 0 1 {name=l79 lab=vdd}
T {1 fin, 2 stacked: as the N side} 160 370 0 0 0.2 0.2 {}
C {devices/pfet.sym} 120 500 0 0 {name=Nrep_bit0_switch_p_b model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 140 470 0 1 {name=l80 lab=rep_bit0_source_p_b}
C {lab_pin.sym} 100 500 0 0 {name=l81 lab=eg0_bar}
C {lab_pin.sym} 140 530 0 1 {name=l82 lab=vdd}
C {lab_pin.sym} 140 500 0 1 {name=l83 lab=vdd}
T {1 fin: second of the stack} 160 490 0 0 0.2 0.2 {}
C {devices/nfet.sym} 640 -100 0 0 {name=Nrep_bit1_n model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 660 -130 0 1 {name=l84 lab=op}
C {lab_pin.sym} 620 -100 0 0 {name=l85 lab=rep}
C {lab_pin.sym} 660 -70 0 1 {name=l86 lab=rep_bit1_source_n}
C {lab_pin.sym} 660 -100 0 1 {name=l87 lab=vss}
T {1 fin: binary weight, 1 units} 680 -110 0 0 0.2 0.2 {}
C {devices/nfet.sym} 640 20 0 0 {name=Nrep_bit1_switch_n model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 660 -10 0 1 {name=l88 lab=rep_bit1_source_n}
C {lab_pin.sym} 620 20 0 0 {name=l89 lab=eg1}
C {lab_pin.sym} 660 50 0 1 {name=l90 lab=vss}
C {lab_pin.sym} 660 20 0 1 {name=l91 lab=vss}
T {8 fins: 8x the unit, 5 % degeneration in every weight} 680 10 0 0 0.2 0.2 {}
C {devices/pfet.sym} 640 260 0 0 {name=Nrep_bit1_p model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 660 230 0 1 {name=l92 lab=op}
C {lab_pin.sym} 620 260 0 0 {name=l93 lab=rep}
C {lab_pin.sym} 660 290 0 1 {name=l94 lab=rep_bit1_source_p}
C {lab_pin.sym} 660 260 0 1 {name=l95 lab=vdd}
T {1 fin: P half of the unit} 680 250 0 0 0.2 0.2 {}
C {devices/pfet.sym} 640 380 0 0 {name=Nrep_bit1_switch_p model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 660 350 0 1 {name=l96 lab=rep_bit1_source_p}
C {lab_pin.sym} 620 380 0 0 {name=l97 lab=eg1_bar}
C {lab_pin.sym} 660 410 0 1 {name=l98 lab=vdd}
C {lab_pin.sym} 660 380 0 1 {name=l99 lab=vdd}
T {8 fins: 8x the unit} 680 370 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1160 -100 0 0 {name=Nrep_bit2_n model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1180 -130 0 1 {name=l100 lab=op}
C {lab_pin.sym} 1140 -100 0 0 {name=l101 lab=rep}
C {lab_pin.sym} 1180 -70 0 1 {name=l102 lab=rep_bit2_source_n}
C {lab_pin.sym} 1180 -100 0 1 {name=l103 lab=vss}
T {2 fins: binary weight, 2 units} 1200 -110 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1160 20 0 0 {name=Nrep_bit2_switch_n model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 1180 -10 0 1 {name=l104 lab=rep_bit2_source_n}
C {lab_pin.sym} 1140 20 0 0 {name=l105 lab=eg2}
C {lab_pin.sym} 1180 50 0 1 {name=l106 lab=vss}
C {lab_pin.sym} 1180 20 0 1 {name=l107 lab=vss}
T {16 fins: 8x the unit, 5 % degeneration in every weight} 1200 10 0 0 0.2 0.2 {}
C {devices/pfet.sym} 1160 260 0 0 {name=Nrep_bit2_p model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1180 230 0 1 {name=l108 lab=op}
C {lab_pin.sym} 1140 260 0 0 {name=l109 lab=rep}
C {lab_pin.sym} 1180 290 0 1 {name=l110 lab=rep_bit2_source_p}
C {lab_pin.sym} 1180 260 0 1 {name=l111 lab=vdd}
T {2 fins: P half of the unit} 1200 250 0 0 0.2 0.2 {}
C {devices/pfet.sym} 1160 380 0 0 {name=Nrep_bit2_switch_p model=pmos_lvt l=20n nfin=16}
C {lab_pin.sym} 1180 350 0 1 {name=l112 lab=rep_bit2_source_p}
C {lab_pin.sym} 1140 380 0 0 {name=l113 lab=eg2_bar}
C {lab_pin.sym} 1180 410 0 1 {name=l114 lab=vdd}
C {lab_pin.sym} 1180 380 0 1 {name=l115 lab=vdd}
T {16 fins: 8x the unit} 1200 370 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1680 -100 0 0 {name=Nrep_bit3_n model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1700 -130 0 1 {name=l116 lab=op}
C {lab_pin.sym} 1660 -100 0 0 {name=l117 lab=rep}
C {lab_pin.sym} 1700 -70 0 1 {name=l118 lab=rep_bit3_source_n}
C {lab_pin.sym} 1700 -100 0 1 {name=l119 lab=vss}
T {4 fins: binary weight, 4 units} 1720 -110 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1680 20 0 0 {name=Nrep_bit3_switch_n model=nmos_lvt l=20n nfin=32}
C {lab_pin.sym} 1700 -10 0 1 {name=l120 lab=rep_bit3_source_n}
C {lab_pin.sym} 1660 20 0 0 {name=l121 lab=eg3}
C {lab_pin.sym} 1700 50 0 1 {name=l122 lab=vss}
C {lab_pin.sym} 1700 20 0 1 {name=l123 lab=vss}
T {32 fins: 8x the unit, 5 % degeneration in every weight} 1720 10 0 0 0.2 0.2 {}
C {devices/pfet.sym} 1680 260 0 0 {name=Nrep_bit3_p model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1700 230 0 1 {name=l124 lab=op}
C {lab_pin.sym} 1660 260 0 0 {name=l125 lab=rep}
C {lab_pin.sym} 1700 290 0 1 {name=l126 lab=rep_bit3_source_p}
C {lab_pin.sym} 1700 260 0 1 {name=l127 lab=vdd}
T {4 fins: P half of the unit} 1720 250 0 0 0.2 0.2 {}
C {devices/pfet.sym} 1680 380 0 0 {name=Nrep_bit3_switch_p model=pmos_lvt l=20n nfin=32}
C {lab_pin.sym} 1700 350 0 1 {name=l128 lab=rep_bit3_source_p}
C {lab_pin.sym} 1660 380 0 0 {name=l129 lab=eg3_bar}
C {lab_pin.sym} 1700 410 0 1 {name=l130 lab=vdd}
C {lab_pin.sym} 1700 380 0 1 {name=l131 lab=vdd}
T {32 fins: 8x the unit} 1720 370 0 0 0.2 0.2 {}
C {devices/nfet.sym} 2200 -100 0 0 {name=Nrep_bit4_n model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 2220 -130 0 1 {name=l132 lab=op}
C {lab_pin.sym} 2180 -100 0 0 {name=l133 lab=rep}
C {lab_pin.sym} 2220 -70 0 1 {name=l134 lab=rep_bit4_source_n}
C {lab_pin.sym} 2220 -100 0 1 {name=l135 lab=vss}
T {8 fins: binary weight, 8 units} 2240 -110 0 0 0.2 0.2 {}
C {devices/nfet.sym} 2200 20 0 0 {name=Nrep_bit4_switch_n model=nmos_lvt l=20n nfin=64}
C {lab_pin.sym} 2220 -10 0 1 {name=l136 lab=rep_bit4_source_n}
C {lab_pin.sym} 2180 20 0 0 {name=l137 lab=eg4}
C {lab_pin.sym} 2220 50 0 1 {name=l138 lab=vss}
C {lab_pin.sym} 2220 20 0 1 {name=l139 lab=vss}
T {64 fins: 8x the unit, 5 % degeneration in every weight} 2240 10 0 0 0.2 0.2 {}
C {devices/pfet.sym} 2200 260 0 0 {name=Nrep_bit4_p model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 2220 230 0 1 {name=l140 lab=op}
C {lab_pin.sym} 2180 260 0 0 {name=l141 lab=rep}
C {lab_pin.sym} 2220 290 0 1 {name=l142 lab=rep_bit4_source_p}
C {lab_pin.sym} 2220 260 0 1 {name=l143 lab=vdd}
T {8 fins: P half of the unit} 2240 250 0 0 0.2 0.2 {}
C {devices/pfet.sym} 2200 380 0 0 {name=Nrep_bit4_switch_p model=pmos_lvt l=20n nfin=64}
C {lab_pin.sym} 2220 350 0 1 {name=l144 lab=rep_bit4_source_p}
C {lab_pin.sym} 2180 380 0 0 {name=l145 lab=eg4_bar}
C {lab_pin.sym} 2220 410 0 1 {name=l146 lab=vdd}
C {lab_pin.sym} 2220 380 0 1 {name=l147 lab=vdd}
T {64 fins: 8x the unit} 2240 370 0 0 0.2 0.2 {}
T {PAD INPUT: the same units as the replica side, switches tied to code 16, so both sides match in gm, caps and degeneration} -460 620 0 0 0.2 0.2 {}
C {devices/nfet.sym} -400 700 0 0 {name=Npad_fixed_n model=nmos_lvt l=20n nfin=13}
C {lab_pin.sym} -380 670 0 1 {name=l148 lab=on}
C {lab_pin.sym} -420 700 0 0 {name=l149 lab=pad}
C {lab_pin.sym} -380 730 0 1 {name=l150 lab=vss}
C {lab_pin.sym} -380 700 0 1 {name=l151 lab=vss}
T {13 fins: fixed units, 63 % of nominal gm (code 0 = -36 %)} -360 690 0 0 0.2 0.2 {}
C {devices/pfet.sym} -400 820 0 0 {name=Npad_fixed_p model=pmos_lvt l=20n nfin=13}
C {lab_pin.sym} -380 790 0 1 {name=l152 lab=on}
C {lab_pin.sym} -420 820 0 0 {name=l153 lab=pad}
C {lab_pin.sym} -380 850 0 1 {name=l154 lab=vdd}
C {lab_pin.sym} -380 820 0 1 {name=l155 lab=vdd}
T {13 fins: 1:1 with N, trip point near vdd/2} -360 810 0 0 0.2 0.2 {}
C {devices/nfet.sym} 120 700 0 0 {name=Npad_bit0_n model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 140 670 0 1 {name=l156 lab=on}
C {lab_pin.sym} 100 700 0 0 {name=l157 lab=pad}
C {lab_pin.sym} 140 730 0 1 {name=l158 lab=pad_bit0_source_n_a}
C {lab_pin.sym} 140 700 0 1 {name=l159 lab=vss}
T {1 fin: LSB unit, half gm by its stacked switch} 160 690 0 0 0.2 0.2 {}
C {devices/nfet.sym} 120 820 0 0 {name=Npad_bit0_switch_n_a model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 140 790 0 1 {name=l160 lab=pad_bit0_source_n_a}
C {lab_pin.sym} 100 820 0 0 {name=l161 lab=vss}
C {lab_pin.sym} 140 850 0 1 {name=l162 lab=pad_bit0_source_n_b}
C {lab_pin.sym} 140 820 0 1 {name=l163 lab=vss}
T {1 fin, 2 stacked: degenerates the unit to half} 160 810 0 0 0.2 0.2 {}
C {devices/nfet.sym} 120 940 0 0 {name=Npad_bit0_switch_n_b model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 140 910 0 1 {name=l164 lab=pad_bit0_source_n_b}
C {lab_pin.sym} 100 940 0 0 {name=l165 lab=vss}
C {lab_pin.sym} 140 970 0 1 {name=l166 lab=vss}
C {lab_pin.sym} 140 940 0 1 {name=l167 lab=vss}
T {1 fin: second of the stack} 160 930 0 0 0.2 0.2 {}
C {devices/pfet.sym} 120 1060 0 0 {name=Npad_bit0_p model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 140 1030 0 1 {name=l168 lab=on}
C {lab_pin.sym} 100 1060 0 0 {name=l169 lab=pad}
C {lab_pin.sym} 140 1090 0 1 {name=l170 lab=pad_bit0_source_p_a}
C {lab_pin.sym} 140 1060 0 1 {name=l171 lab=vdd}
T {1 fin: LSB unit, P half} 160 1050 0 0 0.2 0.2 {}
C {devices/pfet.sym} 120 1180 0 0 {name=Npad_bit0_switch_p_a model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 140 1150 0 1 {name=l172 lab=pad_bit0_source_p_a}
C {lab_pin.sym} 100 1180 0 0 {name=l173 lab=vdd}
C {lab_pin.sym} 140 1210 0 1 {name=l174 lab=pad_bit0_source_p_b}
C {lab_pin.sym} 140 1180 0 1 {name=l175 lab=vdd}
T {1 fin, 2 stacked: as the N side} 160 1170 0 0 0.2 0.2 {}
C {devices/pfet.sym} 120 1300 0 0 {name=Npad_bit0_switch_p_b model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 140 1270 0 1 {name=l176 lab=pad_bit0_source_p_b}
C {lab_pin.sym} 100 1300 0 0 {name=l177 lab=vdd}
C {lab_pin.sym} 140 1330 0 1 {name=l178 lab=vdd}
C {lab_pin.sym} 140 1300 0 1 {name=l179 lab=vdd}
T {1 fin: second of the stack} 160 1290 0 0 0.2 0.2 {}
C {devices/nfet.sym} 640 700 0 0 {name=Npad_bit1_n model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 660 670 0 1 {name=l180 lab=on}
C {lab_pin.sym} 620 700 0 0 {name=l181 lab=pad}
C {lab_pin.sym} 660 730 0 1 {name=l182 lab=pad_bit1_source_n}
C {lab_pin.sym} 660 700 0 1 {name=l183 lab=vss}
T {1 fin: binary weight, 1 units} 680 690 0 0 0.2 0.2 {}
C {devices/nfet.sym} 640 820 0 0 {name=Npad_bit1_switch_n model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 660 790 0 1 {name=l184 lab=pad_bit1_source_n}
C {lab_pin.sym} 620 820 0 0 {name=l185 lab=vss}
C {lab_pin.sym} 660 850 0 1 {name=l186 lab=vss}
C {lab_pin.sym} 660 820 0 1 {name=l187 lab=vss}
T {8 fins: 8x the unit, 5 % degeneration in every weight} 680 810 0 0 0.2 0.2 {}
C {devices/pfet.sym} 640 1060 0 0 {name=Npad_bit1_p model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 660 1030 0 1 {name=l188 lab=on}
C {lab_pin.sym} 620 1060 0 0 {name=l189 lab=pad}
C {lab_pin.sym} 660 1090 0 1 {name=l190 lab=pad_bit1_source_p}
C {lab_pin.sym} 660 1060 0 1 {name=l191 lab=vdd}
T {1 fin: P half of the unit} 680 1050 0 0 0.2 0.2 {}
C {devices/pfet.sym} 640 1180 0 0 {name=Npad_bit1_switch_p model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 660 1150 0 1 {name=l192 lab=pad_bit1_source_p}
C {lab_pin.sym} 620 1180 0 0 {name=l193 lab=vdd}
C {lab_pin.sym} 660 1210 0 1 {name=l194 lab=vdd}
C {lab_pin.sym} 660 1180 0 1 {name=l195 lab=vdd}
T {8 fins: 8x the unit} 680 1170 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1160 700 0 0 {name=Npad_bit2_n model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1180 670 0 1 {name=l196 lab=on}
C {lab_pin.sym} 1140 700 0 0 {name=l197 lab=pad}
C {lab_pin.sym} 1180 730 0 1 {name=l198 lab=pad_bit2_source_n}
C {lab_pin.sym} 1180 700 0 1 {name=l199 lab=vss}
T {2 fins: binary weight, 2 units} 1200 690 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1160 820 0 0 {name=Npad_bit2_switch_n model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 1180 790 0 1 {name=l200 lab=pad_bit2_source_n}
C {lab_pin.sym} 1140 820 0 0 {name=l201 lab=vss}
C {lab_pin.sym} 1180 850 0 1 {name=l202 lab=vss}
C {lab_pin.sym} 1180 820 0 1 {name=l203 lab=vss}
T {16 fins: 8x the unit, 5 % degeneration in every weight} 1200 810 0 0 0.2 0.2 {}
C {devices/pfet.sym} 1160 1060 0 0 {name=Npad_bit2_p model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1180 1030 0 1 {name=l204 lab=on}
C {lab_pin.sym} 1140 1060 0 0 {name=l205 lab=pad}
C {lab_pin.sym} 1180 1090 0 1 {name=l206 lab=pad_bit2_source_p}
C {lab_pin.sym} 1180 1060 0 1 {name=l207 lab=vdd}
T {2 fins: P half of the unit} 1200 1050 0 0 0.2 0.2 {}
C {devices/pfet.sym} 1160 1180 0 0 {name=Npad_bit2_switch_p model=pmos_lvt l=20n nfin=16}
C {lab_pin.sym} 1180 1150 0 1 {name=l208 lab=pad_bit2_source_p}
C {lab_pin.sym} 1140 1180 0 0 {name=l209 lab=vdd}
C {lab_pin.sym} 1180 1210 0 1 {name=l210 lab=vdd}
C {lab_pin.sym} 1180 1180 0 1 {name=l211 lab=vdd}
T {16 fins: 8x the unit} 1200 1170 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1680 700 0 0 {name=Npad_bit3_n model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1700 670 0 1 {name=l212 lab=on}
C {lab_pin.sym} 1660 700 0 0 {name=l213 lab=pad}
C {lab_pin.sym} 1700 730 0 1 {name=l214 lab=pad_bit3_source_n}
C {lab_pin.sym} 1700 700 0 1 {name=l215 lab=vss}
T {4 fins: binary weight, 4 units} 1720 690 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1680 820 0 0 {name=Npad_bit3_switch_n model=nmos_lvt l=20n nfin=32}
C {lab_pin.sym} 1700 790 0 1 {name=l216 lab=pad_bit3_source_n}
C {lab_pin.sym} 1660 820 0 0 {name=l217 lab=vss}
C {lab_pin.sym} 1700 850 0 1 {name=l218 lab=vss}
C {lab_pin.sym} 1700 820 0 1 {name=l219 lab=vss}
T {32 fins: 8x the unit, 5 % degeneration in every weight} 1720 810 0 0 0.2 0.2 {}
C {devices/pfet.sym} 1680 1060 0 0 {name=Npad_bit3_p model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1700 1030 0 1 {name=l220 lab=on}
C {lab_pin.sym} 1660 1060 0 0 {name=l221 lab=pad}
C {lab_pin.sym} 1700 1090 0 1 {name=l222 lab=pad_bit3_source_p}
C {lab_pin.sym} 1700 1060 0 1 {name=l223 lab=vdd}
T {4 fins: P half of the unit} 1720 1050 0 0 0.2 0.2 {}
C {devices/pfet.sym} 1680 1180 0 0 {name=Npad_bit3_switch_p model=pmos_lvt l=20n nfin=32}
C {lab_pin.sym} 1700 1150 0 1 {name=l224 lab=pad_bit3_source_p}
C {lab_pin.sym} 1660 1180 0 0 {name=l225 lab=vdd}
C {lab_pin.sym} 1700 1210 0 1 {name=l226 lab=vdd}
C {lab_pin.sym} 1700 1180 0 1 {name=l227 lab=vdd}
T {32 fins: 8x the unit} 1720 1170 0 0 0.2 0.2 {}
C {devices/nfet.sym} 2200 700 0 0 {name=Npad_bit4_n model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 2220 670 0 1 {name=l228 lab=on}
C {lab_pin.sym} 2180 700 0 0 {name=l229 lab=pad}
C {lab_pin.sym} 2220 730 0 1 {name=l230 lab=pad_bit4_source_n}
C {lab_pin.sym} 2220 700 0 1 {name=l231 lab=vss}
T {8 fins: binary weight, 8 units} 2240 690 0 0 0.2 0.2 {}
C {devices/nfet.sym} 2200 820 0 0 {name=Npad_bit4_switch_n model=nmos_lvt l=20n nfin=64}
C {lab_pin.sym} 2220 790 0 1 {name=l232 lab=pad_bit4_source_n}
C {lab_pin.sym} 2180 820 0 0 {name=l233 lab=vdd}
C {lab_pin.sym} 2220 850 0 1 {name=l234 lab=vss}
C {lab_pin.sym} 2220 820 0 1 {name=l235 lab=vss}
T {64 fins: 8x the unit, 5 % degeneration in every weight} 2240 810 0 0 0.2 0.2 {}
C {devices/pfet.sym} 2200 1060 0 0 {name=Npad_bit4_p model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 2220 1030 0 1 {name=l236 lab=on}
C {lab_pin.sym} 2180 1060 0 0 {name=l237 lab=pad}
C {lab_pin.sym} 2220 1090 0 1 {name=l238 lab=pad_bit4_source_p}
C {lab_pin.sym} 2220 1060 0 1 {name=l239 lab=vdd}
T {8 fins: P half of the unit} 2240 1050 0 0 0.2 0.2 {}
C {devices/pfet.sym} 2200 1180 0 0 {name=Npad_bit4_switch_p model=pmos_lvt l=20n nfin=64}
C {lab_pin.sym} 2220 1150 0 1 {name=l240 lab=pad_bit4_source_p}
C {lab_pin.sym} 2180 1180 0 0 {name=l241 lab=vss}
C {lab_pin.sym} 2220 1210 0 1 {name=l242 lab=vdd}
C {lab_pin.sym} 2220 1180 0 1 {name=l243 lab=vdd}
T {64 fins: 8x the unit} 2240 1170 0 0 0.2 0.2 {}
T {LOADS: shorted inverters; CROSS PAIR: inverters op to on and on to op} -460 1420 0 0 0.2 0.2 {}
C {devices/nfet.sym} -400 1500 0 0 {name=Nload_op_n model=nmos_lvt l=20n nfin=44}
C {lab_pin.sym} -380 1470 0 1 {name=l244 lab=op}
C {lab_pin.sym} -420 1500 0 0 {name=l245 lab=op}
C {lab_pin.sym} -380 1530 0 1 {name=l246 lab=vss}
C {lab_pin.sym} -380 1500 0 1 {name=l247 lab=vss}
T {44 fins: diode load about 2.1 g_in, DM gain 1 with the cross pair} -360 1490 0 0 0.2 0.2 {}
C {devices/pfet.sym} -400 1620 0 0 {name=Nload_op_p model=pmos_lvt l=20n nfin=44}
C {lab_pin.sym} -380 1590 0 1 {name=l248 lab=op}
C {lab_pin.sym} -420 1620 0 0 {name=l249 lab=op}
C {lab_pin.sym} -380 1650 0 1 {name=l250 lab=vdd}
C {lab_pin.sym} -380 1620 0 1 {name=l251 lab=vdd}
T {44 fins: P half, 1:1} -360 1610 0 0 0.2 0.2 {}
C {devices/nfet.sym} 120 1500 0 0 {name=Nload_on_n model=nmos_lvt l=20n nfin=44}
C {lab_pin.sym} 140 1470 0 1 {name=l252 lab=on}
C {lab_pin.sym} 100 1500 0 0 {name=l253 lab=on}
C {lab_pin.sym} 140 1530 0 1 {name=l254 lab=vss}
C {lab_pin.sym} 140 1500 0 1 {name=l255 lab=vss}
T {44 fins: as op} 160 1490 0 0 0.2 0.2 {}
C {devices/pfet.sym} 120 1620 0 0 {name=Nload_on_p model=pmos_lvt l=20n nfin=44}
C {lab_pin.sym} 140 1590 0 1 {name=l256 lab=on}
C {lab_pin.sym} 100 1620 0 0 {name=l257 lab=on}
C {lab_pin.sym} 140 1650 0 1 {name=l258 lab=vdd}
C {lab_pin.sym} 140 1620 0 1 {name=l259 lab=vdd}
T {44 fins: as op} 160 1610 0 0 0.2 0.2 {}
C {devices/nfet.sym} 640 1500 0 0 {name=Ncross_op_n model=nmos_lvt l=20n nfin=27}
C {lab_pin.sym} 660 1470 0 1 {name=l260 lab=op}
C {lab_pin.sym} 620 1500 0 0 {name=l261 lab=on}
C {lab_pin.sym} 660 1530 0 1 {name=l262 lab=vss}
C {lab_pin.sym} 660 1500 0 1 {name=l263 lab=vss}
T {27 fins: about 1.3 g_in; CM gain 0.27} 680 1490 0 0 0.2 0.2 {}
C {devices/pfet.sym} 640 1620 0 0 {name=Ncross_op_p model=pmos_lvt l=20n nfin=27}
C {lab_pin.sym} 660 1590 0 1 {name=l264 lab=op}
C {lab_pin.sym} 620 1620 0 0 {name=l265 lab=on}
C {lab_pin.sym} 660 1650 0 1 {name=l266 lab=vdd}
C {lab_pin.sym} 660 1620 0 1 {name=l267 lab=vdd}
T {27 fins: P half} 680 1610 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1160 1500 0 0 {name=Ncross_on_n model=nmos_lvt l=20n nfin=27}
C {lab_pin.sym} 1180 1470 0 1 {name=l268 lab=on}
C {lab_pin.sym} 1140 1500 0 0 {name=l269 lab=op}
C {lab_pin.sym} 1180 1530 0 1 {name=l270 lab=vss}
C {lab_pin.sym} 1180 1500 0 1 {name=l271 lab=vss}
T {27 fins: as op} 1200 1490 0 0 0.2 0.2 {}
C {devices/pfet.sym} 1160 1620 0 0 {name=Ncross_on_p model=pmos_lvt l=20n nfin=27}
C {lab_pin.sym} 1180 1590 0 1 {name=l272 lab=on}
C {lab_pin.sym} 1140 1620 0 0 {name=l273 lab=op}
C {lab_pin.sym} 1180 1650 0 1 {name=l274 lab=vdd}
C {lab_pin.sym} 1180 1620 0 1 {name=l275 lab=vdd}
T {27 fins: as op} 1200 1610 0 0 0.2 0.2 {}
T {WIRE LOADS: cwire on every net but the supplies} -460 1760 0 0 0.2 0.2 {}
C {capa.sym} -400 1860 0 0 {name=Cw_pad value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} -400 1830 0 0 {name=l276 lab=pad}
C {lab_pin.sym} -400 1890 0 0 {name=l277 lab=vss}
C {capa.sym} -280 1860 0 0 {name=Cw_rep value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} -280 1830 0 0 {name=l278 lab=rep}
C {lab_pin.sym} -280 1890 0 0 {name=l279 lab=vss}
C {capa.sym} -160 1860 0 0 {name=Cw_eg4 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} -160 1830 0 0 {name=l280 lab=eg4}
C {lab_pin.sym} -160 1890 0 0 {name=l281 lab=vss}
C {capa.sym} -40 1860 0 0 {name=Cw_eg3 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} -40 1830 0 0 {name=l282 lab=eg3}
C {lab_pin.sym} -40 1890 0 0 {name=l283 lab=vss}
C {capa.sym} 80 1860 0 0 {name=Cw_eg2 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 80 1830 0 0 {name=l284 lab=eg2}
C {lab_pin.sym} 80 1890 0 0 {name=l285 lab=vss}
C {capa.sym} 200 1860 0 0 {name=Cw_eg1 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 200 1830 0 0 {name=l286 lab=eg1}
C {lab_pin.sym} 200 1890 0 0 {name=l287 lab=vss}
C {capa.sym} 320 1860 0 0 {name=Cw_eg0 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 320 1830 0 0 {name=l288 lab=eg0}
C {lab_pin.sym} 320 1890 0 0 {name=l289 lab=vss}
C {capa.sym} 440 1860 0 0 {name=Cw_op value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 440 1830 0 0 {name=l290 lab=op}
C {lab_pin.sym} 440 1890 0 0 {name=l291 lab=vss}
C {capa.sym} 560 1860 0 0 {name=Cw_on value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 560 1830 0 0 {name=l292 lab=on}
C {lab_pin.sym} 560 1890 0 0 {name=l293 lab=vss}
C {capa.sym} 680 1860 0 0 {name=Cw_eg0_bar value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 680 1830 0 0 {name=l294 lab=eg0_bar}
C {lab_pin.sym} 680 1890 0 0 {name=l295 lab=vss}
C {capa.sym} -400 1980 0 0 {name=Cw_eg1_bar value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} -400 1950 0 0 {name=l296 lab=eg1_bar}
C {lab_pin.sym} -400 2010 0 0 {name=l297 lab=vss}
C {capa.sym} -280 1980 0 0 {name=Cw_eg2_bar value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} -280 1950 0 0 {name=l298 lab=eg2_bar}
C {lab_pin.sym} -280 2010 0 0 {name=l299 lab=vss}
C {capa.sym} -160 1980 0 0 {name=Cw_eg3_bar value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} -160 1950 0 0 {name=l300 lab=eg3_bar}
C {lab_pin.sym} -160 2010 0 0 {name=l301 lab=vss}
C {capa.sym} -40 1980 0 0 {name=Cw_eg4_bar value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} -40 1950 0 0 {name=l302 lab=eg4_bar}
C {lab_pin.sym} -40 2010 0 0 {name=l303 lab=vss}
C {capa.sym} 80 1980 0 0 {name=Cw_rep_bit0_source_n_a value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 80 1950 0 0 {name=l304 lab=rep_bit0_source_n_a}
C {lab_pin.sym} 80 2010 0 0 {name=l305 lab=vss}
C {capa.sym} 200 1980 0 0 {name=Cw_rep_bit0_source_n_b value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 200 1950 0 0 {name=l306 lab=rep_bit0_source_n_b}
C {lab_pin.sym} 200 2010 0 0 {name=l307 lab=vss}
C {capa.sym} 320 1980 0 0 {name=Cw_rep_bit0_source_p_a value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 320 1950 0 0 {name=l308 lab=rep_bit0_source_p_a}
C {lab_pin.sym} 320 2010 0 0 {name=l309 lab=vss}
C {capa.sym} 440 1980 0 0 {name=Cw_rep_bit0_source_p_b value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 440 1950 0 0 {name=l310 lab=rep_bit0_source_p_b}
C {lab_pin.sym} 440 2010 0 0 {name=l311 lab=vss}
C {capa.sym} 560 1980 0 0 {name=Cw_rep_bit1_source_n value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 560 1950 0 0 {name=l312 lab=rep_bit1_source_n}
C {lab_pin.sym} 560 2010 0 0 {name=l313 lab=vss}
C {capa.sym} 680 1980 0 0 {name=Cw_rep_bit1_source_p value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 680 1950 0 0 {name=l314 lab=rep_bit1_source_p}
C {lab_pin.sym} 680 2010 0 0 {name=l315 lab=vss}
C {capa.sym} -400 2100 0 0 {name=Cw_rep_bit2_source_n value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} -400 2070 0 0 {name=l316 lab=rep_bit2_source_n}
C {lab_pin.sym} -400 2130 0 0 {name=l317 lab=vss}
C {capa.sym} -280 2100 0 0 {name=Cw_rep_bit2_source_p value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} -280 2070 0 0 {name=l318 lab=rep_bit2_source_p}
C {lab_pin.sym} -280 2130 0 0 {name=l319 lab=vss}
C {capa.sym} -160 2100 0 0 {name=Cw_rep_bit3_source_n value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} -160 2070 0 0 {name=l320 lab=rep_bit3_source_n}
C {lab_pin.sym} -160 2130 0 0 {name=l321 lab=vss}
C {capa.sym} -40 2100 0 0 {name=Cw_rep_bit3_source_p value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} -40 2070 0 0 {name=l322 lab=rep_bit3_source_p}
C {lab_pin.sym} -40 2130 0 0 {name=l323 lab=vss}
C {capa.sym} 80 2100 0 0 {name=Cw_rep_bit4_source_n value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 80 2070 0 0 {name=l324 lab=rep_bit4_source_n}
C {lab_pin.sym} 80 2130 0 0 {name=l325 lab=vss}
C {capa.sym} 200 2100 0 0 {name=Cw_rep_bit4_source_p value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 200 2070 0 0 {name=l326 lab=rep_bit4_source_p}
C {lab_pin.sym} 200 2130 0 0 {name=l327 lab=vss}
C {capa.sym} 320 2100 0 0 {name=Cw_pad_bit0_source_n_a value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 320 2070 0 0 {name=l328 lab=pad_bit0_source_n_a}
C {lab_pin.sym} 320 2130 0 0 {name=l329 lab=vss}
C {capa.sym} 440 2100 0 0 {name=Cw_pad_bit0_source_n_b value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 440 2070 0 0 {name=l330 lab=pad_bit0_source_n_b}
C {lab_pin.sym} 440 2130 0 0 {name=l331 lab=vss}
C {capa.sym} 560 2100 0 0 {name=Cw_pad_bit0_source_p_a value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 560 2070 0 0 {name=l332 lab=pad_bit0_source_p_a}
C {lab_pin.sym} 560 2130 0 0 {name=l333 lab=vss}
C {capa.sym} 680 2100 0 0 {name=Cw_pad_bit0_source_p_b value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 680 2070 0 0 {name=l334 lab=pad_bit0_source_p_b}
C {lab_pin.sym} 680 2130 0 0 {name=l335 lab=vss}
C {capa.sym} -400 2220 0 0 {name=Cw_pad_bit1_source_n value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} -400 2190 0 0 {name=l336 lab=pad_bit1_source_n}
C {lab_pin.sym} -400 2250 0 0 {name=l337 lab=vss}
C {capa.sym} -280 2220 0 0 {name=Cw_pad_bit1_source_p value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} -280 2190 0 0 {name=l338 lab=pad_bit1_source_p}
C {lab_pin.sym} -280 2250 0 0 {name=l339 lab=vss}
C {capa.sym} -160 2220 0 0 {name=Cw_pad_bit2_source_n value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} -160 2190 0 0 {name=l340 lab=pad_bit2_source_n}
C {lab_pin.sym} -160 2250 0 0 {name=l341 lab=vss}
C {capa.sym} -40 2220 0 0 {name=Cw_pad_bit2_source_p value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} -40 2190 0 0 {name=l342 lab=pad_bit2_source_p}
C {lab_pin.sym} -40 2250 0 0 {name=l343 lab=vss}
C {capa.sym} 80 2220 0 0 {name=Cw_pad_bit3_source_n value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 80 2190 0 0 {name=l344 lab=pad_bit3_source_n}
C {lab_pin.sym} 80 2250 0 0 {name=l345 lab=vss}
C {capa.sym} 200 2220 0 0 {name=Cw_pad_bit3_source_p value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 200 2190 0 0 {name=l346 lab=pad_bit3_source_p}
C {lab_pin.sym} 200 2250 0 0 {name=l347 lab=vss}
C {capa.sym} 320 2220 0 0 {name=Cw_pad_bit4_source_n value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 320 2190 0 0 {name=l348 lab=pad_bit4_source_n}
C {lab_pin.sym} 320 2250 0 0 {name=l349 lab=vss}
C {capa.sym} 440 2220 0 0 {name=Cw_pad_bit4_source_p value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 440 2190 0 0 {name=l350 lab=pad_bit4_source_p}
C {lab_pin.sym} 440 2250 0 0 {name=l351 lab=vss}
