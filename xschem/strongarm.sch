v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {strongarm: clocked comparator with capacitive threshold trim} 0 -260 0 0 0.4 0.4 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 30 0 0 {name=p2 lab=inn}
C {ipin.sym} -400 60 0 0 {name=p3 lab=clk}
C {opin.sym} -250 90 0 0 {name=p4 lab=outp}
C {opin.sym} -250 120 0 0 {name=p5 lab=outn}
C {ipin.sym} -400 150 0 0 {name=p6 lab=trim6}
C {ipin.sym} -400 180 0 0 {name=p7 lab=trim5}
C {ipin.sym} -400 210 0 0 {name=p8 lab=trim4}
C {ipin.sym} -400 240 0 0 {name=p9 lab=trim3}
C {ipin.sym} -400 270 0 0 {name=p10 lab=trim2}
C {ipin.sym} -400 300 0 0 {name=p11 lab=trim1}
C {ipin.sym} -400 330 0 0 {name=p12 lab=trim0}
C {iopin.sym} -250 360 0 0 {name=p13 lab=vdd}
C {iopin.sym} -250 390 0 0 {name=p14 lab=vss}
C {nmos_lvt.sym} 200 0 0 0 {name=N1 nfin=32 nf=1}
C {lab_pin.sym} 180 0 0 0 {name=l1 lab=clk}
C {lab_pin.sym} 220 -30 0 1 {name=l2 lab=tail}
C {lab_pin.sym} 220 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 220 0 0 1 {name=l4 lab=vss}
T {tail: 37 ps decision at ss and 0.47 V input, 2.4 fF of clock load} 140 50 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 520 0 0 0 {name=N2 nfin=20 nf=1}
C {lab_pin.sym} 500 0 0 0 {name=l5 lab=inp}
C {lab_pin.sym} 540 -30 0 1 {name=l6 lab=xn}
C {lab_pin.sym} 540 30 0 1 {name=l7 lab=tail}
C {lab_pin.sym} 540 0 0 1 {name=l8 lab=vss}
T {input: 9.5 mV pair offset sigma, 20 fins} 460 50 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 840 0 0 0 {name=N3 nfin=20 nf=1}
C {lab_pin.sym} 820 0 0 0 {name=l9 lab=inn}
C {lab_pin.sym} 860 -30 0 1 {name=l10 lab=xp}
C {lab_pin.sym} 860 30 0 1 {name=l11 lab=tail}
C {lab_pin.sym} 860 0 0 1 {name=l12 lab=vss}
T {input: matched to its pair} 780 50 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 1160 0 0 0 {name=N4 nfin=12 nf=1}
C {lab_pin.sym} 1140 0 0 0 {name=l13 lab=outp}
C {lab_pin.sym} 1180 -30 0 1 {name=l14 lab=outn}
C {lab_pin.sym} 1180 30 0 1 {name=l15 lab=xn}
C {lab_pin.sym} 1180 0 0 1 {name=l16 lab=vss}
T {latch nmos: regeneration at 0.6 of the input fins} 1100 50 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 1480 0 0 0 {name=N5 nfin=12 nf=1}
C {lab_pin.sym} 1460 0 0 0 {name=l17 lab=outn}
C {lab_pin.sym} 1500 -30 0 1 {name=l18 lab=outp}
C {lab_pin.sym} 1500 30 0 1 {name=l19 lab=xp}
C {lab_pin.sym} 1500 0 0 1 {name=l20 lab=vss}
T {latch nmos: matched to its pair} 1420 50 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 1800 0 0 0 {name=N6 nfin=8 nf=1}
C {lab_pin.sym} 1780 0 0 0 {name=l21 lab=outp}
C {lab_pin.sym} 1820 30 0 1 {name=l22 lab=outn}
C {lab_pin.sym} 1820 -30 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 1820 0 0 1 {name=l24 lab=vdd}
T {latch pmos: restores the winning output} 1740 50 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 2120 0 0 0 {name=N7 nfin=8 nf=1}
C {lab_pin.sym} 2100 0 0 0 {name=l25 lab=outn}
C {lab_pin.sym} 2140 30 0 1 {name=l26 lab=outp}
C {lab_pin.sym} 2140 -30 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 2140 0 0 1 {name=l28 lab=vdd}
T {latch pmos: matched to its pair} 2060 50 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 2440 0 0 0 {name=N8 nfin=4 nf=1}
C {lab_pin.sym} 2420 0 0 0 {name=l29 lab=clk}
C {lab_pin.sym} 2460 30 0 1 {name=l30 lab=outn}
C {lab_pin.sym} 2460 -30 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 2460 0 0 1 {name=l32 lab=vdd}
T {reset: output and x node through the latch nmos, 65 ps at ss} 2380 50 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 200 260 0 0 {name=N9 nfin=4 nf=1}
C {lab_pin.sym} 180 260 0 0 {name=l33 lab=clk}
C {lab_pin.sym} 220 290 0 1 {name=l34 lab=outp}
C {lab_pin.sym} 220 230 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 220 260 0 1 {name=l36 lab=vdd}
T {reset: output and x node through the latch nmos, 65 ps at ss} 140 310 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 520 260 0 0 {name=N10 nfin=6 nf=1}
C {lab_pin.sym} 500 260 0 0 {name=l37 lab=clk}
C {lab_pin.sym} 540 290 0 1 {name=l38 lab=xn}
C {lab_pin.sym} 540 230 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 540 260 0 1 {name=l40 lab=vdd}
T {reset: x node and trim caps, memory under 1 mV at ss} 460 310 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 840 260 0 0 {name=N11 nfin=6 nf=1}
C {lab_pin.sym} 820 260 0 0 {name=l41 lab=clk}
C {lab_pin.sym} 860 290 0 1 {name=l42 lab=xp}
C {lab_pin.sym} 860 230 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 860 260 0 1 {name=l44 lab=vdd}
T {reset: x node and trim caps, memory under 1 mV at ss} 780 310 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 1160 260 0 0 {name=N12 nfin=1 nf=1}
C {lab_pin.sym} 1140 260 0 0 {name=l45 lab=trim0}
C {lab_pin.sym} 1180 230 0 1 {name=l46 lab=trim0_b}
C {lab_pin.sym} 1180 290 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1180 260 0 1 {name=l48 lab=vss}
T {trim0 inverter: static code, minimum size} 1100 310 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 1480 260 0 0 {name=N13 nfin=1 nf=1}
C {lab_pin.sym} 1460 260 0 0 {name=l49 lab=trim0}
C {lab_pin.sym} 1500 290 0 1 {name=l50 lab=trim0_b}
C {lab_pin.sym} 1500 230 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 1500 260 0 1 {name=l52 lab=vdd}
T {trim0 inverter: static code, minimum size} 1420 310 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 1800 260 0 0 {name=N14 nfin=1 nf=1}
C {lab_pin.sym} 1780 260 0 0 {name=l53 lab=trim1}
C {lab_pin.sym} 1820 230 0 1 {name=l54 lab=trim1_b}
C {lab_pin.sym} 1820 290 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 1820 260 0 1 {name=l56 lab=vss}
T {trim1 inverter: static code, minimum size} 1740 310 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 2120 260 0 0 {name=N15 nfin=1 nf=1}
C {lab_pin.sym} 2100 260 0 0 {name=l57 lab=trim1}
C {lab_pin.sym} 2140 290 0 1 {name=l58 lab=trim1_b}
C {lab_pin.sym} 2140 230 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 2140 260 0 1 {name=l60 lab=vdd}
T {trim1 inverter: static code, minimum size} 2060 310 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 2440 260 0 0 {name=N16 nfin=1 nf=1}
C {lab_pin.sym} 2420 260 0 0 {name=l61 lab=trim2}
C {lab_pin.sym} 2460 230 0 1 {name=l62 lab=trim2_b}
C {lab_pin.sym} 2460 290 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 2460 260 0 1 {name=l64 lab=vss}
T {trim2 inverter: static code, minimum size} 2380 310 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 200 520 0 0 {name=N17 nfin=1 nf=1}
C {lab_pin.sym} 180 520 0 0 {name=l65 lab=trim2}
C {lab_pin.sym} 220 550 0 1 {name=l66 lab=trim2_b}
C {lab_pin.sym} 220 490 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 220 520 0 1 {name=l68 lab=vdd}
T {trim2 inverter: static code, minimum size} 140 570 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 520 520 0 0 {name=N18 nfin=1 nf=1}
C {lab_pin.sym} 500 520 0 0 {name=l69 lab=trim3}
C {lab_pin.sym} 540 490 0 1 {name=l70 lab=trim3_b}
C {lab_pin.sym} 540 550 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 540 520 0 1 {name=l72 lab=vss}
T {trim3 inverter: static code, minimum size} 460 570 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 840 520 0 0 {name=N19 nfin=1 nf=1}
C {lab_pin.sym} 820 520 0 0 {name=l73 lab=trim3}
C {lab_pin.sym} 860 550 0 1 {name=l74 lab=trim3_b}
C {lab_pin.sym} 860 490 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 860 520 0 1 {name=l76 lab=vdd}
T {trim3 inverter: static code, minimum size} 780 570 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 1160 520 0 0 {name=N20 nfin=1 nf=1}
C {lab_pin.sym} 1140 520 0 0 {name=l77 lab=trim4}
C {lab_pin.sym} 1180 490 0 1 {name=l78 lab=trim4_b}
C {lab_pin.sym} 1180 550 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 1180 520 0 1 {name=l80 lab=vss}
T {trim4 inverter: static code, minimum size} 1100 570 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 1480 520 0 0 {name=N21 nfin=1 nf=1}
C {lab_pin.sym} 1460 520 0 0 {name=l81 lab=trim4}
C {lab_pin.sym} 1500 550 0 1 {name=l82 lab=trim4_b}
C {lab_pin.sym} 1500 490 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 1500 520 0 1 {name=l84 lab=vdd}
T {trim4 inverter: static code, minimum size} 1420 570 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 1800 520 0 0 {name=N22 nfin=1 nf=1}
C {lab_pin.sym} 1780 520 0 0 {name=l85 lab=trim5}
C {lab_pin.sym} 1820 490 0 1 {name=l86 lab=trim5_b}
C {lab_pin.sym} 1820 550 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 1820 520 0 1 {name=l88 lab=vss}
T {trim5 inverter: static code, minimum size} 1740 570 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 2120 520 0 0 {name=N23 nfin=1 nf=1}
C {lab_pin.sym} 2100 520 0 0 {name=l89 lab=trim5}
C {lab_pin.sym} 2140 550 0 1 {name=l90 lab=trim5_b}
C {lab_pin.sym} 2140 490 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 2140 520 0 1 {name=l92 lab=vdd}
T {trim5 inverter: static code, minimum size} 2060 570 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 2440 520 0 0 {name=N24 nfin=1 nf=1}
C {lab_pin.sym} 2420 520 0 0 {name=l93 lab=trim6}
C {lab_pin.sym} 2460 490 0 1 {name=l94 lab=trim6_b}
C {lab_pin.sym} 2460 550 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 2460 520 0 1 {name=l96 lab=vss}
T {trim6 inverter: static code, minimum size} 2380 570 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 200 780 0 0 {name=N25 nfin=1 nf=1}
C {lab_pin.sym} 180 780 0 0 {name=l97 lab=trim6}
C {lab_pin.sym} 220 810 0 1 {name=l98 lab=trim6_b}
C {lab_pin.sym} 220 750 0 1 {name=l99 lab=vdd}
C {lab_pin.sym} 220 780 0 1 {name=l100 lab=vdd}
T {trim6 inverter: static code, minimum size} 140 830 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 520 780 0 0 {name=N26 nfin=1 nf=1}
C {lab_pin.sym} 500 780 0 0 {name=l101 lab=trim0_b}
C {lab_pin.sym} 540 810 0 1 {name=l102 lab=plate_n0}
C {lab_pin.sym} 540 750 0 1 {name=l103 lab=vdd}
C {lab_pin.sym} 540 780 0 1 {name=l104 lab=vdd}
T {bit 0 switch: Ron x C about 1 ps, scaled with its cap} 460 830 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 840 780 0 0 {name=N27 nfin=1 nf=1}
C {lab_pin.sym} 820 780 0 0 {name=l105 lab=trim0}
C {lab_pin.sym} 860 810 0 1 {name=l106 lab=plate_p0}
C {lab_pin.sym} 860 750 0 1 {name=l107 lab=vdd}
C {lab_pin.sym} 860 780 0 1 {name=l108 lab=vdd}
T {bit 0 switch: Ron x C about 1 ps, scaled with its cap} 780 830 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 1160 780 0 0 {name=N28 nfin=1 nf=1}
C {lab_pin.sym} 1140 780 0 0 {name=l109 lab=trim1_b}
C {lab_pin.sym} 1180 810 0 1 {name=l110 lab=plate_n1}
C {lab_pin.sym} 1180 750 0 1 {name=l111 lab=vdd}
C {lab_pin.sym} 1180 780 0 1 {name=l112 lab=vdd}
T {bit 1 switch: Ron x C about 1 ps, scaled with its cap} 1100 830 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 1480 780 0 0 {name=N29 nfin=1 nf=1}
C {lab_pin.sym} 1460 780 0 0 {name=l113 lab=trim1}
C {lab_pin.sym} 1500 810 0 1 {name=l114 lab=plate_p1}
C {lab_pin.sym} 1500 750 0 1 {name=l115 lab=vdd}
C {lab_pin.sym} 1500 780 0 1 {name=l116 lab=vdd}
T {bit 1 switch: Ron x C about 1 ps, scaled with its cap} 1420 830 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 1800 780 0 0 {name=N30 nfin=2 nf=1}
C {lab_pin.sym} 1780 780 0 0 {name=l117 lab=trim2_b}
C {lab_pin.sym} 1820 810 0 1 {name=l118 lab=plate_n2}
C {lab_pin.sym} 1820 750 0 1 {name=l119 lab=vdd}
C {lab_pin.sym} 1820 780 0 1 {name=l120 lab=vdd}
T {bit 2 switch: Ron x C about 1 ps, scaled with its cap} 1740 830 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 2120 780 0 0 {name=N31 nfin=2 nf=1}
C {lab_pin.sym} 2100 780 0 0 {name=l121 lab=trim2}
C {lab_pin.sym} 2140 810 0 1 {name=l122 lab=plate_p2}
C {lab_pin.sym} 2140 750 0 1 {name=l123 lab=vdd}
C {lab_pin.sym} 2140 780 0 1 {name=l124 lab=vdd}
T {bit 2 switch: Ron x C about 1 ps, scaled with its cap} 2060 830 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 2440 780 0 0 {name=N32 nfin=4 nf=1}
C {lab_pin.sym} 2420 780 0 0 {name=l125 lab=trim3_b}
C {lab_pin.sym} 2460 810 0 1 {name=l126 lab=plate_n3}
C {lab_pin.sym} 2460 750 0 1 {name=l127 lab=vdd}
C {lab_pin.sym} 2460 780 0 1 {name=l128 lab=vdd}
T {bit 3 switch: Ron x C about 1 ps, scaled with its cap} 2380 830 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 200 1040 0 0 {name=N33 nfin=4 nf=1}
C {lab_pin.sym} 180 1040 0 0 {name=l129 lab=trim3}
C {lab_pin.sym} 220 1070 0 1 {name=l130 lab=plate_p3}
C {lab_pin.sym} 220 1010 0 1 {name=l131 lab=vdd}
C {lab_pin.sym} 220 1040 0 1 {name=l132 lab=vdd}
T {bit 3 switch: Ron x C about 1 ps, scaled with its cap} 140 1090 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 520 1040 0 0 {name=N34 nfin=8 nf=1}
C {lab_pin.sym} 500 1040 0 0 {name=l133 lab=trim4_b}
C {lab_pin.sym} 540 1070 0 1 {name=l134 lab=plate_n4}
C {lab_pin.sym} 540 1010 0 1 {name=l135 lab=vdd}
C {lab_pin.sym} 540 1040 0 1 {name=l136 lab=vdd}
T {bit 4 switch: Ron x C about 1 ps, scaled with its cap} 460 1090 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 840 1040 0 0 {name=N35 nfin=8 nf=1}
C {lab_pin.sym} 820 1040 0 0 {name=l137 lab=trim4}
C {lab_pin.sym} 860 1070 0 1 {name=l138 lab=plate_p4}
C {lab_pin.sym} 860 1010 0 1 {name=l139 lab=vdd}
C {lab_pin.sym} 860 1040 0 1 {name=l140 lab=vdd}
T {bit 4 switch: Ron x C about 1 ps, scaled with its cap} 780 1090 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 1160 1040 0 0 {name=N36 nfin=6 nf=1}
C {lab_pin.sym} 1140 1040 0 0 {name=l141 lab=trim5_b}
C {lab_pin.sym} 1180 1070 0 1 {name=l142 lab=plate_n5}
C {lab_pin.sym} 1180 1010 0 1 {name=l143 lab=vdd}
C {lab_pin.sym} 1180 1040 0 1 {name=l144 lab=vdd}
T {bit 5 switch: one per cell, Ron x C about 1.5 ps} 1100 1090 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 1480 1040 0 0 {name=N37 nfin=6 nf=1}
C {lab_pin.sym} 1460 1040 0 0 {name=l145 lab=trim5}
C {lab_pin.sym} 1500 1070 0 1 {name=l146 lab=plate_p5}
C {lab_pin.sym} 1500 1010 0 1 {name=l147 lab=vdd}
C {lab_pin.sym} 1500 1040 0 1 {name=l148 lab=vdd}
T {bit 5 switch: one per cell, Ron x C about 1.5 ps} 1420 1090 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 1800 1040 0 0 {name=N38 nfin=6 nf=1}
C {lab_pin.sym} 1780 1040 0 0 {name=l149 lab=trim6}
C {lab_pin.sym} 1820 1070 0 1 {name=l150 lab=plate_n6}
C {lab_pin.sym} 1820 1010 0 1 {name=l151 lab=vdd}
C {lab_pin.sym} 1820 1040 0 1 {name=l152 lab=vdd}
T {bit 6 switch: one per cell, Ron x C about 1.5 ps} 1740 1090 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 2120 1040 0 0 {name=N39 nfin=6 nf=1}
C {lab_pin.sym} 2100 1040 0 0 {name=l153 lab=trim6_b}
C {lab_pin.sym} 2140 1070 0 1 {name=l154 lab=plate_p6}
C {lab_pin.sym} 2140 1010 0 1 {name=l155 lab=vdd}
C {lab_pin.sym} 2140 1040 0 1 {name=l156 lab=vdd}
T {bit 6 switch: one per cell, Ron x C about 1.5 ps} 2060 1090 0 0 0.2 0.2 {}
C {capa.sym} 200 1400 0 0 {name=C1 value="'157.1a*cscale'" m=1}
C {lab_pin.sym} 200 1370 0 1 {name=l157 lab=xn}
C {lab_pin.sym} 200 1430 0 1 {name=l158 lab=plate_n0}
T {bit 0: not a binary size, sized with its plate load for a weight near 1} 160 1450 0 0 0.2 0.2 {}
C {capa.sym} 400 1400 0 0 {name=C2 value="'157.1a*cscale'" m=1}
C {lab_pin.sym} 400 1370 0 1 {name=l159 lab=xp}
C {lab_pin.sym} 400 1430 0 1 {name=l160 lab=plate_p0}
T {bit 0: not a binary size, sized with its plate load for a weight near 1} 360 1450 0 0 0.2 0.2 {}
C {capa.sym} 600 1400 0 0 {name=C3 value="'256.5a*cscale'" m=1}
C {lab_pin.sym} 600 1370 0 1 {name=l161 lab=xn}
C {lab_pin.sym} 600 1430 0 1 {name=l162 lab=plate_n1}
T {bit 1: not a binary size, sized with its plate load for a weight near 2} 560 1450 0 0 0.2 0.2 {}
C {capa.sym} 800 1400 0 0 {name=C4 value="'256.5a*cscale'" m=1}
C {lab_pin.sym} 800 1370 0 1 {name=l163 lab=xp}
C {lab_pin.sym} 800 1430 0 1 {name=l164 lab=plate_p1}
T {bit 1: not a binary size, sized with its plate load for a weight near 2} 760 1450 0 0 0.2 0.2 {}
C {capa.sym} 1000 1400 0 0 {name=C5 value="'397.3a*cscale'" m=1}
C {lab_pin.sym} 1000 1370 0 1 {name=l165 lab=xn}
C {lab_pin.sym} 1000 1430 0 1 {name=l166 lab=plate_n2}
T {bit 2: not a binary size, sized with its plate load for a weight near 4} 960 1450 0 0 0.2 0.2 {}
C {capa.sym} 1200 1400 0 0 {name=C6 value="'397.3a*cscale'" m=1}
C {lab_pin.sym} 1200 1370 0 1 {name=l167 lab=xp}
C {lab_pin.sym} 1200 1430 0 1 {name=l168 lab=plate_p2}
T {bit 2: not a binary size, sized with its plate load for a weight near 4} 1160 1450 0 0 0.2 0.2 {}
C {capa.sym} 1400 1400 0 0 {name=C7 value="'656.7a*cscale'" m=1}
C {lab_pin.sym} 1400 1370 0 1 {name=l169 lab=xn}
C {lab_pin.sym} 1400 1430 0 1 {name=l170 lab=plate_n3}
T {bit 3: not a binary size, sized with its plate load for a weight near 8} 1360 1450 0 0 0.2 0.2 {}
C {capa.sym} 1600 1400 0 0 {name=C8 value="'656.7a*cscale'" m=1}
C {lab_pin.sym} 1600 1370 0 1 {name=l171 lab=xp}
C {lab_pin.sym} 1600 1430 0 1 {name=l172 lab=plate_p3}
T {bit 3: not a binary size, sized with its plate load for a weight near 8} 1560 1450 0 0 0.2 0.2 {}
C {capa.sym} 1800 1400 0 0 {name=C9 value="'1170.8a*cscale'" m=1}
C {lab_pin.sym} 1800 1370 0 1 {name=l173 lab=xn}
C {lab_pin.sym} 1800 1430 0 1 {name=l174 lab=plate_n4}
T {bit 4: not a binary size, sized with its plate load for a weight near 16} 1760 1450 0 0 0.2 0.2 {}
C {capa.sym} 2000 1400 0 0 {name=C10 value="'1170.8a*cscale'" m=1}
C {lab_pin.sym} 2000 1370 0 1 {name=l175 lab=xp}
C {lab_pin.sym} 2000 1430 0 1 {name=l176 lab=plate_p4}
T {bit 4: not a binary size, sized with its plate load for a weight near 16} 1960 1450 0 0 0.2 0.2 {}
C {capa.sym} 2200 1400 0 0 {name=C11 value="'1188.6a*cscale'" m=1}
C {lab_pin.sym} 2200 1370 0 1 {name=l177 lab=xn}
C {lab_pin.sym} 2200 1430 0 1 {name=l178 lab=plate_n5}
T {bit 5: first of two equal cells} 2160 1450 0 0 0.2 0.2 {}
C {capa.sym} 2400 1400 0 0 {name=C12 value="'1188.6a*cscale'" m=1}
C {lab_pin.sym} 2400 1370 0 1 {name=l179 lab=xp}
C {lab_pin.sym} 2400 1430 0 1 {name=l180 lab=plate_p5}
T {bit 5: first of two equal cells} 2360 1450 0 0 0.2 0.2 {}
C {capa.sym} 200 1600 0 0 {name=C13 value="'1186.5a*cscale'" m=1}
C {lab_pin.sym} 200 1570 0 1 {name=l181 lab=xn}
C {lab_pin.sym} 200 1630 0 1 {name=l182 lab=plate_n6}
T {bit 6: first of four equal cells} 160 1650 0 0 0.2 0.2 {}
C {capa.sym} 400 1600 0 0 {name=C14 value="'1186.5a*cscale'" m=1}
C {lab_pin.sym} 400 1570 0 1 {name=l183 lab=xp}
C {lab_pin.sym} 400 1630 0 1 {name=l184 lab=plate_p6}
T {bit 6: first of four equal cells} 360 1650 0 0 0.2 0.2 {}
C {capa.sym} 600 1600 0 0 {name=C15 value="'100.0a*cscale'" m=1}
C {lab_pin.sym} 600 1570 0 1 {name=l185 lab=xp}
C {lab_pin.sym} 600 1630 0 1 {name=l186 lab=vss}
T {centring: code 0 at zero threshold} 560 1650 0 0 0.2 0.2 {}
C {capa.sym} 800 1600 0 0 {name=C16 value="'0.15f*wscale'" m=1}
C {lab_pin.sym} 800 1570 0 1 {name=l187 lab=plate_n0}
C {lab_pin.sym} 800 1630 0 1 {name=l188 lab=vss}
C {capa.sym} 1000 1600 0 0 {name=C17 value="'0.15f*wscale'" m=1}
C {lab_pin.sym} 1000 1570 0 1 {name=l189 lab=plate_n1}
C {lab_pin.sym} 1000 1630 0 1 {name=l190 lab=vss}
C {capa.sym} 1200 1600 0 0 {name=C18 value="'0.15f*wscale'" m=1}
C {lab_pin.sym} 1200 1570 0 1 {name=l191 lab=plate_n2}
C {lab_pin.sym} 1200 1630 0 1 {name=l192 lab=vss}
C {capa.sym} 1400 1600 0 0 {name=C19 value="'0.15f*wscale'" m=1}
C {lab_pin.sym} 1400 1570 0 1 {name=l193 lab=plate_n3}
C {lab_pin.sym} 1400 1630 0 1 {name=l194 lab=vss}
C {capa.sym} 1600 1600 0 0 {name=C20 value="'0.15f*wscale'" m=1}
C {lab_pin.sym} 1600 1570 0 1 {name=l195 lab=plate_n4}
C {lab_pin.sym} 1600 1630 0 1 {name=l196 lab=vss}
C {capa.sym} 1800 1600 0 0 {name=C21 value="'0.15f*wscale'" m=1}
C {lab_pin.sym} 1800 1570 0 1 {name=l197 lab=plate_n5}
C {lab_pin.sym} 1800 1630 0 1 {name=l198 lab=vss}
C {capa.sym} 2000 1600 0 0 {name=C22 value="'0.15f*wscale'" m=1}
C {lab_pin.sym} 2000 1570 0 1 {name=l199 lab=plate_n6}
C {lab_pin.sym} 2000 1630 0 1 {name=l200 lab=vss}
C {capa.sym} 2200 1600 0 0 {name=C23 value="'0.15f*wscale'" m=1}
C {lab_pin.sym} 2200 1570 0 1 {name=l201 lab=plate_p0}
C {lab_pin.sym} 2200 1630 0 1 {name=l202 lab=vss}
C {capa.sym} 2400 1600 0 0 {name=C24 value="'0.15f*wscale'" m=1}
C {lab_pin.sym} 2400 1570 0 1 {name=l203 lab=plate_p1}
C {lab_pin.sym} 2400 1630 0 1 {name=l204 lab=vss}
C {capa.sym} 200 1800 0 0 {name=C25 value="'0.15f*wscale'" m=1}
C {lab_pin.sym} 200 1770 0 1 {name=l205 lab=plate_p2}
C {lab_pin.sym} 200 1830 0 1 {name=l206 lab=vss}
C {capa.sym} 400 1800 0 0 {name=C26 value="'0.15f*wscale'" m=1}
C {lab_pin.sym} 400 1770 0 1 {name=l207 lab=plate_p3}
C {lab_pin.sym} 400 1830 0 1 {name=l208 lab=vss}
C {capa.sym} 600 1800 0 0 {name=C27 value="'0.15f*wscale'" m=1}
C {lab_pin.sym} 600 1770 0 1 {name=l209 lab=plate_p4}
C {lab_pin.sym} 600 1830 0 1 {name=l210 lab=vss}
C {capa.sym} 800 1800 0 0 {name=C28 value="'0.15f*wscale'" m=1}
C {lab_pin.sym} 800 1770 0 1 {name=l211 lab=plate_p5}
C {lab_pin.sym} 800 1830 0 1 {name=l212 lab=vss}
C {capa.sym} 1000 1800 0 0 {name=C29 value="'0.15f*wscale'" m=1}
C {lab_pin.sym} 1000 1770 0 1 {name=l213 lab=plate_p6}
C {lab_pin.sym} 1000 1830 0 1 {name=l214 lab=vss}
C {capa.sym} 1200 1800 0 0 {name=C30 value="'0.15f*wscale'" m=1}
C {lab_pin.sym} 1200 1770 0 1 {name=l215 lab=tail}
C {lab_pin.sym} 1200 1830 0 1 {name=l216 lab=vss}
C {capa.sym} 1400 1800 0 0 {name=C31 value="'0.15f*wscale'" m=1}
C {lab_pin.sym} 1400 1770 0 1 {name=l217 lab=trim0_b}
C {lab_pin.sym} 1400 1830 0 1 {name=l218 lab=vss}
C {capa.sym} 1600 1800 0 0 {name=C32 value="'0.15f*wscale'" m=1}
C {lab_pin.sym} 1600 1770 0 1 {name=l219 lab=trim1_b}
C {lab_pin.sym} 1600 1830 0 1 {name=l220 lab=vss}
C {capa.sym} 1800 1800 0 0 {name=C33 value="'0.15f*wscale'" m=1}
C {lab_pin.sym} 1800 1770 0 1 {name=l221 lab=trim2_b}
C {lab_pin.sym} 1800 1830 0 1 {name=l222 lab=vss}
C {capa.sym} 2000 1800 0 0 {name=C34 value="'0.15f*wscale'" m=1}
C {lab_pin.sym} 2000 1770 0 1 {name=l223 lab=trim3_b}
C {lab_pin.sym} 2000 1830 0 1 {name=l224 lab=vss}
C {capa.sym} 2200 1800 0 0 {name=C35 value="'0.15f*wscale'" m=1}
C {lab_pin.sym} 2200 1770 0 1 {name=l225 lab=trim4_b}
C {lab_pin.sym} 2200 1830 0 1 {name=l226 lab=vss}
C {capa.sym} 2400 1800 0 0 {name=C36 value="'0.15f*wscale'" m=1}
C {lab_pin.sym} 2400 1770 0 1 {name=l227 lab=trim5_b}
C {lab_pin.sym} 2400 1830 0 1 {name=l228 lab=vss}
C {capa.sym} 200 2000 0 0 {name=C37 value="'0.15f*wscale'" m=1}
C {lab_pin.sym} 200 1970 0 1 {name=l229 lab=trim6_b}
C {lab_pin.sym} 200 2030 0 1 {name=l230 lab=vss}
C {capa.sym} 400 2000 0 0 {name=C38 value="'0.15f*wscale'" m=1}
C {lab_pin.sym} 400 1970 0 1 {name=l231 lab=xn}
C {lab_pin.sym} 400 2030 0 1 {name=l232 lab=vss}
C {capa.sym} 600 2000 0 0 {name=C39 value="'0.15f*wscale'" m=1}
C {lab_pin.sym} 600 1970 0 1 {name=l233 lab=xp}
C {lab_pin.sym} 600 2030 0 1 {name=l234 lab=vss}
C {pmos_lvt.sym} 200 2200 0 0 {name=N40 nfin=6 nf=1}
C {lab_pin.sym} 180 2200 0 0 {name=l235 lab=trim5_b}
C {lab_pin.sym} 220 2230 0 1 {name=l236 lab=plate_n5b}
C {lab_pin.sym} 220 2170 0 1 {name=l237 lab=vdd}
C {lab_pin.sym} 220 2200 0 1 {name=l238 lab=vdd}
T {bit 5 switch: one per cell, Ron x C about 1.5 ps} 140 2250 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 520 2200 0 0 {name=N41 nfin=6 nf=1}
C {lab_pin.sym} 500 2200 0 0 {name=l239 lab=trim5}
C {lab_pin.sym} 540 2230 0 1 {name=l240 lab=plate_p5b}
C {lab_pin.sym} 540 2170 0 1 {name=l241 lab=vdd}
C {lab_pin.sym} 540 2200 0 1 {name=l242 lab=vdd}
T {bit 5 switch: one per cell, Ron x C about 1.5 ps} 460 2250 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 840 2200 0 0 {name=N42 nfin=6 nf=1}
C {lab_pin.sym} 820 2200 0 0 {name=l243 lab=trim6}
C {lab_pin.sym} 860 2230 0 1 {name=l244 lab=plate_n6b}
C {lab_pin.sym} 860 2170 0 1 {name=l245 lab=vdd}
C {lab_pin.sym} 860 2200 0 1 {name=l246 lab=vdd}
T {bit 6 switch: one per cell, Ron x C about 1.5 ps} 780 2250 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 1160 2200 0 0 {name=N43 nfin=6 nf=1}
C {lab_pin.sym} 1140 2200 0 0 {name=l247 lab=trim6_b}
C {lab_pin.sym} 1180 2230 0 1 {name=l248 lab=plate_p6b}
C {lab_pin.sym} 1180 2170 0 1 {name=l249 lab=vdd}
C {lab_pin.sym} 1180 2200 0 1 {name=l250 lab=vdd}
T {bit 6 switch: one per cell, Ron x C about 1.5 ps} 1100 2250 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 1480 2200 0 0 {name=N44 nfin=6 nf=1}
C {lab_pin.sym} 1460 2200 0 0 {name=l251 lab=trim6}
C {lab_pin.sym} 1500 2230 0 1 {name=l252 lab=plate_n6c}
C {lab_pin.sym} 1500 2170 0 1 {name=l253 lab=vdd}
C {lab_pin.sym} 1500 2200 0 1 {name=l254 lab=vdd}
T {bit 6 switch: one per cell, Ron x C about 1.5 ps} 1420 2250 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 1800 2200 0 0 {name=N45 nfin=6 nf=1}
C {lab_pin.sym} 1780 2200 0 0 {name=l255 lab=trim6_b}
C {lab_pin.sym} 1820 2230 0 1 {name=l256 lab=plate_p6c}
C {lab_pin.sym} 1820 2170 0 1 {name=l257 lab=vdd}
C {lab_pin.sym} 1820 2200 0 1 {name=l258 lab=vdd}
T {bit 6 switch: one per cell, Ron x C about 1.5 ps} 1740 2250 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 2120 2200 0 0 {name=N46 nfin=6 nf=1}
C {lab_pin.sym} 2100 2200 0 0 {name=l259 lab=trim6}
C {lab_pin.sym} 2140 2230 0 1 {name=l260 lab=plate_n6d}
C {lab_pin.sym} 2140 2170 0 1 {name=l261 lab=vdd}
C {lab_pin.sym} 2140 2200 0 1 {name=l262 lab=vdd}
T {bit 6 switch: one per cell, Ron x C about 1.5 ps} 2060 2250 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 2440 2200 0 0 {name=N47 nfin=6 nf=1}
C {lab_pin.sym} 2420 2200 0 0 {name=l263 lab=trim6_b}
C {lab_pin.sym} 2460 2230 0 1 {name=l264 lab=plate_p6d}
C {lab_pin.sym} 2460 2170 0 1 {name=l265 lab=vdd}
C {lab_pin.sym} 2460 2200 0 1 {name=l266 lab=vdd}
T {bit 6 switch: one per cell, Ron x C about 1.5 ps} 2380 2250 0 0 0.2 0.2 {}
C {capa.sym} 200 2460 0 0 {name=C40 value="'1188.6a*cscale'" m=1}
C {lab_pin.sym} 200 2430 0 1 {name=l267 lab=xn}
C {lab_pin.sym} 200 2490 0 1 {name=l268 lab=plate_n5b}
T {bit 5: second of two equal cells} 160 2510 0 0 0.2 0.2 {}
C {capa.sym} 520 2460 0 0 {name=C41 value="'1188.6a*cscale'" m=1}
C {lab_pin.sym} 520 2430 0 1 {name=l269 lab=xp}
C {lab_pin.sym} 520 2490 0 1 {name=l270 lab=plate_p5b}
T {bit 5: second of two equal cells} 480 2510 0 0 0.2 0.2 {}
C {capa.sym} 840 2460 0 0 {name=C42 value="'1186.5a*cscale'" m=1}
C {lab_pin.sym} 840 2430 0 1 {name=l271 lab=xn}
C {lab_pin.sym} 840 2490 0 1 {name=l272 lab=plate_n6b}
T {bit 6: second of four equal cells} 800 2510 0 0 0.2 0.2 {}
C {capa.sym} 1160 2460 0 0 {name=C43 value="'1186.5a*cscale'" m=1}
C {lab_pin.sym} 1160 2430 0 1 {name=l273 lab=xp}
C {lab_pin.sym} 1160 2490 0 1 {name=l274 lab=plate_p6b}
T {bit 6: second of four equal cells} 1120 2510 0 0 0.2 0.2 {}
C {capa.sym} 1480 2460 0 0 {name=C44 value="'1186.5a*cscale'" m=1}
C {lab_pin.sym} 1480 2430 0 1 {name=l275 lab=xn}
C {lab_pin.sym} 1480 2490 0 1 {name=l276 lab=plate_n6c}
T {bit 6: third of four equal cells} 1440 2510 0 0 0.2 0.2 {}
C {capa.sym} 1800 2460 0 0 {name=C45 value="'1186.5a*cscale'" m=1}
C {lab_pin.sym} 1800 2430 0 1 {name=l277 lab=xp}
C {lab_pin.sym} 1800 2490 0 1 {name=l278 lab=plate_p6c}
T {bit 6: third of four equal cells} 1760 2510 0 0 0.2 0.2 {}
C {capa.sym} 2120 2460 0 0 {name=C46 value="'1186.5a*cscale'" m=1}
C {lab_pin.sym} 2120 2430 0 1 {name=l279 lab=xn}
C {lab_pin.sym} 2120 2490 0 1 {name=l280 lab=plate_n6d}
T {bit 6: fourth of four equal cells} 2080 2510 0 0 0.2 0.2 {}
C {capa.sym} 2440 2460 0 0 {name=C47 value="'1186.5a*cscale'" m=1}
C {lab_pin.sym} 2440 2430 0 1 {name=l281 lab=xp}
C {lab_pin.sym} 2440 2490 0 1 {name=l282 lab=plate_p6d}
T {bit 6: fourth of four equal cells} 2400 2510 0 0 0.2 0.2 {}
C {capa.sym} 200 2720 0 0 {name=C48 value="'0.15f*wscale'" m=1}
C {lab_pin.sym} 200 2690 0 1 {name=l283 lab=plate_n5b}
C {lab_pin.sym} 200 2750 0 1 {name=l284 lab=vss}
C {capa.sym} 520 2720 0 0 {name=C49 value="'0.15f*wscale'" m=1}
C {lab_pin.sym} 520 2690 0 1 {name=l285 lab=plate_p5b}
C {lab_pin.sym} 520 2750 0 1 {name=l286 lab=vss}
C {capa.sym} 840 2720 0 0 {name=C50 value="'0.15f*wscale'" m=1}
C {lab_pin.sym} 840 2690 0 1 {name=l287 lab=plate_n6b}
C {lab_pin.sym} 840 2750 0 1 {name=l288 lab=vss}
C {capa.sym} 1160 2720 0 0 {name=C51 value="'0.15f*wscale'" m=1}
C {lab_pin.sym} 1160 2690 0 1 {name=l289 lab=plate_p6b}
C {lab_pin.sym} 1160 2750 0 1 {name=l290 lab=vss}
C {capa.sym} 1480 2720 0 0 {name=C52 value="'0.15f*wscale'" m=1}
C {lab_pin.sym} 1480 2690 0 1 {name=l291 lab=plate_n6c}
C {lab_pin.sym} 1480 2750 0 1 {name=l292 lab=vss}
C {capa.sym} 1800 2720 0 0 {name=C53 value="'0.15f*wscale'" m=1}
C {lab_pin.sym} 1800 2690 0 1 {name=l293 lab=plate_p6c}
C {lab_pin.sym} 1800 2750 0 1 {name=l294 lab=vss}
C {capa.sym} 2120 2720 0 0 {name=C54 value="'0.15f*wscale'" m=1}
C {lab_pin.sym} 2120 2690 0 1 {name=l295 lab=plate_n6d}
C {lab_pin.sym} 2120 2750 0 1 {name=l296 lab=vss}
C {capa.sym} 2440 2720 0 0 {name=C55 value="'0.15f*wscale'" m=1}
C {lab_pin.sym} 2440 2690 0 1 {name=l297 lab=plate_p6d}
C {lab_pin.sym} 2440 2750 0 1 {name=l298 lab=vss}
T {Bits 5 and 6 are built from equal cells, each with its own plate wire, so that the wire takes a like share of every bit and doubling it cannot open a wide step at the sign carry.} 200 3300 0 0 0.25 0.25 {}
