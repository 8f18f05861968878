v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -700 -400 0 0 {name=p1 lab=inp}
C {ipin.sym} -700 -360 0 0 {name=p2 lab=inn}
C {ipin.sym} -700 -320 0 0 {name=p3 lab=fbp}
C {ipin.sym} -700 -280 0 0 {name=p4 lab=fbn}
C {ipin.sym} -700 -240 0 0 {name=p5 lab=tap5}
C {ipin.sym} -700 -200 0 0 {name=p6 lab=tap4}
C {ipin.sym} -700 -160 0 0 {name=p7 lab=tap3}
C {ipin.sym} -700 -120 0 0 {name=p8 lab=tap2}
C {ipin.sym} -700 -80 0 0 {name=p9 lab=tap1}
C {ipin.sym} -700 -40 0 0 {name=p10 lab=tap0}
C {ipin.sym} -700 0 0 0 {name=p11 lab=tap_sign}
C {ipin.sym} -700 40 0 0 {name=p12 lab=vbn}
C {opin.sym} -500 -400 0 0 {name=p13 lab=outp}
C {opin.sym} -500 -360 0 0 {name=p14 lab=outn}
C {iopin.sym} -500 -300 0 0 {name=p15 lab=vdd}
C {iopin.sym} -500 -260 0 0 {name=p16 lab=vss}
T {DFE summer, main pair and signed tap DAC} -700 -520 0 0 0.4 0.4 {}
C {res.sym} 0 -420 0 0 {name=R1 value="'430*rscale'" m=1}
C {lab_pin.sym} 0 -450 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 0 -390 0 1 {name=l2 lab=outp}
T {load: 2 mV tap LSB from a 4.65 uA unit} 90 -425 0 0 0.15 0.15 {}
C {res.sym} 300 -420 0 0 {name=R2 value="'430*rscale'" m=1}
C {lab_pin.sym} 300 -450 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 300 -390 0 1 {name=l4 lab=outn}
T {load: as outp} 390 -425 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 0 -220 0 0 {name=N1 nfin=15 nf=4}
C {lab_pin.sym} 20 -250 0 1 {name=l5 lab=outn}
C {lab_pin.sym} -20 -220 0 0 {name=l6 lab=inp}
C {lab_pin.sym} 20 -190 0 1 {name=l7 lab=sp}
C {lab_pin.sym} 20 -220 0 1 {name=l8 lab=vss}
T {main: wide so that the sources sit near 0.1 V at 0.45 V input CM} -20 -175 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 300 -220 0 0 {name=N2 nfin=15 nf=4}
C {lab_pin.sym} 320 -250 0 1 {name=l9 lab=outp}
C {lab_pin.sym} 280 -220 0 0 {name=l10 lab=inn}
C {lab_pin.sym} 320 -190 0 1 {name=l11 lab=sn}
C {lab_pin.sym} 320 -220 0 1 {name=l12 lab=vss}
T {main: as inp side} 280 -175 0 0 0.15 0.15 {}
C {res.sym} 150 -120 0 0 {name=R3 value="'560*rscale'" m=1}
C {lab_pin.sym} 150 -150 0 1 {name=l13 lab=sp}
C {lab_pin.sym} 150 -90 0 1 {name=l14 lab=sn}
T {degeneration: gain near 0 dB, linear to 150 mV} 240 -125 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 0 -20 0 0 {name=N3 nfin=14 nf=4}
C {lab_pin.sym} 20 -50 0 1 {name=l15 lab=sp}
C {lab_pin.sym} -20 -20 0 0 {name=l16 lab=vbn}
C {lab_pin.sym} 20 10 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 20 -20 0 1 {name=l18 lab=vss}
T {tail: 385 uA at 0.1 V drain, 19 vbn units} -20 25 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 300 -20 0 0 {name=N4 nfin=14 nf=4}
C {lab_pin.sym} 320 -50 0 1 {name=l19 lab=sn}
C {lab_pin.sym} 280 -20 0 0 {name=l20 lab=vbn}
C {lab_pin.sym} 320 10 0 1 {name=l21 lab=vss}
C {lab_pin.sym} 320 -20 0 1 {name=l22 lab=vss}
T {tail: as sp side} 280 25 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 650 -220 0 0 {name=N5 nfin=16 nf=2}
C {lab_pin.sym} 670 -250 0 1 {name=l23 lab=outp}
C {lab_pin.sym} 630 -220 0 0 {name=l24 lab=fbp}
C {lab_pin.sym} 670 -190 0 1 {name=l25 lab=tail_plus}
C {lab_pin.sym} 670 -220 0 1 {name=l26 lab=vss}
T {tap: full steering, tail at 0.28 V at code 63} 630 -175 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 900 -220 0 0 {name=N6 nfin=16 nf=2}
C {lab_pin.sym} 920 -250 0 1 {name=l27 lab=outn}
C {lab_pin.sym} 880 -220 0 0 {name=l28 lab=fbn}
C {lab_pin.sym} 920 -190 0 1 {name=l29 lab=tail_plus}
C {lab_pin.sym} 920 -220 0 1 {name=l30 lab=vss}
T {tap: as fbp side} 880 -175 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 1200 -220 0 0 {name=N7 nfin=16 nf=2}
C {lab_pin.sym} 1220 -250 0 1 {name=l31 lab=outn}
C {lab_pin.sym} 1180 -220 0 0 {name=l32 lab=fbp}
C {lab_pin.sym} 1220 -190 0 1 {name=l33 lab=tail_minus}
C {lab_pin.sym} 1220 -220 0 1 {name=l34 lab=vss}
T {tap, crossed: used when tap_sign = 0} 1180 -175 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 1450 -220 0 0 {name=N8 nfin=16 nf=2}
C {lab_pin.sym} 1470 -250 0 1 {name=l35 lab=outp}
C {lab_pin.sym} 1430 -220 0 0 {name=l36 lab=fbn}
C {lab_pin.sym} 1470 -190 0 1 {name=l37 lab=tail_minus}
C {lab_pin.sym} 1470 -220 0 1 {name=l38 lab=vss}
T {tap, crossed: as fbp side} 1430 -175 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 780 -20 0 0 {name=N9 nfin=16 nf=4}
C {lab_pin.sym} 800 -50 0 1 {name=l39 lab=tail_plus}
C {lab_pin.sym} 760 -20 0 0 {name=l40 lab=tap_sign}
C {lab_pin.sym} 800 10 0 1 {name=l41 lab=dac}
C {lab_pin.sym} 800 -20 0 1 {name=l42 lab=vss}
T {sign: 40 mV drop at code 63} 760 25 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 1330 -20 0 0 {name=N10 nfin=16 nf=4}
C {lab_pin.sym} 1350 -50 0 1 {name=l43 lab=tail_minus}
C {lab_pin.sym} 1310 -20 0 0 {name=l44 lab=sign_bar}
C {lab_pin.sym} 1350 10 0 1 {name=l45 lab=dac}
C {lab_pin.sym} 1350 -20 0 1 {name=l46 lab=vss}
T {sign: as tap_sign side} 1310 25 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 1700 -240 0 0 {name=N11 nfin=1 nf=1}
C {lab_pin.sym} 1720 -210 0 1 {name=l47 lab=sign_bar}
C {lab_pin.sym} 1680 -240 0 0 {name=l48 lab=tap_sign}
C {lab_pin.sym} 1720 -270 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 1720 -240 0 1 {name=l50 lab=vdd}
T {sign inverter: static level only} 1680 -195 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 1700 -140 0 0 {name=N12 nfin=1 nf=1}
C {lab_pin.sym} 1720 -170 0 1 {name=l51 lab=sign_bar}
C {lab_pin.sym} 1680 -140 0 0 {name=l52 lab=tap_sign}
C {lab_pin.sym} 1720 -110 0 1 {name=l53 lab=vss}
C {lab_pin.sym} 1720 -140 0 1 {name=l54 lab=vss}
T {sign inverter: static level only} 1680 -95 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 100 250 0 0 {name=N13 nfin=2 nf=1}
C {lab_pin.sym} 120 220 0 1 {name=l55 lab=dac}
C {lab_pin.sym} 80 250 0 0 {name=l56 lab=tap0}
C {lab_pin.sym} 120 280 0 1 {name=l57 lab=leg0}
C {lab_pin.sym} 120 250 0 1 {name=l58 lab=vss}
T {switch: 2 fins a unit, equal drop in every leg} 80 295 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 100 400 0 0 {name=N14 nfin=1 nf=1}
C {lab_pin.sym} 120 370 0 1 {name=l59 lab=leg0}
C {lab_pin.sym} 80 400 0 0 {name=l60 lab=vbn}
C {lab_pin.sym} 120 430 0 1 {name=l61 lab=stack0}
C {lab_pin.sym} 120 400 0 1 {name=l62 lab=vss}
T {bit 0: 1 unit(s), upper of stack} 80 445 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 100 550 0 0 {name=N15 nfin=1 nf=1}
C {lab_pin.sym} 120 520 0 1 {name=l63 lab=stack0}
C {lab_pin.sym} 80 550 0 0 {name=l64 lab=vbn}
C {lab_pin.sym} 120 580 0 1 {name=l65 lab=vss}
C {lab_pin.sym} 120 550 0 1 {name=l66 lab=vss}
T {lower of stack, two fins in series give a quarter vbn unit} 80 595 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 400 250 0 0 {name=N16 nfin=4 nf=1}
C {lab_pin.sym} 420 220 0 1 {name=l67 lab=dac}
C {lab_pin.sym} 380 250 0 0 {name=l68 lab=tap1}
C {lab_pin.sym} 420 280 0 1 {name=l69 lab=leg1}
C {lab_pin.sym} 420 250 0 1 {name=l70 lab=vss}
T {switch: 2 fins a unit, equal drop in every leg} 380 295 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 400 400 0 0 {name=N17 nfin=2 nf=1}
C {lab_pin.sym} 420 370 0 1 {name=l71 lab=leg1}
C {lab_pin.sym} 380 400 0 0 {name=l72 lab=vbn}
C {lab_pin.sym} 420 430 0 1 {name=l73 lab=stack1}
C {lab_pin.sym} 420 400 0 1 {name=l74 lab=vss}
T {bit 1: 2 unit(s), upper of stack} 380 445 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 400 550 0 0 {name=N18 nfin=2 nf=1}
C {lab_pin.sym} 420 520 0 1 {name=l75 lab=stack1}
C {lab_pin.sym} 380 550 0 0 {name=l76 lab=vbn}
C {lab_pin.sym} 420 580 0 1 {name=l77 lab=vss}
C {lab_pin.sym} 420 550 0 1 {name=l78 lab=vss}
T {lower of stack, two fins in series give a quarter vbn unit} 380 595 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 700 250 0 0 {name=N19 nfin=8 nf=1}
C {lab_pin.sym} 720 220 0 1 {name=l79 lab=dac}
C {lab_pin.sym} 680 250 0 0 {name=l80 lab=tap2}
C {lab_pin.sym} 720 280 0 1 {name=l81 lab=leg2}
C {lab_pin.sym} 720 250 0 1 {name=l82 lab=vss}
T {switch: 2 fins a unit, equal drop in every leg} 680 295 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 700 400 0 0 {name=N20 nfin=4 nf=1}
C {lab_pin.sym} 720 370 0 1 {name=l83 lab=leg2}
C {lab_pin.sym} 680 400 0 0 {name=l84 lab=vbn}
C {lab_pin.sym} 720 430 0 1 {name=l85 lab=stack2}
C {lab_pin.sym} 720 400 0 1 {name=l86 lab=vss}
T {bit 2: 4 unit(s), upper of stack} 680 445 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 700 550 0 0 {name=N21 nfin=4 nf=1}
C {lab_pin.sym} 720 520 0 1 {name=l87 lab=stack2}
C {lab_pin.sym} 680 550 0 0 {name=l88 lab=vbn}
C {lab_pin.sym} 720 580 0 1 {name=l89 lab=vss}
C {lab_pin.sym} 720 550 0 1 {name=l90 lab=vss}
T {lower of stack, two fins in series give a quarter vbn unit} 680 595 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 1000 250 0 0 {name=N22 nfin=16 nf=1}
C {lab_pin.sym} 1020 220 0 1 {name=l91 lab=dac}
C {lab_pin.sym} 980 250 0 0 {name=l92 lab=tap3}
C {lab_pin.sym} 1020 280 0 1 {name=l93 lab=leg3}
C {lab_pin.sym} 1020 250 0 1 {name=l94 lab=vss}
T {switch: 2 fins a unit, equal drop in every leg} 980 295 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 1000 400 0 0 {name=N23 nfin=8 nf=1}
C {lab_pin.sym} 1020 370 0 1 {name=l95 lab=leg3}
C {lab_pin.sym} 980 400 0 0 {name=l96 lab=vbn}
C {lab_pin.sym} 1020 430 0 1 {name=l97 lab=stack3}
C {lab_pin.sym} 1020 400 0 1 {name=l98 lab=vss}
T {bit 3: 8 unit(s), upper of stack} 980 445 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 1000 550 0 0 {name=N24 nfin=8 nf=1}
C {lab_pin.sym} 1020 520 0 1 {name=l99 lab=stack3}
C {lab_pin.sym} 980 550 0 0 {name=l100 lab=vbn}
C {lab_pin.sym} 1020 580 0 1 {name=l101 lab=vss}
C {lab_pin.sym} 1020 550 0 1 {name=l102 lab=vss}
T {lower of stack, two fins in series give a quarter vbn unit} 980 595 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 1300 250 0 0 {name=N25 nfin=16 nf=2}
C {lab_pin.sym} 1320 220 0 1 {name=l103 lab=dac}
C {lab_pin.sym} 1280 250 0 0 {name=l104 lab=tap4}
C {lab_pin.sym} 1320 280 0 1 {name=l105 lab=leg4}
C {lab_pin.sym} 1320 250 0 1 {name=l106 lab=vss}
T {switch: 2 fins a unit, equal drop in every leg} 1280 295 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 1300 400 0 0 {name=N26 nfin=16 nf=1}
C {lab_pin.sym} 1320 370 0 1 {name=l107 lab=leg4}
C {lab_pin.sym} 1280 400 0 0 {name=l108 lab=vbn}
C {lab_pin.sym} 1320 430 0 1 {name=l109 lab=stack4}
C {lab_pin.sym} 1320 400 0 1 {name=l110 lab=vss}
T {bit 4: 16 unit(s), upper of stack} 1280 445 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 1300 550 0 0 {name=N27 nfin=16 nf=1}
C {lab_pin.sym} 1320 520 0 1 {name=l111 lab=stack4}
C {lab_pin.sym} 1280 550 0 0 {name=l112 lab=vbn}
C {lab_pin.sym} 1320 580 0 1 {name=l113 lab=vss}
C {lab_pin.sym} 1320 550 0 1 {name=l114 lab=vss}
T {lower of stack, two fins in series give a quarter vbn unit} 1280 595 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 1600 250 0 0 {name=N28 nfin=16 nf=4}
C {lab_pin.sym} 1620 220 0 1 {name=l115 lab=dac}
C {lab_pin.sym} 1580 250 0 0 {name=l116 lab=tap5}
C {lab_pin.sym} 1620 280 0 1 {name=l117 lab=leg5}
C {lab_pin.sym} 1620 250 0 1 {name=l118 lab=vss}
T {switch: 2 fins a unit, equal drop in every leg} 1580 295 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 1600 400 0 0 {name=N29 nfin=16 nf=2}
C {lab_pin.sym} 1620 370 0 1 {name=l119 lab=leg5}
C {lab_pin.sym} 1580 400 0 0 {name=l120 lab=vbn}
C {lab_pin.sym} 1620 430 0 1 {name=l121 lab=stack5}
C {lab_pin.sym} 1620 400 0 1 {name=l122 lab=vss}
T {bit 5: 32 unit(s), upper of stack} 1580 445 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 1600 550 0 0 {name=N30 nfin=16 nf=2}
C {lab_pin.sym} 1620 520 0 1 {name=l123 lab=stack5}
C {lab_pin.sym} 1580 550 0 0 {name=l124 lab=vbn}
C {lab_pin.sym} 1620 580 0 1 {name=l125 lab=vss}
C {lab_pin.sym} 1620 550 0 1 {name=l126 lab=vss}
T {lower of stack, two fins in series give a quarter vbn unit} 1580 595 0 0 0.15 0.15 {}
C {capa.sym} 100 750 0 0 {name=C1 value="'0.15f*wscale'" m=1}
C {lab_pin.sym} 100 720 0 1 {name=l127 lab=sp}
C {lab_pin.sym} 100 780 0 1 {name=l128 lab=vss}
C {capa.sym} 220 750 0 0 {name=C2 value="'0.15f*wscale'" m=1}
C {lab_pin.sym} 220 720 0 1 {name=l129 lab=sn}
C {lab_pin.sym} 220 780 0 1 {name=l130 lab=vss}
C {capa.sym} 340 750 0 0 {name=C3 value="'0.15f*wscale'" m=1}
C {lab_pin.sym} 340 720 0 1 {name=l131 lab=tail_plus}
C {lab_pin.sym} 340 780 0 1 {name=l132 lab=vss}
C {capa.sym} 460 750 0 0 {name=C4 value="'0.15f*wscale'" m=1}
C {lab_pin.sym} 460 720 0 1 {name=l133 lab=tail_minus}
C {lab_pin.sym} 460 780 0 1 {name=l134 lab=vss}
C {capa.sym} 580 750 0 0 {name=C5 value="'0.15f*wscale'" m=1}
C {lab_pin.sym} 580 720 0 1 {name=l135 lab=dac}
C {lab_pin.sym} 580 780 0 1 {name=l136 lab=vss}
C {capa.sym} 700 750 0 0 {name=C6 value="'0.15f*wscale'" m=1}
C {lab_pin.sym} 700 720 0 1 {name=l137 lab=sign_bar}
C {lab_pin.sym} 700 780 0 1 {name=l138 lab=vss}
C {capa.sym} 820 750 0 0 {name=C7 value="'0.15f*wscale'" m=1}
C {lab_pin.sym} 820 720 0 1 {name=l139 lab=leg0}
C {lab_pin.sym} 820 780 0 1 {name=l140 lab=vss}
C {capa.sym} 940 750 0 0 {name=C8 value="'0.15f*wscale'" m=1}
C {lab_pin.sym} 940 720 0 1 {name=l141 lab=stack0}
C {lab_pin.sym} 940 780 0 1 {name=l142 lab=vss}
C {capa.sym} 1060 750 0 0 {name=C9 value="'0.15f*wscale'" m=1}
C {lab_pin.sym} 1060 720 0 1 {name=l143 lab=leg1}
C {lab_pin.sym} 1060 780 0 1 {name=l144 lab=vss}
C {capa.sym} 1180 750 0 0 {name=C10 value="'0.15f*wscale'" m=1}
C {lab_pin.sym} 1180 720 0 1 {name=l145 lab=stack1}
C {lab_pin.sym} 1180 780 0 1 {name=l146 lab=vss}
C {capa.sym} 1300 750 0 0 {name=C11 value="'0.15f*wscale'" m=1}
C {lab_pin.sym} 1300 720 0 1 {name=l147 lab=leg2}
C {lab_pin.sym} 1300 780 0 1 {name=l148 lab=vss}
C {capa.sym} 1420 750 0 0 {name=C12 value="'0.15f*wscale'" m=1}
C {lab_pin.sym} 1420 720 0 1 {name=l149 lab=stack2}
C {lab_pin.sym} 1420 780 0 1 {name=l150 lab=vss}
C {capa.sym} 1540 750 0 0 {name=C13 value="'0.15f*wscale'" m=1}
C {lab_pin.sym} 1540 720 0 1 {name=l151 lab=leg3}
C {lab_pin.sym} 1540 780 0 1 {name=l152 lab=vss}
C {capa.sym} 1660 750 0 0 {name=C14 value="'0.15f*wscale'" m=1}
C {lab_pin.sym} 1660 720 0 1 {name=l153 lab=stack3}
C {lab_pin.sym} 1660 780 0 1 {name=l154 lab=vss}
C {capa.sym} 1780 750 0 0 {name=C15 value="'0.15f*wscale'" m=1}
C {lab_pin.sym} 1780 720 0 1 {name=l155 lab=leg4}
C {lab_pin.sym} 1780 780 0 1 {name=l156 lab=vss}
C {capa.sym} 1900 750 0 0 {name=C16 value="'0.15f*wscale'" m=1}
C {lab_pin.sym} 1900 720 0 1 {name=l157 lab=stack4}
C {lab_pin.sym} 1900 780 0 1 {name=l158 lab=vss}
C {capa.sym} 2020 750 0 0 {name=C17 value="'0.15f*wscale'" m=1}
C {lab_pin.sym} 2020 720 0 1 {name=l159 lab=leg5}
C {lab_pin.sym} 2020 780 0 1 {name=l160 lab=vss}
C {capa.sym} 2140 750 0 0 {name=C18 value="'0.15f*wscale'" m=1}
C {lab_pin.sym} 2140 720 0 1 {name=l161 lab=stack5}
C {lab_pin.sym} 2140 780 0 1 {name=l162 lab=vss}
T {wire load, 0.15 fF on every local net} 100 820 0 0 0.2 0.2 {}
