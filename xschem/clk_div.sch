v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 4 0 -300 1200 -300 {}
T {clk_div.sch} 0 -280 0 0 0.5 0.5 {}
T {divide by 2 and 4, ck2_0 retimed on ck180} 400 -280 0 0 0.5 0.5 {}
L 4 0 -230 1200 -230 {}
C {pmos_lvt.sym} 0 0 0 0 {name=N1 nfin=6 nf=1}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=ck0}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=ck0_n}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {local clock, same pin load as ck180} -20 50 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 400 0 0 0 {name=N2 nfin=5 nf=1}
C {lab_pin.sym} 380 0 0 0 {name=l5 lab=ck0}
C {lab_pin.sym} 420 -30 0 1 {name=l6 lab=ck0_n}
C {lab_pin.sym} 420 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=vss}
T {local clock, same pin load as ck180} 380 50 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 800 0 0 0 {name=N3 nfin=6 nf=1}
C {lab_pin.sym} 780 0 0 0 {name=l9 lab=ck0_n}
C {lab_pin.sym} 820 30 0 1 {name=l10 lab=ck0_p}
C {lab_pin.sym} 820 -30 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 820 0 0 1 {name=l12 lab=vdd}
T {local clock for the half-rate flop} 780 50 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 1200 0 0 0 {name=N4 nfin=5 nf=1}
C {lab_pin.sym} 1180 0 0 0 {name=l13 lab=ck0_n}
C {lab_pin.sym} 1220 -30 0 1 {name=l14 lab=ck0_p}
C {lab_pin.sym} 1220 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1220 0 0 1 {name=l16 lab=vss}
T {local clock for the half-rate flop} 1180 50 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 1600 0 0 0 {name=N5 nfin=6 nf=1}
C {lab_pin.sym} 1580 0 0 0 {name=l17 lab=ck180}
C {lab_pin.sym} 1620 30 0 1 {name=l18 lab=ck180_n}
C {lab_pin.sym} 1620 -30 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 1620 0 0 1 {name=l20 lab=vdd}
T {local clock, same pin load as ck0} 1580 50 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 2000 0 0 0 {name=N6 nfin=5 nf=1}
C {lab_pin.sym} 1980 0 0 0 {name=l21 lab=ck180}
C {lab_pin.sym} 2020 -30 0 1 {name=l22 lab=ck180_n}
C {lab_pin.sym} 2020 30 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 2020 0 0 1 {name=l24 lab=vss}
T {local clock, same pin load as ck0} 1980 50 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 2400 0 0 0 {name=N7 nfin=8 nf=1}
C {lab_pin.sym} 2380 0 0 0 {name=l25 lab=ck180_n}
C {lab_pin.sym} 2420 30 0 1 {name=l26 lab=ck180_p}
C {lab_pin.sym} 2420 -30 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 2420 0 0 1 {name=l28 lab=vdd}
T {local clock for the retime and quarter flops} 2380 50 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 2800 0 0 0 {name=N8 nfin=6 nf=1}
C {lab_pin.sym} 2780 0 0 0 {name=l29 lab=ck180_n}
C {lab_pin.sym} 2820 -30 0 1 {name=l30 lab=ck180_p}
C {lab_pin.sym} 2820 30 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 2820 0 0 1 {name=l32 lab=vss}
T {local clock for the retime and quarter flops} 2780 50 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 0 260 0 0 {name=N9 nfin=2 nf=1}
C {lab_pin.sym} -20 260 0 0 {name=l33 lab=rst_n}
C {lab_pin.sym} 20 290 0 1 {name=l34 lab=reset}
C {lab_pin.sym} 20 230 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 20 260 0 1 {name=l36 lab=vdd}
T {reset buffer, slow pin} -20 310 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 400 260 0 0 {name=N10 nfin=1 nf=1}
C {lab_pin.sym} 380 260 0 0 {name=l37 lab=rst_n}
C {lab_pin.sym} 420 230 0 1 {name=l38 lab=reset}
C {lab_pin.sym} 420 290 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 420 260 0 1 {name=l40 lab=vss}
T {reset buffer, slow pin} 380 310 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 800 260 0 0 {name=N11 nfin=2 nf=1}
C {lab_pin.sym} 780 260 0 0 {name=l41 lab=reset}
C {lab_pin.sym} 820 290 0 1 {name=l42 lab=reset_n}
C {lab_pin.sym} 820 230 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 820 260 0 1 {name=l44 lab=vdd}
T {reset buffer, slow pin} 780 310 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 1200 260 0 0 {name=N12 nfin=1 nf=1}
C {lab_pin.sym} 1180 260 0 0 {name=l45 lab=reset}
C {lab_pin.sym} 1220 230 0 1 {name=l46 lab=reset_n}
C {lab_pin.sym} 1220 290 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1220 260 0 1 {name=l48 lab=vss}
T {reset buffer, slow pin} 1180 310 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 1600 260 0 0 {name=N13 nfin=3 nf=1}
C {lab_pin.sym} 1580 260 0 0 {name=l49 lab=ck0_n}
C {lab_pin.sym} 1620 230 0 1 {name=l50 lab=half_master}
C {lab_pin.sym} 1620 290 0 1 {name=l51 lab=half_slave}
C {lab_pin.sym} 1620 260 0 1 {name=l52 lab=vss}
T {half master gate, 3 fins overdrive the 1-fin keeper} 1580 310 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 2000 260 0 0 {name=N14 nfin=3 nf=1}
C {lab_pin.sym} 1980 260 0 0 {name=l53 lab=ck0_p}
C {lab_pin.sym} 2020 290 0 1 {name=l54 lab=half_master}
C {lab_pin.sym} 2020 230 0 1 {name=l55 lab=half_slave}
C {lab_pin.sym} 2020 260 0 1 {name=l56 lab=vdd}
T {half master gate, 3 fins overdrive the 1-fin keeper} 1980 310 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 2400 260 0 0 {name=N15 nfin=4 nf=1}
C {lab_pin.sym} 2380 260 0 0 {name=l57 lab=half_master}
C {lab_pin.sym} 2420 290 0 1 {name=l58 lab=half_master_b}
C {lab_pin.sym} 2420 230 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 2420 260 0 1 {name=l60 lab=vdd}
T {half master NAND, reset forces it high} 2380 310 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 2800 260 0 0 {name=N16 nfin=4 nf=1}
C {lab_pin.sym} 2780 260 0 0 {name=l61 lab=reset_n}
C {lab_pin.sym} 2820 290 0 1 {name=l62 lab=half_master_b}
C {lab_pin.sym} 2820 230 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 2820 260 0 1 {name=l64 lab=vdd}
T {half master NAND, reset forces it high} 2780 310 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 0 520 0 0 {name=N17 nfin=4 nf=1}
C {lab_pin.sym} -20 520 0 0 {name=l65 lab=half_master}
C {lab_pin.sym} 20 490 0 1 {name=l66 lab=half_master_b}
C {lab_pin.sym} 20 550 0 1 {name=l67 lab=half_master_nd}
C {lab_pin.sym} 20 520 0 1 {name=l68 lab=vss}
T {half master NAND, reset forces it high} -20 570 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 400 520 0 0 {name=N18 nfin=4 nf=1}
C {lab_pin.sym} 380 520 0 0 {name=l69 lab=reset_n}
C {lab_pin.sym} 420 490 0 1 {name=l70 lab=half_master_nd}
C {lab_pin.sym} 420 550 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 420 520 0 1 {name=l72 lab=vss}
T {half master NAND, reset forces it high} 380 570 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 800 520 0 0 {name=N19 nfin=1 nf=1}
C {lab_pin.sym} 780 520 0 0 {name=l73 lab=half_master_b}
C {lab_pin.sym} 820 550 0 1 {name=l74 lab=half_master_keep_pu}
C {lab_pin.sym} 820 490 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 820 520 0 1 {name=l76 lab=vdd}
T {half master keeper, minimum so the gate wins} 780 570 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 1200 520 0 0 {name=N20 nfin=1 nf=1}
C {lab_pin.sym} 1180 520 0 0 {name=l77 lab=ck0_n}
C {lab_pin.sym} 1220 550 0 1 {name=l78 lab=half_master}
C {lab_pin.sym} 1220 490 0 1 {name=l79 lab=half_master_keep_pu}
C {lab_pin.sym} 1220 520 0 1 {name=l80 lab=vdd}
T {half master keeper, minimum so the gate wins} 1180 570 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 1600 520 0 0 {name=N21 nfin=1 nf=1}
C {lab_pin.sym} 1580 520 0 0 {name=l81 lab=ck0_p}
C {lab_pin.sym} 1620 490 0 1 {name=l82 lab=half_master}
C {lab_pin.sym} 1620 550 0 1 {name=l83 lab=half_master_keep_pd}
C {lab_pin.sym} 1620 520 0 1 {name=l84 lab=vss}
T {half master keeper, minimum so the gate wins} 1580 570 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 2000 520 0 0 {name=N22 nfin=1 nf=1}
C {lab_pin.sym} 1980 520 0 0 {name=l85 lab=half_master_b}
C {lab_pin.sym} 2020 490 0 1 {name=l86 lab=half_master_keep_pd}
C {lab_pin.sym} 2020 550 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 2020 520 0 1 {name=l88 lab=vss}
T {half master keeper, minimum so the gate wins} 1980 570 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 2400 520 0 0 {name=N23 nfin=3 nf=1}
C {lab_pin.sym} 2380 520 0 0 {name=l89 lab=ck0_p}
C {lab_pin.sym} 2420 490 0 1 {name=l90 lab=half_slave}
C {lab_pin.sym} 2420 550 0 1 {name=l91 lab=half_master_b}
C {lab_pin.sym} 2420 520 0 1 {name=l92 lab=vss}
T {half slave gate, 3 fins overdrive the 1-fin keeper} 2380 570 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 2800 520 0 0 {name=N24 nfin=3 nf=1}
C {lab_pin.sym} 2780 520 0 0 {name=l93 lab=ck0_n}
C {lab_pin.sym} 2820 550 0 1 {name=l94 lab=half_slave}
C {lab_pin.sym} 2820 490 0 1 {name=l95 lab=half_master_b}
C {lab_pin.sym} 2820 520 0 1 {name=l96 lab=vdd}
T {half slave gate, 3 fins overdrive the 1-fin keeper} 2780 570 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 0 780 0 0 {name=N25 nfin=8 nf=1}
C {lab_pin.sym} -20 780 0 0 {name=l97 lab=half_slave}
C {lab_pin.sym} 20 810 0 1 {name=l98 lab=half_slave_nr}
C {lab_pin.sym} 20 750 0 1 {name=l99 lab=vdd}
C {lab_pin.sym} 20 780 0 1 {name=l100 lab=vdd}
T {half slave NOR, reset forces q low, stacked pull-up doubled} -20 830 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 400 780 0 0 {name=N26 nfin=8 nf=1}
C {lab_pin.sym} 380 780 0 0 {name=l101 lab=reset}
C {lab_pin.sym} 420 810 0 1 {name=l102 lab=half_slave_b}
C {lab_pin.sym} 420 750 0 1 {name=l103 lab=half_slave_nr}
C {lab_pin.sym} 420 780 0 1 {name=l104 lab=vdd}
T {half slave NOR, reset forces q low, stacked pull-up doubled} 380 830 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 800 780 0 0 {name=N27 nfin=4 nf=1}
C {lab_pin.sym} 780 780 0 0 {name=l105 lab=half_slave}
C {lab_pin.sym} 820 750 0 1 {name=l106 lab=half_slave_b}
C {lab_pin.sym} 820 810 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 820 780 0 1 {name=l108 lab=vss}
T {half slave NOR, reset forces q low, stacked pull-up doubled} 780 830 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 1200 780 0 0 {name=N28 nfin=4 nf=1}
C {lab_pin.sym} 1180 780 0 0 {name=l109 lab=reset}
C {lab_pin.sym} 1220 750 0 1 {name=l110 lab=half_slave_b}
C {lab_pin.sym} 1220 810 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 1220 780 0 1 {name=l112 lab=vss}
T {half slave NOR, reset forces q low, stacked pull-up doubled} 1180 830 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 1600 780 0 0 {name=N29 nfin=1 nf=1}
C {lab_pin.sym} 1580 780 0 0 {name=l113 lab=half_slave_b}
C {lab_pin.sym} 1620 810 0 1 {name=l114 lab=half_slave_keep_pu}
C {lab_pin.sym} 1620 750 0 1 {name=l115 lab=vdd}
C {lab_pin.sym} 1620 780 0 1 {name=l116 lab=vdd}
T {half slave keeper, minimum so the gate wins} 1580 830 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 2000 780 0 0 {name=N30 nfin=1 nf=1}
C {lab_pin.sym} 1980 780 0 0 {name=l117 lab=ck0_p}
C {lab_pin.sym} 2020 810 0 1 {name=l118 lab=half_slave}
C {lab_pin.sym} 2020 750 0 1 {name=l119 lab=half_slave_keep_pu}
C {lab_pin.sym} 2020 780 0 1 {name=l120 lab=vdd}
T {half slave keeper, minimum so the gate wins} 1980 830 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 2400 780 0 0 {name=N31 nfin=1 nf=1}
C {lab_pin.sym} 2380 780 0 0 {name=l121 lab=ck0_n}
C {lab_pin.sym} 2420 750 0 1 {name=l122 lab=half_slave}
C {lab_pin.sym} 2420 810 0 1 {name=l123 lab=half_slave_keep_pd}
C {lab_pin.sym} 2420 780 0 1 {name=l124 lab=vss}
T {half slave keeper, minimum so the gate wins} 2380 830 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 2800 780 0 0 {name=N32 nfin=1 nf=1}
C {lab_pin.sym} 2780 780 0 0 {name=l125 lab=half_slave_b}
C {lab_pin.sym} 2820 750 0 1 {name=l126 lab=half_slave_keep_pd}
C {lab_pin.sym} 2820 810 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 2820 780 0 1 {name=l128 lab=vss}
T {half slave keeper, minimum so the gate wins} 2780 830 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 0 1040 0 0 {name=N33 nfin=4 nf=1}
C {lab_pin.sym} -20 1040 0 0 {name=l129 lab=ck180_n}
C {lab_pin.sym} 20 1010 0 1 {name=l130 lab=retime_master}
C {lab_pin.sym} 20 1070 0 1 {name=l131 lab=half_slave_b}
C {lab_pin.sym} 20 1040 0 1 {name=l132 lab=vss}
T {retime master gate, 4 fins overdrive the 1-fin keeper} -20 1090 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 400 1040 0 0 {name=N34 nfin=4 nf=1}
C {lab_pin.sym} 380 1040 0 0 {name=l133 lab=ck180_p}
C {lab_pin.sym} 420 1070 0 1 {name=l134 lab=retime_master}
C {lab_pin.sym} 420 1010 0 1 {name=l135 lab=half_slave_b}
C {lab_pin.sym} 420 1040 0 1 {name=l136 lab=vdd}
T {retime master gate, 4 fins overdrive the 1-fin keeper} 380 1090 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 800 1040 0 0 {name=N35 nfin=4 nf=1}
C {lab_pin.sym} 780 1040 0 0 {name=l137 lab=retime_master}
C {lab_pin.sym} 820 1070 0 1 {name=l138 lab=retime_master_b}
C {lab_pin.sym} 820 1010 0 1 {name=l139 lab=vdd}
C {lab_pin.sym} 820 1040 0 1 {name=l140 lab=vdd}
T {retime master inverter, drives the slave gate} 780 1090 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 1200 1040 0 0 {name=N36 nfin=4 nf=1}
C {lab_pin.sym} 1180 1040 0 0 {name=l141 lab=retime_master}
C {lab_pin.sym} 1220 1010 0 1 {name=l142 lab=retime_master_b}
C {lab_pin.sym} 1220 1070 0 1 {name=l143 lab=vss}
C {lab_pin.sym} 1220 1040 0 1 {name=l144 lab=vss}
T {retime master inverter, drives the slave gate} 1180 1090 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 1600 1040 0 0 {name=N37 nfin=1 nf=1}
C {lab_pin.sym} 1580 1040 0 0 {name=l145 lab=retime_master_b}
C {lab_pin.sym} 1620 1070 0 1 {name=l146 lab=retime_master_keep_pu}
C {lab_pin.sym} 1620 1010 0 1 {name=l147 lab=vdd}
C {lab_pin.sym} 1620 1040 0 1 {name=l148 lab=vdd}
T {retime master keeper, minimum so the gate wins} 1580 1090 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 2000 1040 0 0 {name=N38 nfin=1 nf=1}
C {lab_pin.sym} 1980 1040 0 0 {name=l149 lab=ck180_n}
C {lab_pin.sym} 2020 1070 0 1 {name=l150 lab=retime_master}
C {lab_pin.sym} 2020 1010 0 1 {name=l151 lab=retime_master_keep_pu}
C {lab_pin.sym} 2020 1040 0 1 {name=l152 lab=vdd}
T {retime master keeper, minimum so the gate wins} 1980 1090 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 2400 1040 0 0 {name=N39 nfin=1 nf=1}
C {lab_pin.sym} 2380 1040 0 0 {name=l153 lab=ck180_p}
C {lab_pin.sym} 2420 1010 0 1 {name=l154 lab=retime_master}
C {lab_pin.sym} 2420 1070 0 1 {name=l155 lab=retime_master_keep_pd}
C {lab_pin.sym} 2420 1040 0 1 {name=l156 lab=vss}
T {retime master keeper, minimum so the gate wins} 2380 1090 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 2800 1040 0 0 {name=N40 nfin=1 nf=1}
C {lab_pin.sym} 2780 1040 0 0 {name=l157 lab=retime_master_b}
C {lab_pin.sym} 2820 1010 0 1 {name=l158 lab=retime_master_keep_pd}
C {lab_pin.sym} 2820 1070 0 1 {name=l159 lab=vss}
C {lab_pin.sym} 2820 1040 0 1 {name=l160 lab=vss}
T {retime master keeper, minimum so the gate wins} 2780 1090 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 0 1300 0 0 {name=N41 nfin=4 nf=1}
C {lab_pin.sym} -20 1300 0 0 {name=l161 lab=ck180_p}
C {lab_pin.sym} 20 1270 0 1 {name=l162 lab=retime_slave}
C {lab_pin.sym} 20 1330 0 1 {name=l163 lab=retime_master_b}
C {lab_pin.sym} 20 1300 0 1 {name=l164 lab=vss}
T {retime slave gate, 4 fins overdrive the 1-fin keeper} -20 1350 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 400 1300 0 0 {name=N42 nfin=4 nf=1}
C {lab_pin.sym} 380 1300 0 0 {name=l165 lab=ck180_n}
C {lab_pin.sym} 420 1330 0 1 {name=l166 lab=retime_slave}
C {lab_pin.sym} 420 1270 0 1 {name=l167 lab=retime_master_b}
C {lab_pin.sym} 420 1300 0 1 {name=l168 lab=vdd}
T {retime slave gate, 4 fins overdrive the 1-fin keeper} 380 1350 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 800 1300 0 0 {name=N43 nfin=4 nf=1}
C {lab_pin.sym} 780 1300 0 0 {name=l169 lab=retime_slave}
C {lab_pin.sym} 820 1330 0 1 {name=l170 lab=retime_slave_b}
C {lab_pin.sym} 820 1270 0 1 {name=l171 lab=vdd}
C {lab_pin.sym} 820 1300 0 1 {name=l172 lab=vdd}
T {retime slave inverter, drives q and the next flop} 780 1350 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 1200 1300 0 0 {name=N44 nfin=4 nf=1}
C {lab_pin.sym} 1180 1300 0 0 {name=l173 lab=retime_slave}
C {lab_pin.sym} 1220 1270 0 1 {name=l174 lab=retime_slave_b}
C {lab_pin.sym} 1220 1330 0 1 {name=l175 lab=vss}
C {lab_pin.sym} 1220 1300 0 1 {name=l176 lab=vss}
T {retime slave inverter, drives q and the next flop} 1180 1350 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 1600 1300 0 0 {name=N45 nfin=1 nf=1}
C {lab_pin.sym} 1580 1300 0 0 {name=l177 lab=retime_slave_b}
C {lab_pin.sym} 1620 1330 0 1 {name=l178 lab=retime_slave_keep_pu}
C {lab_pin.sym} 1620 1270 0 1 {name=l179 lab=vdd}
C {lab_pin.sym} 1620 1300 0 1 {name=l180 lab=vdd}
T {retime slave keeper, minimum so the gate wins} 1580 1350 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 2000 1300 0 0 {name=N46 nfin=1 nf=1}
C {lab_pin.sym} 1980 1300 0 0 {name=l181 lab=ck180_p}
C {lab_pin.sym} 2020 1330 0 1 {name=l182 lab=retime_slave}
C {lab_pin.sym} 2020 1270 0 1 {name=l183 lab=retime_slave_keep_pu}
C {lab_pin.sym} 2020 1300 0 1 {name=l184 lab=vdd}
T {retime slave keeper, minimum so the gate wins} 1980 1350 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 2400 1300 0 0 {name=N47 nfin=1 nf=1}
C {lab_pin.sym} 2380 1300 0 0 {name=l185 lab=ck180_n}
C {lab_pin.sym} 2420 1270 0 1 {name=l186 lab=retime_slave}
C {lab_pin.sym} 2420 1330 0 1 {name=l187 lab=retime_slave_keep_pd}
C {lab_pin.sym} 2420 1300 0 1 {name=l188 lab=vss}
T {retime slave keeper, minimum so the gate wins} 2380 1350 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 2800 1300 0 0 {name=N48 nfin=1 nf=1}
C {lab_pin.sym} 2780 1300 0 0 {name=l189 lab=retime_slave_b}
C {lab_pin.sym} 2820 1270 0 1 {name=l190 lab=retime_slave_keep_pd}
C {lab_pin.sym} 2820 1330 0 1 {name=l191 lab=vss}
C {lab_pin.sym} 2820 1300 0 1 {name=l192 lab=vss}
T {retime slave keeper, minimum so the gate wins} 2780 1350 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 0 1560 0 0 {name=N49 nfin=2 nf=1}
C {lab_pin.sym} -20 1560 0 0 {name=l193 lab=retime_slave_b}
C {lab_pin.sym} 20 1530 0 1 {name=l194 lab=quarter_next}
C {lab_pin.sym} 20 1590 0 1 {name=l195 lab=quarter_slave}
C {lab_pin.sym} 20 1560 0 1 {name=l196 lab=vss}
T {quarter toggle, passes q bar while retime is high} -20 1610 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 400 1560 0 0 {name=N50 nfin=2 nf=1}
C {lab_pin.sym} 380 1560 0 0 {name=l197 lab=retime_slave}
C {lab_pin.sym} 420 1590 0 1 {name=l198 lab=quarter_next}
C {lab_pin.sym} 420 1530 0 1 {name=l199 lab=quarter_slave}
C {lab_pin.sym} 420 1560 0 1 {name=l200 lab=vdd}
T {quarter toggle, passes q bar while retime is high} 380 1610 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 800 1560 0 0 {name=N51 nfin=2 nf=1}
C {lab_pin.sym} 780 1560 0 0 {name=l201 lab=retime_slave}
C {lab_pin.sym} 820 1530 0 1 {name=l202 lab=quarter_next}
C {lab_pin.sym} 820 1590 0 1 {name=l203 lab=quarter_slave_b}
C {lab_pin.sym} 820 1560 0 1 {name=l204 lab=vss}
T {quarter hold, passes q while retime is low} 780 1610 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 1200 1560 0 0 {name=N52 nfin=2 nf=1}
C {lab_pin.sym} 1180 1560 0 0 {name=l205 lab=retime_slave_b}
C {lab_pin.sym} 1220 1590 0 1 {name=l206 lab=quarter_next}
C {lab_pin.sym} 1220 1530 0 1 {name=l207 lab=quarter_slave_b}
C {lab_pin.sym} 1220 1560 0 1 {name=l208 lab=vdd}
T {quarter hold, passes q while retime is low} 1180 1610 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 1600 1560 0 0 {name=N53 nfin=2 nf=1}
C {lab_pin.sym} 1580 1560 0 0 {name=l209 lab=ck180_n}
C {lab_pin.sym} 1620 1530 0 1 {name=l210 lab=quarter_master}
C {lab_pin.sym} 1620 1590 0 1 {name=l211 lab=quarter_next}
C {lab_pin.sym} 1620 1560 0 1 {name=l212 lab=vss}
T {quarter master gate, 2 fins overdrive the 1-fin keeper} 1580 1610 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 2000 1560 0 0 {name=N54 nfin=2 nf=1}
C {lab_pin.sym} 1980 1560 0 0 {name=l213 lab=ck180_p}
C {lab_pin.sym} 2020 1590 0 1 {name=l214 lab=quarter_master}
C {lab_pin.sym} 2020 1530 0 1 {name=l215 lab=quarter_next}
C {lab_pin.sym} 2020 1560 0 1 {name=l216 lab=vdd}
T {quarter master gate, 2 fins overdrive the 1-fin keeper} 1980 1610 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 2400 1560 0 0 {name=N55 nfin=2 nf=1}
C {lab_pin.sym} 2380 1560 0 0 {name=l217 lab=quarter_master}
C {lab_pin.sym} 2420 1590 0 1 {name=l218 lab=quarter_master_b}
C {lab_pin.sym} 2420 1530 0 1 {name=l219 lab=vdd}
C {lab_pin.sym} 2420 1560 0 1 {name=l220 lab=vdd}
T {quarter master NAND, reset forces it high} 2380 1610 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 2800 1560 0 0 {name=N56 nfin=2 nf=1}
C {lab_pin.sym} 2780 1560 0 0 {name=l221 lab=reset_n}
C {lab_pin.sym} 2820 1590 0 1 {name=l222 lab=quarter_master_b}
C {lab_pin.sym} 2820 1530 0 1 {name=l223 lab=vdd}
C {lab_pin.sym} 2820 1560 0 1 {name=l224 lab=vdd}
T {quarter master NAND, reset forces it high} 2780 1610 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 0 1820 0 0 {name=N57 nfin=2 nf=1}
C {lab_pin.sym} -20 1820 0 0 {name=l225 lab=quarter_master}
C {lab_pin.sym} 20 1790 0 1 {name=l226 lab=quarter_master_b}
C {lab_pin.sym} 20 1850 0 1 {name=l227 lab=quarter_master_nd}
C {lab_pin.sym} 20 1820 0 1 {name=l228 lab=vss}
T {quarter master NAND, reset forces it high} -20 1870 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 400 1820 0 0 {name=N58 nfin=2 nf=1}
C {lab_pin.sym} 380 1820 0 0 {name=l229 lab=reset_n}
C {lab_pin.sym} 420 1790 0 1 {name=l230 lab=quarter_master_nd}
C {lab_pin.sym} 420 1850 0 1 {name=l231 lab=vss}
C {lab_pin.sym} 420 1820 0 1 {name=l232 lab=vss}
T {quarter master NAND, reset forces it high} 380 1870 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 800 1820 0 0 {name=N59 nfin=1 nf=1}
C {lab_pin.sym} 780 1820 0 0 {name=l233 lab=quarter_master_b}
C {lab_pin.sym} 820 1850 0 1 {name=l234 lab=quarter_master_keep_pu}
C {lab_pin.sym} 820 1790 0 1 {name=l235 lab=vdd}
C {lab_pin.sym} 820 1820 0 1 {name=l236 lab=vdd}
T {quarter master keeper, minimum so the gate wins} 780 1870 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 1200 1820 0 0 {name=N60 nfin=1 nf=1}
C {lab_pin.sym} 1180 1820 0 0 {name=l237 lab=ck180_n}
C {lab_pin.sym} 1220 1850 0 1 {name=l238 lab=quarter_master}
C {lab_pin.sym} 1220 1790 0 1 {name=l239 lab=quarter_master_keep_pu}
C {lab_pin.sym} 1220 1820 0 1 {name=l240 lab=vdd}
T {quarter master keeper, minimum so the gate wins} 1180 1870 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 1600 1820 0 0 {name=N61 nfin=1 nf=1}
C {lab_pin.sym} 1580 1820 0 0 {name=l241 lab=ck180_p}
C {lab_pin.sym} 1620 1790 0 1 {name=l242 lab=quarter_master}
C {lab_pin.sym} 1620 1850 0 1 {name=l243 lab=quarter_master_keep_pd}
C {lab_pin.sym} 1620 1820 0 1 {name=l244 lab=vss}
T {quarter master keeper, minimum so the gate wins} 1580 1870 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 2000 1820 0 0 {name=N62 nfin=1 nf=1}
C {lab_pin.sym} 1980 1820 0 0 {name=l245 lab=quarter_master_b}
C {lab_pin.sym} 2020 1790 0 1 {name=l246 lab=quarter_master_keep_pd}
C {lab_pin.sym} 2020 1850 0 1 {name=l247 lab=vss}
C {lab_pin.sym} 2020 1820 0 1 {name=l248 lab=vss}
T {quarter master keeper, minimum so the gate wins} 1980 1870 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 2400 1820 0 0 {name=N63 nfin=2 nf=1}
C {lab_pin.sym} 2380 1820 0 0 {name=l249 lab=ck180_p}
C {lab_pin.sym} 2420 1790 0 1 {name=l250 lab=quarter_slave}
C {lab_pin.sym} 2420 1850 0 1 {name=l251 lab=quarter_master_b}
C {lab_pin.sym} 2420 1820 0 1 {name=l252 lab=vss}
T {quarter slave gate, 2 fins overdrive the 1-fin keeper} 2380 1870 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 2800 1820 0 0 {name=N64 nfin=2 nf=1}
C {lab_pin.sym} 2780 1820 0 0 {name=l253 lab=ck180_n}
C {lab_pin.sym} 2820 1850 0 1 {name=l254 lab=quarter_slave}
C {lab_pin.sym} 2820 1790 0 1 {name=l255 lab=quarter_master_b}
C {lab_pin.sym} 2820 1820 0 1 {name=l256 lab=vdd}
T {quarter slave gate, 2 fins overdrive the 1-fin keeper} 2780 1870 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 0 2080 0 0 {name=N65 nfin=4 nf=1}
C {lab_pin.sym} -20 2080 0 0 {name=l257 lab=quarter_slave}
C {lab_pin.sym} 20 2110 0 1 {name=l258 lab=quarter_slave_nr}
C {lab_pin.sym} 20 2050 0 1 {name=l259 lab=vdd}
C {lab_pin.sym} 20 2080 0 1 {name=l260 lab=vdd}
T {quarter slave NOR, reset forces q low, stacked pull-up doubled} -20 2130 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 400 2080 0 0 {name=N66 nfin=4 nf=1}
C {lab_pin.sym} 380 2080 0 0 {name=l261 lab=reset}
C {lab_pin.sym} 420 2110 0 1 {name=l262 lab=quarter_slave_b}
C {lab_pin.sym} 420 2050 0 1 {name=l263 lab=quarter_slave_nr}
C {lab_pin.sym} 420 2080 0 1 {name=l264 lab=vdd}
T {quarter slave NOR, reset forces q low, stacked pull-up doubled} 380 2130 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 800 2080 0 0 {name=N67 nfin=2 nf=1}
C {lab_pin.sym} 780 2080 0 0 {name=l265 lab=quarter_slave}
C {lab_pin.sym} 820 2050 0 1 {name=l266 lab=quarter_slave_b}
C {lab_pin.sym} 820 2110 0 1 {name=l267 lab=vss}
C {lab_pin.sym} 820 2080 0 1 {name=l268 lab=vss}
T {quarter slave NOR, reset forces q low, stacked pull-up doubled} 780 2130 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 1200 2080 0 0 {name=N68 nfin=2 nf=1}
C {lab_pin.sym} 1180 2080 0 0 {name=l269 lab=reset}
C {lab_pin.sym} 1220 2050 0 1 {name=l270 lab=quarter_slave_b}
C {lab_pin.sym} 1220 2110 0 1 {name=l271 lab=vss}
C {lab_pin.sym} 1220 2080 0 1 {name=l272 lab=vss}
T {quarter slave NOR, reset forces q low, stacked pull-up doubled} 1180 2130 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 1600 2080 0 0 {name=N69 nfin=1 nf=1}
C {lab_pin.sym} 1580 2080 0 0 {name=l273 lab=quarter_slave_b}
C {lab_pin.sym} 1620 2110 0 1 {name=l274 lab=quarter_slave_keep_pu}
C {lab_pin.sym} 1620 2050 0 1 {name=l275 lab=vdd}
C {lab_pin.sym} 1620 2080 0 1 {name=l276 lab=vdd}
T {quarter slave keeper, minimum so the gate wins} 1580 2130 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 2000 2080 0 0 {name=N70 nfin=1 nf=1}
C {lab_pin.sym} 1980 2080 0 0 {name=l277 lab=ck180_p}
C {lab_pin.sym} 2020 2110 0 1 {name=l278 lab=quarter_slave}
C {lab_pin.sym} 2020 2050 0 1 {name=l279 lab=quarter_slave_keep_pu}
C {lab_pin.sym} 2020 2080 0 1 {name=l280 lab=vdd}
T {quarter slave keeper, minimum so the gate wins} 1980 2130 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 2400 2080 0 0 {name=N71 nfin=1 nf=1}
C {lab_pin.sym} 2380 2080 0 0 {name=l281 lab=ck180_n}
C {lab_pin.sym} 2420 2050 0 1 {name=l282 lab=quarter_slave}
C {lab_pin.sym} 2420 2110 0 1 {name=l283 lab=quarter_slave_keep_pd}
C {lab_pin.sym} 2420 2080 0 1 {name=l284 lab=vss}
T {quarter slave keeper, minimum so the gate wins} 2380 2130 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 2800 2080 0 0 {name=N72 nfin=1 nf=1}
C {lab_pin.sym} 2780 2080 0 0 {name=l285 lab=quarter_slave_b}
C {lab_pin.sym} 2820 2050 0 1 {name=l286 lab=quarter_slave_keep_pd}
C {lab_pin.sym} 2820 2110 0 1 {name=l287 lab=vss}
C {lab_pin.sym} 2820 2080 0 1 {name=l288 lab=vss}
T {quarter slave keeper, minimum so the gate wins} 2780 2130 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 0 2340 0 0 {name=N73 nfin=14 nf=1}
C {lab_pin.sym} -20 2340 0 0 {name=l289 lab=half_slave_b}
C {lab_pin.sym} 20 2370 0 1 {name=l290 lab=ck2_180}
C {lab_pin.sym} 20 2310 0 1 {name=l291 lab=vdd}
C {lab_pin.sym} 20 2340 0 1 {name=l292 lab=vdd}
T {ck2_180 driver, one stage for delay, two demuxes and 16 fF} -20 2390 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 400 2340 0 0 {name=N74 nfin=11 nf=1}
C {lab_pin.sym} 380 2340 0 0 {name=l293 lab=half_slave_b}
C {lab_pin.sym} 420 2310 0 1 {name=l294 lab=ck2_180}
C {lab_pin.sym} 420 2370 0 1 {name=l295 lab=vss}
C {lab_pin.sym} 420 2340 0 1 {name=l296 lab=vss}
T {ck2_180 driver, one stage for delay, two demuxes and 16 fF} 380 2390 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 800 2340 0 0 {name=N75 nfin=14 nf=1}
C {lab_pin.sym} 780 2340 0 0 {name=l297 lab=retime_slave}
C {lab_pin.sym} 820 2370 0 1 {name=l298 lab=ck2_0}
C {lab_pin.sym} 820 2310 0 1 {name=l299 lab=vdd}
C {lab_pin.sym} 820 2340 0 1 {name=l300 lab=vdd}
T {ck2_0 driver, one stage for delay, two demuxes and 16 fF} 780 2390 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 1200 2340 0 0 {name=N76 nfin=11 nf=1}
C {lab_pin.sym} 1180 2340 0 0 {name=l301 lab=retime_slave}
C {lab_pin.sym} 1220 2310 0 1 {name=l302 lab=ck2_0}
C {lab_pin.sym} 1220 2370 0 1 {name=l303 lab=vss}
C {lab_pin.sym} 1220 2340 0 1 {name=l304 lab=vss}
T {ck2_0 driver, one stage for delay, two demuxes and 16 fF} 1180 2390 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 1600 2340 0 0 {name=N77 nfin=3 nf=1}
C {lab_pin.sym} 1580 2340 0 0 {name=l305 lab=quarter_slave_b}
C {lab_pin.sym} 1620 2370 0 1 {name=l306 lab=quarter_buf}
C {lab_pin.sym} 1620 2310 0 1 {name=l307 lab=vdd}
C {lab_pin.sym} 1620 2340 0 1 {name=l308 lab=vdd}
T {predriver for both quarter-rate drivers} 1580 2390 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 2000 2340 0 0 {name=N78 nfin=2 nf=1}
C {lab_pin.sym} 1980 2340 0 0 {name=l309 lab=quarter_slave_b}
C {lab_pin.sym} 2020 2310 0 1 {name=l310 lab=quarter_buf}
C {lab_pin.sym} 2020 2370 0 1 {name=l311 lab=vss}
C {lab_pin.sym} 2020 2340 0 1 {name=l312 lab=vss}
T {predriver for both quarter-rate drivers} 1980 2390 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 2400 2340 0 0 {name=N79 nfin=12 nf=1}
C {lab_pin.sym} 2380 2340 0 0 {name=l313 lab=quarter_buf}
C {lab_pin.sym} 2420 2370 0 1 {name=l314 lab=ck4}
C {lab_pin.sym} 2420 2310 0 1 {name=l315 lab=vdd}
C {lab_pin.sym} 2420 2340 0 1 {name=l316 lab=vdd}
T {ck4 driver, four demuxes and 8 fF of wire} 2380 2390 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 2800 2340 0 0 {name=N80 nfin=9 nf=1}
C {lab_pin.sym} 2780 2340 0 0 {name=l317 lab=quarter_buf}
C {lab_pin.sym} 2820 2310 0 1 {name=l318 lab=ck4}
C {lab_pin.sym} 2820 2370 0 1 {name=l319 lab=vss}
C {lab_pin.sym} 2820 2340 0 1 {name=l320 lab=vss}
T {ck4 driver, four demuxes and 8 fF of wire} 2780 2390 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 0 2600 0 0 {name=N81 nfin=12 nf=1}
C {lab_pin.sym} -20 2600 0 0 {name=l321 lab=quarter_buf}
C {lab_pin.sym} 20 2630 0 1 {name=l322 lab=clk_word}
C {lab_pin.sym} 20 2570 0 1 {name=l323 lab=vdd}
C {lab_pin.sym} 20 2600 0 1 {name=l324 lab=vdd}
T {clk_word driver, logic clock and 10 fF of wire} -20 2650 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 400 2600 0 0 {name=N82 nfin=9 nf=1}
C {lab_pin.sym} 380 2600 0 0 {name=l325 lab=quarter_buf}
C {lab_pin.sym} 420 2570 0 1 {name=l326 lab=clk_word}
C {lab_pin.sym} 420 2630 0 1 {name=l327 lab=vss}
C {lab_pin.sym} 420 2600 0 1 {name=l328 lab=vss}
T {clk_word driver, logic clock and 10 fF of wire} 380 2650 0 0 0.2 0.2 {}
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
C {lab_pin.sym} 0 3230 0 1 {name=l329 lab=ck0_n}
C {lab_pin.sym} 0 3290 0 1 {name=l330 lab=vss}
C {capa.sym} 150 3260 0 0 {name=C2 value="'0.15f*wscale'" m=1}
C {lab_pin.sym} 150 3230 0 1 {name=l331 lab=ck0_p}
C {lab_pin.sym} 150 3290 0 1 {name=l332 lab=vss}
C {capa.sym} 300 3260 0 0 {name=C3 value="'0.15f*wscale'" m=1}
C {lab_pin.sym} 300 3230 0 1 {name=l333 lab=ck180_n}
C {lab_pin.sym} 300 3290 0 1 {name=l334 lab=vss}
C {capa.sym} 450 3260 0 0 {name=C4 value="'0.15f*wscale'" m=1}
C {lab_pin.sym} 450 3230 0 1 {name=l335 lab=ck180_p}
C {lab_pin.sym} 450 3290 0 1 {name=l336 lab=vss}
C {capa.sym} 600 3260 0 0 {name=C5 value="'0.15f*wscale'" m=1}
C {lab_pin.sym} 600 3230 0 1 {name=l337 lab=half_master}
C {lab_pin.sym} 600 3290 0 1 {name=l338 lab=vss}
C {capa.sym} 750 3260 0 0 {name=C6 value="'0.15f*wscale'" m=1}
C {lab_pin.sym} 750 3230 0 1 {name=l339 lab=half_master_b}
C {lab_pin.sym} 750 3290 0 1 {name=l340 lab=vss}
C {capa.sym} 900 3260 0 0 {name=C7 value="'0.15f*wscale'" m=1}
C {lab_pin.sym} 900 3230 0 1 {name=l341 lab=half_master_keep_pd}
C {lab_pin.sym} 900 3290 0 1 {name=l342 lab=vss}
C {capa.sym} 1050 3260 0 0 {name=C8 value="'0.15f*wscale'" m=1}
C {lab_pin.sym} 1050 3230 0 1 {name=l343 lab=half_master_keep_pu}
C {lab_pin.sym} 1050 3290 0 1 {name=l344 lab=vss}
C {capa.sym} 1200 3260 0 0 {name=C9 value="'0.15f*wscale'" m=1}
C {lab_pin.sym} 1200 3230 0 1 {name=l345 lab=half_master_nd}
C {lab_pin.sym} 1200 3290 0 1 {name=l346 lab=vss}
C {capa.sym} 1350 3260 0 0 {name=C10 value="'0.15f*wscale'" m=1}
C {lab_pin.sym} 1350 3230 0 1 {name=l347 lab=half_slave}
C {lab_pin.sym} 1350 3290 0 1 {name=l348 lab=vss}
C {capa.sym} 1500 3260 0 0 {name=C11 value="'0.15f*wscale'" m=1}
C {lab_pin.sym} 1500 3230 0 1 {name=l349 lab=half_slave_b}
C {lab_pin.sym} 1500 3290 0 1 {name=l350 lab=vss}
C {capa.sym} 1650 3260 0 0 {name=C12 value="'0.15f*wscale'" m=1}
C {lab_pin.sym} 1650 3230 0 1 {name=l351 lab=half_slave_keep_pd}
C {lab_pin.sym} 1650 3290 0 1 {name=l352 lab=vss}
C {capa.sym} 1800 3260 0 0 {name=C13 value="'0.15f*wscale'" m=1}
C {lab_pin.sym} 1800 3230 0 1 {name=l353 lab=half_slave_keep_pu}
C {lab_pin.sym} 1800 3290 0 1 {name=l354 lab=vss}
C {capa.sym} 1950 3260 0 0 {name=C14 value="'0.15f*wscale'" m=1}
C {lab_pin.sym} 1950 3230 0 1 {name=l355 lab=half_slave_nr}
C {lab_pin.sym} 1950 3290 0 1 {name=l356 lab=vss}
C {capa.sym} 2100 3260 0 0 {name=C15 value="'0.15f*wscale'" m=1}
C {lab_pin.sym} 2100 3230 0 1 {name=l357 lab=quarter_buf}
C {lab_pin.sym} 2100 3290 0 1 {name=l358 lab=vss}
C {capa.sym} 2250 3260 0 0 {name=C16 value="'0.15f*wscale'" m=1}
C {lab_pin.sym} 2250 3230 0 1 {name=l359 lab=quarter_master}
C {lab_pin.sym} 2250 3290 0 1 {name=l360 lab=vss}
C {capa.sym} 0 3410 0 0 {name=C17 value="'0.15f*wscale'" m=1}
C {lab_pin.sym} 0 3380 0 1 {name=l361 lab=quarter_master_b}
C {lab_pin.sym} 0 3440 0 1 {name=l362 lab=vss}
C {capa.sym} 150 3410 0 0 {name=C18 value="'0.15f*wscale'" m=1}
C {lab_pin.sym} 150 3380 0 1 {name=l363 lab=quarter_master_keep_pd}
C {lab_pin.sym} 150 3440 0 1 {name=l364 lab=vss}
C {capa.sym} 300 3410 0 0 {name=C19 value="'0.15f*wscale'" m=1}
C {lab_pin.sym} 300 3380 0 1 {name=l365 lab=quarter_master_keep_pu}
C {lab_pin.sym} 300 3440 0 1 {name=l366 lab=vss}
C {capa.sym} 450 3410 0 0 {name=C20 value="'0.15f*wscale'" m=1}
C {lab_pin.sym} 450 3380 0 1 {name=l367 lab=quarter_master_nd}
C {lab_pin.sym} 450 3440 0 1 {name=l368 lab=vss}
C {capa.sym} 600 3410 0 0 {name=C21 value="'0.15f*wscale'" m=1}
C {lab_pin.sym} 600 3380 0 1 {name=l369 lab=quarter_next}
C {lab_pin.sym} 600 3440 0 1 {name=l370 lab=vss}
C {capa.sym} 750 3410 0 0 {name=C22 value="'0.15f*wscale'" m=1}
C {lab_pin.sym} 750 3380 0 1 {name=l371 lab=quarter_slave}
C {lab_pin.sym} 750 3440 0 1 {name=l372 lab=vss}
C {capa.sym} 900 3410 0 0 {name=C23 value="'0.15f*wscale'" m=1}
C {lab_pin.sym} 900 3380 0 1 {name=l373 lab=quarter_slave_b}
C {lab_pin.sym} 900 3440 0 1 {name=l374 lab=vss}
C {capa.sym} 1050 3410 0 0 {name=C24 value="'0.15f*wscale'" m=1}
C {lab_pin.sym} 1050 3380 0 1 {name=l375 lab=quarter_slave_keep_pd}
C {lab_pin.sym} 1050 3440 0 1 {name=l376 lab=vss}
C {capa.sym} 1200 3410 0 0 {name=C25 value="'0.15f*wscale'" m=1}
C {lab_pin.sym} 1200 3380 0 1 {name=l377 lab=quarter_slave_keep_pu}
C {lab_pin.sym} 1200 3440 0 1 {name=l378 lab=vss}
C {capa.sym} 1350 3410 0 0 {name=C26 value="'0.15f*wscale'" m=1}
C {lab_pin.sym} 1350 3380 0 1 {name=l379 lab=quarter_slave_nr}
C {lab_pin.sym} 1350 3440 0 1 {name=l380 lab=vss}
C {capa.sym} 1500 3410 0 0 {name=C27 value="'0.15f*wscale'" m=1}
C {lab_pin.sym} 1500 3380 0 1 {name=l381 lab=reset}
C {lab_pin.sym} 1500 3440 0 1 {name=l382 lab=vss}
C {capa.sym} 1650 3410 0 0 {name=C28 value="'0.15f*wscale'" m=1}
C {lab_pin.sym} 1650 3380 0 1 {name=l383 lab=reset_n}
C {lab_pin.sym} 1650 3440 0 1 {name=l384 lab=vss}
C {capa.sym} 1800 3410 0 0 {name=C29 value="'0.15f*wscale'" m=1}
C {lab_pin.sym} 1800 3380 0 1 {name=l385 lab=retime_master}
C {lab_pin.sym} 1800 3440 0 1 {name=l386 lab=vss}
C {capa.sym} 1950 3410 0 0 {name=C30 value="'0.15f*wscale'" m=1}
C {lab_pin.sym} 1950 3380 0 1 {name=l387 lab=retime_master_b}
C {lab_pin.sym} 1950 3440 0 1 {name=l388 lab=vss}
C {capa.sym} 2100 3410 0 0 {name=C31 value="'0.15f*wscale'" m=1}
C {lab_pin.sym} 2100 3380 0 1 {name=l389 lab=retime_master_keep_pd}
C {lab_pin.sym} 2100 3440 0 1 {name=l390 lab=vss}
C {capa.sym} 2250 3410 0 0 {name=C32 value="'0.15f*wscale'" m=1}
C {lab_pin.sym} 2250 3380 0 1 {name=l391 lab=retime_master_keep_pu}
C {lab_pin.sym} 2250 3440 0 1 {name=l392 lab=vss}
C {capa.sym} 0 3560 0 0 {name=C33 value="'0.15f*wscale'" m=1}
C {lab_pin.sym} 0 3530 0 1 {name=l393 lab=retime_slave}
C {lab_pin.sym} 0 3590 0 1 {name=l394 lab=vss}
C {capa.sym} 150 3560 0 0 {name=C34 value="'0.15f*wscale'" m=1}
C {lab_pin.sym} 150 3530 0 1 {name=l395 lab=retime_slave_b}
C {lab_pin.sym} 150 3590 0 1 {name=l396 lab=vss}
C {capa.sym} 300 3560 0 0 {name=C35 value="'0.15f*wscale'" m=1}
C {lab_pin.sym} 300 3530 0 1 {name=l397 lab=retime_slave_keep_pd}
C {lab_pin.sym} 300 3590 0 1 {name=l398 lab=vss}
C {capa.sym} 450 3560 0 0 {name=C36 value="'0.15f*wscale'" m=1}
C {lab_pin.sym} 450 3530 0 1 {name=l399 lab=retime_slave_keep_pu}
C {lab_pin.sym} 450 3590 0 1 {name=l400 lab=vss}
T {wire load, 0.15 fF on every local net} 0 3200 0 0 0.3 0.3 {}
