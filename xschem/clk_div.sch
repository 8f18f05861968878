v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 4 0 -300 2400 -300 {}
T {clk_div.sch} 0 -280 0 0 0.5 0.5 {}
T {divide by 2 and 4, ck2_0 retimed on ck180} 800 -280 0 0 0.5 0.5 {}
L 4 0 -230 2400 -230 {}
C {pmos_lvt.sym} 0 0 0 0 {name=N1 nfin=6 nf=1}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=ck0}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=ck0_n}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {local clock, same pin load as ck180} -20 50 0 0 0.16 0.16 {}
C {nmos_lvt.sym} 600 0 0 0 {name=N2 nfin=5 nf=1}
C {lab_pin.sym} 580 0 0 0 {name=l5 lab=ck0}
C {lab_pin.sym} 620 -30 0 1 {name=l6 lab=ck0_n}
C {lab_pin.sym} 620 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 620 0 0 1 {name=l8 lab=vss}
T {local clock, same pin load as ck180} 580 50 0 0 0.16 0.16 {}
C {pmos_lvt.sym} 1200 0 0 0 {name=N3 nfin=6 nf=1}
C {lab_pin.sym} 1180 0 0 0 {name=l9 lab=ck0_n}
C {lab_pin.sym} 1220 30 0 1 {name=l10 lab=ck0_p}
C {lab_pin.sym} 1220 -30 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 1220 0 0 1 {name=l12 lab=vdd}
T {local clock for the half-rate flop} 1180 50 0 0 0.16 0.16 {}
C {nmos_lvt.sym} 1800 0 0 0 {name=N4 nfin=5 nf=1}
C {lab_pin.sym} 1780 0 0 0 {name=l13 lab=ck0_n}
C {lab_pin.sym} 1820 -30 0 1 {name=l14 lab=ck0_p}
C {lab_pin.sym} 1820 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1820 0 0 1 {name=l16 lab=vss}
T {local clock for the half-rate flop} 1780 50 0 0 0.16 0.16 {}
C {pmos_lvt.sym} 2400 0 0 0 {name=N5 nfin=6 nf=1}
C {lab_pin.sym} 2380 0 0 0 {name=l17 lab=ck180}
C {lab_pin.sym} 2420 30 0 1 {name=l18 lab=ck180_n}
C {lab_pin.sym} 2420 -30 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 2420 0 0 1 {name=l20 lab=vdd}
T {local clock, same pin load as ck0} 2380 50 0 0 0.16 0.16 {}
C {nmos_lvt.sym} 3000 0 0 0 {name=N6 nfin=5 nf=1}
C {lab_pin.sym} 2980 0 0 0 {name=l21 lab=ck180}
C {lab_pin.sym} 3020 -30 0 1 {name=l22 lab=ck180_n}
C {lab_pin.sym} 3020 30 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 3020 0 0 1 {name=l24 lab=vss}
T {local clock, same pin load as ck0} 2980 50 0 0 0.16 0.16 {}
C {pmos_lvt.sym} 3600 0 0 0 {name=N7 nfin=8 nf=1}
C {lab_pin.sym} 3580 0 0 0 {name=l25 lab=ck180_n}
C {lab_pin.sym} 3620 30 0 1 {name=l26 lab=ck180_p}
C {lab_pin.sym} 3620 -30 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 3620 0 0 1 {name=l28 lab=vdd}
T {local clock for the retime and quarter flops} 3580 50 0 0 0.16 0.16 {}
C {nmos_lvt.sym} 4200 0 0 0 {name=N8 nfin=6 nf=1}
C {lab_pin.sym} 4180 0 0 0 {name=l29 lab=ck180_n}
C {lab_pin.sym} 4220 -30 0 1 {name=l30 lab=ck180_p}
C {lab_pin.sym} 4220 30 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 4220 0 0 1 {name=l32 lab=vss}
T {local clock for the retime and quarter flops} 4180 50 0 0 0.16 0.16 {}
C {pmos_lvt.sym} 0 260 0 0 {name=N9 nfin=2 nf=1}
C {lab_pin.sym} -20 260 0 0 {name=l33 lab=rst_n}
C {lab_pin.sym} 20 290 0 1 {name=l34 lab=reset}
C {lab_pin.sym} 20 230 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 20 260 0 1 {name=l36 lab=vdd}
T {reset buffer, slow pin} -20 310 0 0 0.16 0.16 {}
C {nmos_lvt.sym} 600 260 0 0 {name=N10 nfin=1 nf=1}
C {lab_pin.sym} 580 260 0 0 {name=l37 lab=rst_n}
C {lab_pin.sym} 620 230 0 1 {name=l38 lab=reset}
C {lab_pin.sym} 620 290 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 620 260 0 1 {name=l40 lab=vss}
T {reset buffer, slow pin} 580 310 0 0 0.16 0.16 {}
C {pmos_lvt.sym} 1200 260 0 0 {name=N11 nfin=2 nf=1}
C {lab_pin.sym} 1180 260 0 0 {name=l41 lab=reset}
C {lab_pin.sym} 1220 290 0 1 {name=l42 lab=reset_n}
C {lab_pin.sym} 1220 230 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 1220 260 0 1 {name=l44 lab=vdd}
T {reset buffer, slow pin} 1180 310 0 0 0.16 0.16 {}
C {nmos_lvt.sym} 1800 260 0 0 {name=N12 nfin=1 nf=1}
C {lab_pin.sym} 1780 260 0 0 {name=l45 lab=reset}
C {lab_pin.sym} 1820 230 0 1 {name=l46 lab=reset_n}
C {lab_pin.sym} 1820 290 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1820 260 0 1 {name=l48 lab=vss}
T {reset buffer, slow pin} 1780 310 0 0 0.16 0.16 {}
C {nmos_lvt.sym} 2400 260 0 0 {name=N13 nfin=3 nf=1}
C {lab_pin.sym} 2380 260 0 0 {name=l49 lab=ck0_n}
C {lab_pin.sym} 2420 230 0 1 {name=l50 lab=half_master}
C {lab_pin.sym} 2420 290 0 1 {name=l51 lab=half_feedback}
C {lab_pin.sym} 2420 260 0 1 {name=l52 lab=vss}
T {half master gate, 3 fins overdrive the 1-fin keeper} 2380 310 0 0 0.16 0.16 {}
C {pmos_lvt.sym} 3000 260 0 0 {name=N14 nfin=3 nf=1}
C {lab_pin.sym} 2980 260 0 0 {name=l53 lab=ck0_p}
C {lab_pin.sym} 3020 290 0 1 {name=l54 lab=half_master}
C {lab_pin.sym} 3020 230 0 1 {name=l55 lab=half_feedback}
C {lab_pin.sym} 3020 260 0 1 {name=l56 lab=vdd}
T {half master gate, 3 fins overdrive the 1-fin keeper} 2980 310 0 0 0.16 0.16 {}
C {pmos_lvt.sym} 3600 260 0 0 {name=N15 nfin=4 nf=1}
C {lab_pin.sym} 3580 260 0 0 {name=l57 lab=half_master}
C {lab_pin.sym} 3620 290 0 1 {name=l58 lab=half_master_b}
C {lab_pin.sym} 3620 230 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 3620 260 0 1 {name=l60 lab=vdd}
T {half master NAND, reset forces it high} 3580 310 0 0 0.16 0.16 {}
C {pmos_lvt.sym} 4200 260 0 0 {name=N16 nfin=4 nf=1}
C {lab_pin.sym} 4180 260 0 0 {name=l61 lab=reset_n}
C {lab_pin.sym} 4220 290 0 1 {name=l62 lab=half_master_b}
C {lab_pin.sym} 4220 230 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 4220 260 0 1 {name=l64 lab=vdd}
T {half master NAND, reset forces it high} 4180 310 0 0 0.16 0.16 {}
C {nmos_lvt.sym} 0 520 0 0 {name=N17 nfin=4 nf=1}
C {lab_pin.sym} -20 520 0 0 {name=l65 lab=half_master}
C {lab_pin.sym} 20 490 0 1 {name=l66 lab=half_master_b}
C {lab_pin.sym} 20 550 0 1 {name=l67 lab=half_master_nd}
C {lab_pin.sym} 20 520 0 1 {name=l68 lab=vss}
T {half master NAND, reset forces it high} -20 570 0 0 0.16 0.16 {}
C {nmos_lvt.sym} 600 520 0 0 {name=N18 nfin=4 nf=1}
C {lab_pin.sym} 580 520 0 0 {name=l69 lab=reset_n}
C {lab_pin.sym} 620 490 0 1 {name=l70 lab=half_master_nd}
C {lab_pin.sym} 620 550 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 620 520 0 1 {name=l72 lab=vss}
T {half master NAND, reset forces it high} 580 570 0 0 0.16 0.16 {}
C {pmos_lvt.sym} 1200 520 0 0 {name=N19 nfin=1 nf=1}
C {lab_pin.sym} 1180 520 0 0 {name=l73 lab=half_master_b}
C {lab_pin.sym} 1220 550 0 1 {name=l74 lab=half_master_keep_pu}
C {lab_pin.sym} 1220 490 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 1220 520 0 1 {name=l76 lab=vdd}
T {half master keeper, minimum so the gate wins} 1180 570 0 0 0.16 0.16 {}
C {pmos_lvt.sym} 1800 520 0 0 {name=N20 nfin=1 nf=1}
C {lab_pin.sym} 1780 520 0 0 {name=l77 lab=ck0_n}
C {lab_pin.sym} 1820 550 0 1 {name=l78 lab=half_master}
C {lab_pin.sym} 1820 490 0 1 {name=l79 lab=half_master_keep_pu}
C {lab_pin.sym} 1820 520 0 1 {name=l80 lab=vdd}
T {half master keeper, minimum so the gate wins} 1780 570 0 0 0.16 0.16 {}
C {nmos_lvt.sym} 2400 520 0 0 {name=N21 nfin=1 nf=1}
C {lab_pin.sym} 2380 520 0 0 {name=l81 lab=ck0_p}
C {lab_pin.sym} 2420 490 0 1 {name=l82 lab=half_master}
C {lab_pin.sym} 2420 550 0 1 {name=l83 lab=half_master_keep_pd}
C {lab_pin.sym} 2420 520 0 1 {name=l84 lab=vss}
T {half master keeper, minimum so the gate wins} 2380 570 0 0 0.16 0.16 {}
C {nmos_lvt.sym} 3000 520 0 0 {name=N22 nfin=1 nf=1}
C {lab_pin.sym} 2980 520 0 0 {name=l85 lab=half_master_b}
C {lab_pin.sym} 3020 490 0 1 {name=l86 lab=half_master_keep_pd}
C {lab_pin.sym} 3020 550 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 3020 520 0 1 {name=l88 lab=vss}
T {half master keeper, minimum so the gate wins} 2980 570 0 0 0.16 0.16 {}
C {nmos_lvt.sym} 3600 520 0 0 {name=N23 nfin=3 nf=1}
C {lab_pin.sym} 3580 520 0 0 {name=l89 lab=ck0_p}
C {lab_pin.sym} 3620 490 0 1 {name=l90 lab=half_slave}
C {lab_pin.sym} 3620 550 0 1 {name=l91 lab=half_master_b}
C {lab_pin.sym} 3620 520 0 1 {name=l92 lab=vss}
T {half slave gate, 3 fins overdrive the 1-fin keeper} 3580 570 0 0 0.16 0.16 {}
C {pmos_lvt.sym} 4200 520 0 0 {name=N24 nfin=3 nf=1}
C {lab_pin.sym} 4180 520 0 0 {name=l93 lab=ck0_n}
C {lab_pin.sym} 4220 550 0 1 {name=l94 lab=half_slave}
C {lab_pin.sym} 4220 490 0 1 {name=l95 lab=half_master_b}
C {lab_pin.sym} 4220 520 0 1 {name=l96 lab=vdd}
T {half slave gate, 3 fins overdrive the 1-fin keeper} 4180 570 0 0 0.16 0.16 {}
C {pmos_lvt.sym} 0 780 0 0 {name=N25 nfin=8 nf=1}
C {lab_pin.sym} -20 780 0 0 {name=l97 lab=half_slave}
C {lab_pin.sym} 20 810 0 1 {name=l98 lab=half_slave_nr}
C {lab_pin.sym} 20 750 0 1 {name=l99 lab=vdd}
C {lab_pin.sym} 20 780 0 1 {name=l100 lab=vdd}
T {half slave NOR, reset forces q low, stacked pull-up doubled} -20 830 0 0 0.16 0.16 {}
C {pmos_lvt.sym} 600 780 0 0 {name=N26 nfin=8 nf=1}
C {lab_pin.sym} 580 780 0 0 {name=l101 lab=reset}
C {lab_pin.sym} 620 810 0 1 {name=l102 lab=half_slave_b}
C {lab_pin.sym} 620 750 0 1 {name=l103 lab=half_slave_nr}
C {lab_pin.sym} 620 780 0 1 {name=l104 lab=vdd}
T {half slave NOR, reset forces q low, stacked pull-up doubled} 580 830 0 0 0.16 0.16 {}
C {nmos_lvt.sym} 1200 780 0 0 {name=N27 nfin=4 nf=1}
C {lab_pin.sym} 1180 780 0 0 {name=l105 lab=half_slave}
C {lab_pin.sym} 1220 750 0 1 {name=l106 lab=half_slave_b}
C {lab_pin.sym} 1220 810 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 1220 780 0 1 {name=l108 lab=vss}
T {half slave NOR, reset forces q low, stacked pull-up doubled} 1180 830 0 0 0.16 0.16 {}
C {nmos_lvt.sym} 1800 780 0 0 {name=N28 nfin=4 nf=1}
C {lab_pin.sym} 1780 780 0 0 {name=l109 lab=reset}
C {lab_pin.sym} 1820 750 0 1 {name=l110 lab=half_slave_b}
C {lab_pin.sym} 1820 810 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 1820 780 0 1 {name=l112 lab=vss}
T {half slave NOR, reset forces q low, stacked pull-up doubled} 1780 830 0 0 0.16 0.16 {}
C {pmos_lvt.sym} 2400 780 0 0 {name=N29 nfin=1 nf=1}
C {lab_pin.sym} 2380 780 0 0 {name=l113 lab=half_slave_b}
C {lab_pin.sym} 2420 810 0 1 {name=l114 lab=half_slave_keep_pu}
C {lab_pin.sym} 2420 750 0 1 {name=l115 lab=vdd}
C {lab_pin.sym} 2420 780 0 1 {name=l116 lab=vdd}
T {half slave keeper, minimum so the gate wins} 2380 830 0 0 0.16 0.16 {}
C {pmos_lvt.sym} 3000 780 0 0 {name=N30 nfin=1 nf=1}
C {lab_pin.sym} 2980 780 0 0 {name=l117 lab=ck0_p}
C {lab_pin.sym} 3020 810 0 1 {name=l118 lab=half_slave}
C {lab_pin.sym} 3020 750 0 1 {name=l119 lab=half_slave_keep_pu}
C {lab_pin.sym} 3020 780 0 1 {name=l120 lab=vdd}
T {half slave keeper, minimum so the gate wins} 2980 830 0 0 0.16 0.16 {}
C {nmos_lvt.sym} 3600 780 0 0 {name=N31 nfin=1 nf=1}
C {lab_pin.sym} 3580 780 0 0 {name=l121 lab=ck0_n}
C {lab_pin.sym} 3620 750 0 1 {name=l122 lab=half_slave}
C {lab_pin.sym} 3620 810 0 1 {name=l123 lab=half_slave_keep_pd}
C {lab_pin.sym} 3620 780 0 1 {name=l124 lab=vss}
T {half slave keeper, minimum so the gate wins} 3580 830 0 0 0.16 0.16 {}
C {nmos_lvt.sym} 4200 780 0 0 {name=N32 nfin=1 nf=1}
C {lab_pin.sym} 4180 780 0 0 {name=l125 lab=half_slave_b}
C {lab_pin.sym} 4220 750 0 1 {name=l126 lab=half_slave_keep_pd}
C {lab_pin.sym} 4220 810 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 4220 780 0 1 {name=l128 lab=vss}
T {half slave keeper, minimum so the gate wins} 4180 830 0 0 0.16 0.16 {}
C {pmos_lvt.sym} 0 1040 0 0 {name=N33 nfin=2 nf=1}
C {lab_pin.sym} -20 1040 0 0 {name=l129 lab=half_slave_b}
C {lab_pin.sym} 20 1070 0 1 {name=l130 lab=half_feedback}
C {lab_pin.sym} 20 1010 0 1 {name=l131 lab=vdd}
C {lab_pin.sym} 20 1040 0 1 {name=l132 lab=vdd}
T {toggle feedback, a gate of delay for hold} -20 1090 0 0 0.16 0.16 {}
C {nmos_lvt.sym} 600 1040 0 0 {name=N34 nfin=2 nf=1}
C {lab_pin.sym} 580 1040 0 0 {name=l133 lab=half_slave_b}
C {lab_pin.sym} 620 1010 0 1 {name=l134 lab=half_feedback}
C {lab_pin.sym} 620 1070 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 620 1040 0 1 {name=l136 lab=vss}
T {toggle feedback, a gate of delay for hold} 580 1090 0 0 0.16 0.16 {}
C {nmos_lvt.sym} 1200 1040 0 0 {name=N35 nfin=4 nf=1}
C {lab_pin.sym} 1180 1040 0 0 {name=l137 lab=ck180_n}
C {lab_pin.sym} 1220 1010 0 1 {name=l138 lab=retime_master}
C {lab_pin.sym} 1220 1070 0 1 {name=l139 lab=half_slave_b}
C {lab_pin.sym} 1220 1040 0 1 {name=l140 lab=vss}
T {retime master gate, 4 fins overdrive the 1-fin keeper} 1180 1090 0 0 0.16 0.16 {}
C {pmos_lvt.sym} 1800 1040 0 0 {name=N36 nfin=4 nf=1}
C {lab_pin.sym} 1780 1040 0 0 {name=l141 lab=ck180_p}
C {lab_pin.sym} 1820 1070 0 1 {name=l142 lab=retime_master}
C {lab_pin.sym} 1820 1010 0 1 {name=l143 lab=half_slave_b}
C {lab_pin.sym} 1820 1040 0 1 {name=l144 lab=vdd}
T {retime master gate, 4 fins overdrive the 1-fin keeper} 1780 1090 0 0 0.16 0.16 {}
C {pmos_lvt.sym} 2400 1040 0 0 {name=N37 nfin=4 nf=1}
C {lab_pin.sym} 2380 1040 0 0 {name=l145 lab=retime_master}
C {lab_pin.sym} 2420 1070 0 1 {name=l146 lab=retime_master_b}
C {lab_pin.sym} 2420 1010 0 1 {name=l147 lab=vdd}
C {lab_pin.sym} 2420 1040 0 1 {name=l148 lab=vdd}
T {retime master inverter, drives the slave gate} 2380 1090 0 0 0.16 0.16 {}
C {nmos_lvt.sym} 3000 1040 0 0 {name=N38 nfin=4 nf=1}
C {lab_pin.sym} 2980 1040 0 0 {name=l149 lab=retime_master}
C {lab_pin.sym} 3020 1010 0 1 {name=l150 lab=retime_master_b}
C {lab_pin.sym} 3020 1070 0 1 {name=l151 lab=vss}
C {lab_pin.sym} 3020 1040 0 1 {name=l152 lab=vss}
T {retime master inverter, drives the slave gate} 2980 1090 0 0 0.16 0.16 {}
C {pmos_lvt.sym} 3600 1040 0 0 {name=N39 nfin=1 nf=1}
C {lab_pin.sym} 3580 1040 0 0 {name=l153 lab=retime_master_b}
C {lab_pin.sym} 3620 1070 0 1 {name=l154 lab=retime_master_keep_pu}
C {lab_pin.sym} 3620 1010 0 1 {name=l155 lab=vdd}
C {lab_pin.sym} 3620 1040 0 1 {name=l156 lab=vdd}
T {retime master keeper, minimum so the gate wins} 3580 1090 0 0 0.16 0.16 {}
C {pmos_lvt.sym} 4200 1040 0 0 {name=N40 nfin=1 nf=1}
C {lab_pin.sym} 4180 1040 0 0 {name=l157 lab=ck180_n}
C {lab_pin.sym} 4220 1070 0 1 {name=l158 lab=retime_master}
C {lab_pin.sym} 4220 1010 0 1 {name=l159 lab=retime_master_keep_pu}
C {lab_pin.sym} 4220 1040 0 1 {name=l160 lab=vdd}
T {retime master keeper, minimum so the gate wins} 4180 1090 0 0 0.16 0.16 {}
C {nmos_lvt.sym} 0 1300 0 0 {name=N41 nfin=1 nf=1}
C {lab_pin.sym} -20 1300 0 0 {name=l161 lab=ck180_p}
C {lab_pin.sym} 20 1270 0 1 {name=l162 lab=retime_master}
C {lab_pin.sym} 20 1330 0 1 {name=l163 lab=retime_master_keep_pd}
C {lab_pin.sym} 20 1300 0 1 {name=l164 lab=vss}
T {retime master keeper, minimum so the gate wins} -20 1350 0 0 0.16 0.16 {}
C {nmos_lvt.sym} 600 1300 0 0 {name=N42 nfin=1 nf=1}
C {lab_pin.sym} 580 1300 0 0 {name=l165 lab=retime_master_b}
C {lab_pin.sym} 620 1270 0 1 {name=l166 lab=retime_master_keep_pd}
C {lab_pin.sym} 620 1330 0 1 {name=l167 lab=vss}
C {lab_pin.sym} 620 1300 0 1 {name=l168 lab=vss}
T {retime master keeper, minimum so the gate wins} 580 1350 0 0 0.16 0.16 {}
C {nmos_lvt.sym} 1200 1300 0 0 {name=N43 nfin=4 nf=1}
C {lab_pin.sym} 1180 1300 0 0 {name=l169 lab=ck180_p}
C {lab_pin.sym} 1220 1270 0 1 {name=l170 lab=retime_slave}
C {lab_pin.sym} 1220 1330 0 1 {name=l171 lab=retime_master_b}
C {lab_pin.sym} 1220 1300 0 1 {name=l172 lab=vss}
T {retime slave gate, 4 fins overdrive the 1-fin keeper} 1180 1350 0 0 0.16 0.16 {}
C {pmos_lvt.sym} 1800 1300 0 0 {name=N44 nfin=4 nf=1}
C {lab_pin.sym} 1780 1300 0 0 {name=l173 lab=ck180_n}
C {lab_pin.sym} 1820 1330 0 1 {name=l174 lab=retime_slave}
C {lab_pin.sym} 1820 1270 0 1 {name=l175 lab=retime_master_b}
C {lab_pin.sym} 1820 1300 0 1 {name=l176 lab=vdd}
T {retime slave gate, 4 fins overdrive the 1-fin keeper} 1780 1350 0 0 0.16 0.16 {}
C {pmos_lvt.sym} 2400 1300 0 0 {name=N45 nfin=4 nf=1}
C {lab_pin.sym} 2380 1300 0 0 {name=l177 lab=retime_slave}
C {lab_pin.sym} 2420 1330 0 1 {name=l178 lab=retime_slave_b}
C {lab_pin.sym} 2420 1270 0 1 {name=l179 lab=vdd}
C {lab_pin.sym} 2420 1300 0 1 {name=l180 lab=vdd}
T {retime slave inverter, restores the slave node and drives q} 2380 1350 0 0 0.16 0.16 {}
C {nmos_lvt.sym} 3000 1300 0 0 {name=N46 nfin=4 nf=1}
C {lab_pin.sym} 2980 1300 0 0 {name=l181 lab=retime_slave}
C {lab_pin.sym} 3020 1270 0 1 {name=l182 lab=retime_slave_b}
C {lab_pin.sym} 3020 1330 0 1 {name=l183 lab=vss}
C {lab_pin.sym} 3020 1300 0 1 {name=l184 lab=vss}
T {retime slave inverter, restores the slave node and drives q} 2980 1350 0 0 0.16 0.16 {}
C {pmos_lvt.sym} 3600 1300 0 0 {name=N47 nfin=1 nf=1}
C {lab_pin.sym} 3580 1300 0 0 {name=l185 lab=retime_slave_b}
C {lab_pin.sym} 3620 1330 0 1 {name=l186 lab=retime_slave_keep_pu}
C {lab_pin.sym} 3620 1270 0 1 {name=l187 lab=vdd}
C {lab_pin.sym} 3620 1300 0 1 {name=l188 lab=vdd}
T {retime slave keeper, minimum so the gate wins} 3580 1350 0 0 0.16 0.16 {}
C {pmos_lvt.sym} 4200 1300 0 0 {name=N48 nfin=1 nf=1}
C {lab_pin.sym} 4180 1300 0 0 {name=l189 lab=ck180_p}
C {lab_pin.sym} 4220 1330 0 1 {name=l190 lab=retime_slave}
C {lab_pin.sym} 4220 1270 0 1 {name=l191 lab=retime_slave_keep_pu}
C {lab_pin.sym} 4220 1300 0 1 {name=l192 lab=vdd}
T {retime slave keeper, minimum so the gate wins} 4180 1350 0 0 0.16 0.16 {}
C {nmos_lvt.sym} 0 1560 0 0 {name=N49 nfin=1 nf=1}
C {lab_pin.sym} -20 1560 0 0 {name=l193 lab=ck180_n}
C {lab_pin.sym} 20 1530 0 1 {name=l194 lab=retime_slave}
C {lab_pin.sym} 20 1590 0 1 {name=l195 lab=retime_slave_keep_pd}
C {lab_pin.sym} 20 1560 0 1 {name=l196 lab=vss}
T {retime slave keeper, minimum so the gate wins} -20 1610 0 0 0.16 0.16 {}
C {nmos_lvt.sym} 600 1560 0 0 {name=N50 nfin=1 nf=1}
C {lab_pin.sym} 580 1560 0 0 {name=l197 lab=retime_slave_b}
C {lab_pin.sym} 620 1530 0 1 {name=l198 lab=retime_slave_keep_pd}
C {lab_pin.sym} 620 1590 0 1 {name=l199 lab=vss}
C {lab_pin.sym} 620 1560 0 1 {name=l200 lab=vss}
T {retime slave keeper, minimum so the gate wins} 580 1610 0 0 0.16 0.16 {}
C {nmos_lvt.sym} 1200 1560 0 0 {name=N51 nfin=2 nf=1}
C {lab_pin.sym} 1180 1560 0 0 {name=l201 lab=retime_slave_b}
C {lab_pin.sym} 1220 1530 0 1 {name=l202 lab=quarter_next}
C {lab_pin.sym} 1220 1590 0 1 {name=l203 lab=quarter_buf}
C {lab_pin.sym} 1220 1560 0 1 {name=l204 lab=vss}
T {quarter toggle, passes the buffered q bar while retime is high} 1180 1610 0 0 0.16 0.16 {}
C {pmos_lvt.sym} 1800 1560 0 0 {name=N52 nfin=2 nf=1}
C {lab_pin.sym} 1780 1560 0 0 {name=l205 lab=retime_slave}
C {lab_pin.sym} 1820 1590 0 1 {name=l206 lab=quarter_next}
C {lab_pin.sym} 1820 1530 0 1 {name=l207 lab=quarter_buf}
C {lab_pin.sym} 1820 1560 0 1 {name=l208 lab=vdd}
T {quarter toggle, passes the buffered q bar while retime is high} 1780 1610 0 0 0.16 0.16 {}
C {nmos_lvt.sym} 2400 1560 0 0 {name=N53 nfin=2 nf=1}
C {lab_pin.sym} 2380 1560 0 0 {name=l209 lab=retime_slave}
C {lab_pin.sym} 2420 1530 0 1 {name=l210 lab=quarter_next}
C {lab_pin.sym} 2420 1590 0 1 {name=l211 lab=quarter_slave_b}
C {lab_pin.sym} 2420 1560 0 1 {name=l212 lab=vss}
T {quarter hold, passes q while retime is low} 2380 1610 0 0 0.16 0.16 {}
C {pmos_lvt.sym} 3000 1560 0 0 {name=N54 nfin=2 nf=1}
C {lab_pin.sym} 2980 1560 0 0 {name=l213 lab=retime_slave_b}
C {lab_pin.sym} 3020 1590 0 1 {name=l214 lab=quarter_next}
C {lab_pin.sym} 3020 1530 0 1 {name=l215 lab=quarter_slave_b}
C {lab_pin.sym} 3020 1560 0 1 {name=l216 lab=vdd}
T {quarter hold, passes q while retime is low} 2980 1610 0 0 0.16 0.16 {}
C {nmos_lvt.sym} 3600 1560 0 0 {name=N55 nfin=2 nf=1}
C {lab_pin.sym} 3580 1560 0 0 {name=l217 lab=ck180_n}
C {lab_pin.sym} 3620 1530 0 1 {name=l218 lab=quarter_master}
C {lab_pin.sym} 3620 1590 0 1 {name=l219 lab=quarter_next}
C {lab_pin.sym} 3620 1560 0 1 {name=l220 lab=vss}
T {quarter master gate, 2 fins overdrive the 1-fin keeper} 3580 1610 0 0 0.16 0.16 {}
C {pmos_lvt.sym} 4200 1560 0 0 {name=N56 nfin=2 nf=1}
C {lab_pin.sym} 4180 1560 0 0 {name=l221 lab=ck180_p}
C {lab_pin.sym} 4220 1590 0 1 {name=l222 lab=quarter_master}
C {lab_pin.sym} 4220 1530 0 1 {name=l223 lab=quarter_next}
C {lab_pin.sym} 4220 1560 0 1 {name=l224 lab=vdd}
T {quarter master gate, 2 fins overdrive the 1-fin keeper} 4180 1610 0 0 0.16 0.16 {}
C {pmos_lvt.sym} 0 1820 0 0 {name=N57 nfin=2 nf=1}
C {lab_pin.sym} -20 1820 0 0 {name=l225 lab=quarter_master}
C {lab_pin.sym} 20 1850 0 1 {name=l226 lab=quarter_master_b}
C {lab_pin.sym} 20 1790 0 1 {name=l227 lab=vdd}
C {lab_pin.sym} 20 1820 0 1 {name=l228 lab=vdd}
T {quarter master NAND, reset forces it high} -20 1870 0 0 0.16 0.16 {}
C {pmos_lvt.sym} 600 1820 0 0 {name=N58 nfin=2 nf=1}
C {lab_pin.sym} 580 1820 0 0 {name=l229 lab=reset_n}
C {lab_pin.sym} 620 1850 0 1 {name=l230 lab=quarter_master_b}
C {lab_pin.sym} 620 1790 0 1 {name=l231 lab=vdd}
C {lab_pin.sym} 620 1820 0 1 {name=l232 lab=vdd}
T {quarter master NAND, reset forces it high} 580 1870 0 0 0.16 0.16 {}
C {nmos_lvt.sym} 1200 1820 0 0 {name=N59 nfin=2 nf=1}
C {lab_pin.sym} 1180 1820 0 0 {name=l233 lab=quarter_master}
C {lab_pin.sym} 1220 1790 0 1 {name=l234 lab=quarter_master_b}
C {lab_pin.sym} 1220 1850 0 1 {name=l235 lab=quarter_master_nd}
C {lab_pin.sym} 1220 1820 0 1 {name=l236 lab=vss}
T {quarter master NAND, reset forces it high} 1180 1870 0 0 0.16 0.16 {}
C {nmos_lvt.sym} 1800 1820 0 0 {name=N60 nfin=2 nf=1}
C {lab_pin.sym} 1780 1820 0 0 {name=l237 lab=reset_n}
C {lab_pin.sym} 1820 1790 0 1 {name=l238 lab=quarter_master_nd}
C {lab_pin.sym} 1820 1850 0 1 {name=l239 lab=vss}
C {lab_pin.sym} 1820 1820 0 1 {name=l240 lab=vss}
T {quarter master NAND, reset forces it high} 1780 1870 0 0 0.16 0.16 {}
C {pmos_lvt.sym} 2400 1820 0 0 {name=N61 nfin=1 nf=1}
C {lab_pin.sym} 2380 1820 0 0 {name=l241 lab=quarter_master_b}
C {lab_pin.sym} 2420 1850 0 1 {name=l242 lab=quarter_master_keep_pu}
C {lab_pin.sym} 2420 1790 0 1 {name=l243 lab=vdd}
C {lab_pin.sym} 2420 1820 0 1 {name=l244 lab=vdd}
T {quarter master keeper, minimum so the gate wins} 2380 1870 0 0 0.16 0.16 {}
C {pmos_lvt.sym} 3000 1820 0 0 {name=N62 nfin=1 nf=1}
C {lab_pin.sym} 2980 1820 0 0 {name=l245 lab=ck180_n}
C {lab_pin.sym} 3020 1850 0 1 {name=l246 lab=quarter_master}
C {lab_pin.sym} 3020 1790 0 1 {name=l247 lab=quarter_master_keep_pu}
C {lab_pin.sym} 3020 1820 0 1 {name=l248 lab=vdd}
T {quarter master keeper, minimum so the gate wins} 2980 1870 0 0 0.16 0.16 {}
C {nmos_lvt.sym} 3600 1820 0 0 {name=N63 nfin=1 nf=1}
C {lab_pin.sym} 3580 1820 0 0 {name=l249 lab=ck180_p}
C {lab_pin.sym} 3620 1790 0 1 {name=l250 lab=quarter_master}
C {lab_pin.sym} 3620 1850 0 1 {name=l251 lab=quarter_master_keep_pd}
C {lab_pin.sym} 3620 1820 0 1 {name=l252 lab=vss}
T {quarter master keeper, minimum so the gate wins} 3580 1870 0 0 0.16 0.16 {}
C {nmos_lvt.sym} 4200 1820 0 0 {name=N64 nfin=1 nf=1}
C {lab_pin.sym} 4180 1820 0 0 {name=l253 lab=quarter_master_b}
C {lab_pin.sym} 4220 1790 0 1 {name=l254 lab=quarter_master_keep_pd}
C {lab_pin.sym} 4220 1850 0 1 {name=l255 lab=vss}
C {lab_pin.sym} 4220 1820 0 1 {name=l256 lab=vss}
T {quarter master keeper, minimum so the gate wins} 4180 1870 0 0 0.16 0.16 {}
C {nmos_lvt.sym} 0 2080 0 0 {name=N65 nfin=2 nf=1}
C {lab_pin.sym} -20 2080 0 0 {name=l257 lab=ck180_p}
C {lab_pin.sym} 20 2050 0 1 {name=l258 lab=quarter_slave}
C {lab_pin.sym} 20 2110 0 1 {name=l259 lab=quarter_master_b}
C {lab_pin.sym} 20 2080 0 1 {name=l260 lab=vss}
T {quarter slave gate, 2 fins overdrive the 1-fin keeper} -20 2130 0 0 0.16 0.16 {}
C {pmos_lvt.sym} 600 2080 0 0 {name=N66 nfin=2 nf=1}
C {lab_pin.sym} 580 2080 0 0 {name=l261 lab=ck180_n}
C {lab_pin.sym} 620 2110 0 1 {name=l262 lab=quarter_slave}
C {lab_pin.sym} 620 2050 0 1 {name=l263 lab=quarter_master_b}
C {lab_pin.sym} 620 2080 0 1 {name=l264 lab=vdd}
T {quarter slave gate, 2 fins overdrive the 1-fin keeper} 580 2130 0 0 0.16 0.16 {}
C {pmos_lvt.sym} 1200 2080 0 0 {name=N67 nfin=4 nf=1}
C {lab_pin.sym} 1180 2080 0 0 {name=l265 lab=quarter_slave}
C {lab_pin.sym} 1220 2110 0 1 {name=l266 lab=quarter_slave_nr}
C {lab_pin.sym} 1220 2050 0 1 {name=l267 lab=vdd}
C {lab_pin.sym} 1220 2080 0 1 {name=l268 lab=vdd}
T {quarter slave NOR, reset forces q low, stacked pull-up doubled} 1180 2130 0 0 0.16 0.16 {}
C {pmos_lvt.sym} 1800 2080 0 0 {name=N68 nfin=4 nf=1}
C {lab_pin.sym} 1780 2080 0 0 {name=l269 lab=reset}
C {lab_pin.sym} 1820 2110 0 1 {name=l270 lab=quarter_slave_b}
C {lab_pin.sym} 1820 2050 0 1 {name=l271 lab=quarter_slave_nr}
C {lab_pin.sym} 1820 2080 0 1 {name=l272 lab=vdd}
T {quarter slave NOR, reset forces q low, stacked pull-up doubled} 1780 2130 0 0 0.16 0.16 {}
C {nmos_lvt.sym} 2400 2080 0 0 {name=N69 nfin=2 nf=1}
C {lab_pin.sym} 2380 2080 0 0 {name=l273 lab=quarter_slave}
C {lab_pin.sym} 2420 2050 0 1 {name=l274 lab=quarter_slave_b}
C {lab_pin.sym} 2420 2110 0 1 {name=l275 lab=vss}
C {lab_pin.sym} 2420 2080 0 1 {name=l276 lab=vss}
T {quarter slave NOR, reset forces q low, stacked pull-up doubled} 2380 2130 0 0 0.16 0.16 {}
C {nmos_lvt.sym} 3000 2080 0 0 {name=N70 nfin=2 nf=1}
C {lab_pin.sym} 2980 2080 0 0 {name=l277 lab=reset}
C {lab_pin.sym} 3020 2050 0 1 {name=l278 lab=quarter_slave_b}
C {lab_pin.sym} 3020 2110 0 1 {name=l279 lab=vss}
C {lab_pin.sym} 3020 2080 0 1 {name=l280 lab=vss}
T {quarter slave NOR, reset forces q low, stacked pull-up doubled} 2980 2130 0 0 0.16 0.16 {}
C {pmos_lvt.sym} 3600 2080 0 0 {name=N71 nfin=1 nf=1}
C {lab_pin.sym} 3580 2080 0 0 {name=l281 lab=quarter_slave_b}
C {lab_pin.sym} 3620 2110 0 1 {name=l282 lab=quarter_slave_keep_pu}
C {lab_pin.sym} 3620 2050 0 1 {name=l283 lab=vdd}
C {lab_pin.sym} 3620 2080 0 1 {name=l284 lab=vdd}
T {quarter slave keeper, minimum so the gate wins} 3580 2130 0 0 0.16 0.16 {}
C {pmos_lvt.sym} 4200 2080 0 0 {name=N72 nfin=1 nf=1}
C {lab_pin.sym} 4180 2080 0 0 {name=l285 lab=ck180_p}
C {lab_pin.sym} 4220 2110 0 1 {name=l286 lab=quarter_slave}
C {lab_pin.sym} 4220 2050 0 1 {name=l287 lab=quarter_slave_keep_pu}
C {lab_pin.sym} 4220 2080 0 1 {name=l288 lab=vdd}
T {quarter slave keeper, minimum so the gate wins} 4180 2130 0 0 0.16 0.16 {}
C {nmos_lvt.sym} 0 2340 0 0 {name=N73 nfin=1 nf=1}
C {lab_pin.sym} -20 2340 0 0 {name=l289 lab=ck180_n}
C {lab_pin.sym} 20 2310 0 1 {name=l290 lab=quarter_slave}
C {lab_pin.sym} 20 2370 0 1 {name=l291 lab=quarter_slave_keep_pd}
C {lab_pin.sym} 20 2340 0 1 {name=l292 lab=vss}
T {quarter slave keeper, minimum so the gate wins} -20 2390 0 0 0.16 0.16 {}
C {nmos_lvt.sym} 600 2340 0 0 {name=N74 nfin=1 nf=1}
C {lab_pin.sym} 580 2340 0 0 {name=l293 lab=quarter_slave_b}
C {lab_pin.sym} 620 2310 0 1 {name=l294 lab=quarter_slave_keep_pd}
C {lab_pin.sym} 620 2370 0 1 {name=l295 lab=vss}
C {lab_pin.sym} 620 2340 0 1 {name=l296 lab=vss}
T {quarter slave keeper, minimum so the gate wins} 580 2390 0 0 0.16 0.16 {}
C {pmos_lvt.sym} 1200 2340 0 0 {name=N75 nfin=14 nf=1}
C {lab_pin.sym} 1180 2340 0 0 {name=l297 lab=half_slave_b}
C {lab_pin.sym} 1220 2370 0 1 {name=l298 lab=ck2_180}
C {lab_pin.sym} 1220 2310 0 1 {name=l299 lab=vdd}
C {lab_pin.sym} 1220 2340 0 1 {name=l300 lab=vdd}
T {ck2_180 driver, a single stage for short delay, two demuxes and 16 fF} 1180 2390 0 0 0.16 0.16 {}
C {nmos_lvt.sym} 1800 2340 0 0 {name=N76 nfin=11 nf=1}
C {lab_pin.sym} 1780 2340 0 0 {name=l301 lab=half_slave_b}
C {lab_pin.sym} 1820 2310 0 1 {name=l302 lab=ck2_180}
C {lab_pin.sym} 1820 2370 0 1 {name=l303 lab=vss}
C {lab_pin.sym} 1820 2340 0 1 {name=l304 lab=vss}
T {ck2_180 driver, a single stage for short delay, two demuxes and 16 fF} 1780 2390 0 0 0.16 0.16 {}
C {pmos_lvt.sym} 2400 2340 0 0 {name=N77 nfin=14 nf=1}
C {lab_pin.sym} 2380 2340 0 0 {name=l305 lab=retime_slave}
C {lab_pin.sym} 2420 2370 0 1 {name=l306 lab=ck2_0}
C {lab_pin.sym} 2420 2310 0 1 {name=l307 lab=vdd}
C {lab_pin.sym} 2420 2340 0 1 {name=l308 lab=vdd}
T {ck2_0 driver, a single stage for short delay, two demuxes and 16 fF} 2380 2390 0 0 0.16 0.16 {}
C {nmos_lvt.sym} 3000 2340 0 0 {name=N78 nfin=11 nf=1}
C {lab_pin.sym} 2980 2340 0 0 {name=l309 lab=retime_slave}
C {lab_pin.sym} 3020 2310 0 1 {name=l310 lab=ck2_0}
C {lab_pin.sym} 3020 2370 0 1 {name=l311 lab=vss}
C {lab_pin.sym} 3020 2340 0 1 {name=l312 lab=vss}
T {ck2_0 driver, a single stage for short delay, two demuxes and 16 fF} 2980 2390 0 0 0.16 0.16 {}
C {pmos_lvt.sym} 3600 2340 0 0 {name=N79 nfin=6 nf=1}
C {lab_pin.sym} 3580 2340 0 0 {name=l313 lab=quarter_slave_b}
C {lab_pin.sym} 3620 2370 0 1 {name=l314 lab=quarter_buf}
C {lab_pin.sym} 3620 2310 0 1 {name=l315 lab=vdd}
C {lab_pin.sym} 3620 2340 0 1 {name=l316 lab=vdd}
T {predriver for both quarter-rate drivers and the toggle} 3580 2390 0 0 0.16 0.16 {}
C {nmos_lvt.sym} 4200 2340 0 0 {name=N80 nfin=5 nf=1}
C {lab_pin.sym} 4180 2340 0 0 {name=l317 lab=quarter_slave_b}
C {lab_pin.sym} 4220 2310 0 1 {name=l318 lab=quarter_buf}
C {lab_pin.sym} 4220 2370 0 1 {name=l319 lab=vss}
C {lab_pin.sym} 4220 2340 0 1 {name=l320 lab=vss}
T {predriver for both quarter-rate drivers and the toggle} 4180 2390 0 0 0.16 0.16 {}
C {pmos_lvt.sym} 0 2600 0 0 {name=N81 nfin=12 nf=1}
C {lab_pin.sym} -20 2600 0 0 {name=l321 lab=quarter_buf}
C {lab_pin.sym} 20 2630 0 1 {name=l322 lab=ck4}
C {lab_pin.sym} 20 2570 0 1 {name=l323 lab=vdd}
C {lab_pin.sym} 20 2600 0 1 {name=l324 lab=vdd}
T {ck4 driver, four demuxes and 8 fF of wire} -20 2650 0 0 0.16 0.16 {}
C {nmos_lvt.sym} 600 2600 0 0 {name=N82 nfin=9 nf=1}
C {lab_pin.sym} 580 2600 0 0 {name=l325 lab=quarter_buf}
C {lab_pin.sym} 620 2570 0 1 {name=l326 lab=ck4}
C {lab_pin.sym} 620 2630 0 1 {name=l327 lab=vss}
C {lab_pin.sym} 620 2600 0 1 {name=l328 lab=vss}
T {ck4 driver, four demuxes and 8 fF of wire} 580 2650 0 0 0.16 0.16 {}
C {pmos_lvt.sym} 1200 2600 0 0 {name=N83 nfin=12 nf=1}
C {lab_pin.sym} 1180 2600 0 0 {name=l329 lab=quarter_buf}
C {lab_pin.sym} 1220 2630 0 1 {name=l330 lab=clk_word}
C {lab_pin.sym} 1220 2570 0 1 {name=l331 lab=vdd}
C {lab_pin.sym} 1220 2600 0 1 {name=l332 lab=vdd}
T {clk_word driver, logic clock and 10 fF of wire} 1180 2650 0 0 0.16 0.16 {}
C {nmos_lvt.sym} 1800 2600 0 0 {name=N84 nfin=9 nf=1}
C {lab_pin.sym} 1780 2600 0 0 {name=l333 lab=quarter_buf}
C {lab_pin.sym} 1820 2570 0 1 {name=l334 lab=clk_word}
C {lab_pin.sym} 1820 2630 0 1 {name=l335 lab=vss}
C {lab_pin.sym} 1820 2600 0 1 {name=l336 lab=vss}
T {clk_word driver, logic clock and 10 fF of wire} 1780 2650 0 0 0.16 0.16 {}
C {ipin.sym} 0 3060 0 0 {name=p1 lab=ck0}
C {ipin.sym} 200 3060 0 0 {name=p2 lab=ck180}
C {ipin.sym} 400 3060 0 0 {name=p3 lab=rst_n}
C {opin.sym} 600 3060 0 0 {name=p4 lab=ck2_0}
C {opin.sym} 800 3060 0 0 {name=p5 lab=ck2_180}
C {opin.sym} 1000 3060 0 0 {name=p6 lab=ck4}
C {opin.sym} 1200 3060 0 0 {name=p7 lab=clk_word}
C {iopin.sym} 1400 3060 0 0 {name=p8 lab=vdd}
C {iopin.sym} 1600 3060 0 0 {name=p9 lab=vss}
C {capa.sym} 0 3260 0 0 {name=C1 value="'0.15f*wscale'" m=1}
C {lab_pin.sym} 0 3230 0 1 {name=l337 lab=ck0_n}
C {lab_pin.sym} 0 3290 0 1 {name=l338 lab=vss}
C {capa.sym} 150 3260 0 0 {name=C2 value="'0.15f*wscale'" m=1}
C {lab_pin.sym} 150 3230 0 1 {name=l339 lab=ck0_p}
C {lab_pin.sym} 150 3290 0 1 {name=l340 lab=vss}
C {capa.sym} 300 3260 0 0 {name=C3 value="'0.15f*wscale'" m=1}
C {lab_pin.sym} 300 3230 0 1 {name=l341 lab=ck180_n}
C {lab_pin.sym} 300 3290 0 1 {name=l342 lab=vss}
C {capa.sym} 450 3260 0 0 {name=C4 value="'0.15f*wscale'" m=1}
C {lab_pin.sym} 450 3230 0 1 {name=l343 lab=ck180_p}
C {lab_pin.sym} 450 3290 0 1 {name=l344 lab=vss}
C {capa.sym} 600 3260 0 0 {name=C5 value="'0.15f*wscale'" m=1}
C {lab_pin.sym} 600 3230 0 1 {name=l345 lab=half_feedback}
C {lab_pin.sym} 600 3290 0 1 {name=l346 lab=vss}
C {capa.sym} 750 3260 0 0 {name=C6 value="'0.15f*wscale'" m=1}
C {lab_pin.sym} 750 3230 0 1 {name=l347 lab=half_master}
C {lab_pin.sym} 750 3290 0 1 {name=l348 lab=vss}
C {capa.sym} 900 3260 0 0 {name=C7 value="'0.15f*wscale'" m=1}
C {lab_pin.sym} 900 3230 0 1 {name=l349 lab=half_master_b}
C {lab_pin.sym} 900 3290 0 1 {name=l350 lab=vss}
C {capa.sym} 1050 3260 0 0 {name=C8 value="'0.15f*wscale'" m=1}
C {lab_pin.sym} 1050 3230 0 1 {name=l351 lab=half_master_keep_pd}
C {lab_pin.sym} 1050 3290 0 1 {name=l352 lab=vss}
C {capa.sym} 1200 3260 0 0 {name=C9 value="'0.15f*wscale'" m=1}
C {lab_pin.sym} 1200 3230 0 1 {name=l353 lab=half_master_keep_pu}
C {lab_pin.sym} 1200 3290 0 1 {name=l354 lab=vss}
C {capa.sym} 1350 3260 0 0 {name=C10 value="'0.15f*wscale'" m=1}
C {lab_pin.sym} 1350 3230 0 1 {name=l355 lab=half_master_nd}
C {lab_pin.sym} 1350 3290 0 1 {name=l356 lab=vss}
C {capa.sym} 1500 3260 0 0 {name=C11 value="'0.15f*wscale'" m=1}
C {lab_pin.sym} 1500 3230 0 1 {name=l357 lab=half_slave}
C {lab_pin.sym} 1500 3290 0 1 {name=l358 lab=vss}
C {capa.sym} 1650 3260 0 0 {name=C12 value="'0.15f*wscale'" m=1}
C {lab_pin.sym} 1650 3230 0 1 {name=l359 lab=half_slave_b}
C {lab_pin.sym} 1650 3290 0 1 {name=l360 lab=vss}
C {capa.sym} 1800 3260 0 0 {name=C13 value="'0.15f*wscale'" m=1}
C {lab_pin.sym} 1800 3230 0 1 {name=l361 lab=half_slave_keep_pd}
C {lab_pin.sym} 1800 3290 0 1 {name=l362 lab=vss}
C {capa.sym} 1950 3260 0 0 {name=C14 value="'0.15f*wscale'" m=1}
C {lab_pin.sym} 1950 3230 0 1 {name=l363 lab=half_slave_keep_pu}
C {lab_pin.sym} 1950 3290 0 1 {name=l364 lab=vss}
C {capa.sym} 2100 3260 0 0 {name=C15 value="'0.15f*wscale'" m=1}
C {lab_pin.sym} 2100 3230 0 1 {name=l365 lab=half_slave_nr}
C {lab_pin.sym} 2100 3290 0 1 {name=l366 lab=vss}
C {capa.sym} 2250 3260 0 0 {name=C16 value="'0.15f*wscale'" m=1}
C {lab_pin.sym} 2250 3230 0 1 {name=l367 lab=quarter_buf}
C {lab_pin.sym} 2250 3290 0 1 {name=l368 lab=vss}
C {capa.sym} 0 3410 0 0 {name=C17 value="'0.15f*wscale'" m=1}
C {lab_pin.sym} 0 3380 0 1 {name=l369 lab=quarter_master}
C {lab_pin.sym} 0 3440 0 1 {name=l370 lab=vss}
C {capa.sym} 150 3410 0 0 {name=C18 value="'0.15f*wscale'" m=1}
C {lab_pin.sym} 150 3380 0 1 {name=l371 lab=quarter_master_b}
C {lab_pin.sym} 150 3440 0 1 {name=l372 lab=vss}
C {capa.sym} 300 3410 0 0 {name=C19 value="'0.15f*wscale'" m=1}
C {lab_pin.sym} 300 3380 0 1 {name=l373 lab=quarter_master_keep_pd}
C {lab_pin.sym} 300 3440 0 1 {name=l374 lab=vss}
C {capa.sym} 450 3410 0 0 {name=C20 value="'0.15f*wscale'" m=1}
C {lab_pin.sym} 450 3380 0 1 {name=l375 lab=quarter_master_keep_pu}
C {lab_pin.sym} 450 3440 0 1 {name=l376 lab=vss}
C {capa.sym} 600 3410 0 0 {name=C21 value="'0.15f*wscale'" m=1}
C {lab_pin.sym} 600 3380 0 1 {name=l377 lab=quarter_master_nd}
C {lab_pin.sym} 600 3440 0 1 {name=l378 lab=vss}
C {capa.sym} 750 3410 0 0 {name=C22 value="'0.15f*wscale'" m=1}
C {lab_pin.sym} 750 3380 0 1 {name=l379 lab=quarter_next}
C {lab_pin.sym} 750 3440 0 1 {name=l380 lab=vss}
C {capa.sym} 900 3410 0 0 {name=C23 value="'0.15f*wscale'" m=1}
C {lab_pin.sym} 900 3380 0 1 {name=l381 lab=quarter_slave}
C {lab_pin.sym} 900 3440 0 1 {name=l382 lab=vss}
C {capa.sym} 1050 3410 0 0 {name=C24 value="'0.15f*wscale'" m=1}
C {lab_pin.sym} 1050 3380 0 1 {name=l383 lab=quarter_slave_b}
C {lab_pin.sym} 1050 3440 0 1 {name=l384 lab=vss}
C {capa.sym} 1200 3410 0 0 {name=C25 value="'0.15f*wscale'" m=1}
C {lab_pin.sym} 1200 3380 0 1 {name=l385 lab=quarter_slave_keep_pd}
C {lab_pin.sym} 1200 3440 0 1 {name=l386 lab=vss}
C {capa.sym} 1350 3410 0 0 {name=C26 value="'0.15f*wscale'" m=1}
C {lab_pin.sym} 1350 3380 0 1 {name=l387 lab=quarter_slave_keep_pu}
C {lab_pin.sym} 1350 3440 0 1 {name=l388 lab=vss}
C {capa.sym} 1500 3410 0 0 {name=C27 value="'0.15f*wscale'" m=1}
C {lab_pin.sym} 1500 3380 0 1 {name=l389 lab=quarter_slave_nr}
C {lab_pin.sym} 1500 3440 0 1 {name=l390 lab=vss}
C {capa.sym} 1650 3410 0 0 {name=C28 value="'0.15f*wscale'" m=1}
C {lab_pin.sym} 1650 3380 0 1 {name=l391 lab=reset}
C {lab_pin.sym} 1650 3440 0 1 {name=l392 lab=vss}
C {capa.sym} 1800 3410 0 0 {name=C29 value="'0.15f*wscale'" m=1}
C {lab_pin.sym} 1800 3380 0 1 {name=l393 lab=reset_n}
C {lab_pin.sym} 1800 3440 0 1 {name=l394 lab=vss}
C {capa.sym} 1950 3410 0 0 {name=C30 value="'0.15f*wscale'" m=1}
C {lab_pin.sym} 1950 3380 0 1 {name=l395 lab=retime_master}
C {lab_pin.sym} 1950 3440 0 1 {name=l396 lab=vss}
C {capa.sym} 2100 3410 0 0 {name=C31 value="'0.15f*wscale'" m=1}
C {lab_pin.sym} 2100 3380 0 1 {name=l397 lab=retime_master_b}
C {lab_pin.sym} 2100 3440 0 1 {name=l398 lab=vss}
C {capa.sym} 2250 3410 0 0 {name=C32 value="'0.15f*wscale'" m=1}
C {lab_pin.sym} 2250 3380 0 1 {name=l399 lab=retime_master_keep_pd}
C {lab_pin.sym} 2250 3440 0 1 {name=l400 lab=vss}
C {capa.sym} 0 3560 0 0 {name=C33 value="'0.15f*wscale'" m=1}
C {lab_pin.sym} 0 3530 0 1 {name=l401 lab=retime_master_keep_pu}
C {lab_pin.sym} 0 3590 0 1 {name=l402 lab=vss}
C {capa.sym} 150 3560 0 0 {name=C34 value="'0.15f*wscale'" m=1}
C {lab_pin.sym} 150 3530 0 1 {name=l403 lab=retime_slave}
C {lab_pin.sym} 150 3590 0 1 {name=l404 lab=vss}
C {capa.sym} 300 3560 0 0 {name=C35 value="'0.15f*wscale'" m=1}
C {lab_pin.sym} 300 3530 0 1 {name=l405 lab=retime_slave_b}
C {lab_pin.sym} 300 3590 0 1 {name=l406 lab=vss}
C {capa.sym} 450 3560 0 0 {name=C36 value="'0.15f*wscale'" m=1}
C {lab_pin.sym} 450 3530 0 1 {name=l407 lab=retime_slave_keep_pd}
C {lab_pin.sym} 450 3590 0 1 {name=l408 lab=vss}
C {capa.sym} 600 3560 0 0 {name=C37 value="'0.15f*wscale'" m=1}
C {lab_pin.sym} 600 3530 0 1 {name=l409 lab=retime_slave_keep_pu}
C {lab_pin.sym} 600 3590 0 1 {name=l410 lab=vss}
T {wire load, 0.15 fF on every local net} 0 3200 0 0 0.3 0.3 {}
