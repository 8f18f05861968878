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
T {DFE summer, main pair, signed tap DAC and common-mode servo} -700 -520 0 0 0.4 0.4 {}
C {res.sym} 0 -420 0 0 {name=R1 value="'430*rscale'" m=1}
C {lab_pin.sym} 0 -450 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 0 -390 0 1 {name=l2 lab=outp}
T {load: 2 mV tap LSB from a 4.8 uA unit} 90 -425 0 0 0.15 0.15 {}
C {res.sym} 300 -420 0 0 {name=R2 value="'430*rscale'" m=1}
C {lab_pin.sym} 300 -450 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 300 -390 0 1 {name=l4 lab=outn}
T {load: as outp} 390 -425 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 0 -220 0 0 {name=N1 nfin=20 nf=4}
C {lab_pin.sym} 20 -250 0 1 {name=l5 lab=outn}
C {lab_pin.sym} -20 -220 0 0 {name=l6 lab=inp}
C {lab_pin.sym} 20 -190 0 1 {name=l7 lab=sp}
C {lab_pin.sym} 20 -220 0 1 {name=l8 lab=vss}
T {main: 80 fins, near 3 uA a fin at ss so the tail keeps its headroom} -20 -175 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 300 -220 0 0 {name=N2 nfin=20 nf=4}
C {lab_pin.sym} 320 -250 0 1 {name=l9 lab=outp}
C {lab_pin.sym} 280 -220 0 0 {name=l10 lab=inn}
C {lab_pin.sym} 320 -190 0 1 {name=l11 lab=sn}
C {lab_pin.sym} 320 -220 0 1 {name=l12 lab=vss}
T {main: as inp side} 280 -175 0 0 0.15 0.15 {}
C {res.sym} 150 -120 0 0 {name=R3 value="'330*rscale'" m=1}
C {lab_pin.sym} 150 -150 0 1 {name=l13 lab=sp}
C {lab_pin.sym} 150 -90 0 1 {name=l14 lab=sn}
T {degeneration: gain near 0 dB, linear to 150 mV} 240 -125 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 0 -20 0 0 {name=N3 nfin=24 nf=10}
C {lab_pin.sym} 20 -50 0 1 {name=l15 lab=sp}
C {lab_pin.sym} -20 -20 0 0 {name=l16 lab=vtail}
C {lab_pin.sym} 20 10 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 20 -20 0 1 {name=l18 lab=vss}
T {tail: 240 fins near 1 uA a fin, gate set by the servo} -20 25 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 300 -20 0 0 {name=N4 nfin=24 nf=10}
C {lab_pin.sym} 320 -50 0 1 {name=l19 lab=sn}
C {lab_pin.sym} 280 -20 0 0 {name=l20 lab=vtail}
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
C {nmos_lvt.sym} 2000 -220 0 0 {name=N31 nfin=8 nf=2}
C {lab_pin.sym} 2020 -250 0 1 {name=l55 lab=outp}
C {lab_pin.sym} 1980 -220 0 0 {name=l56 lab=vdd}
C {lab_pin.sym} 2020 -190 0 1 {name=l57 lab=dump}
C {lab_pin.sym} 2020 -220 0 1 {name=l58 lab=vss}
T {dump: takes the off bits into both loads} 1980 -175 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 2250 -220 0 0 {name=N32 nfin=8 nf=2}
C {lab_pin.sym} 2270 -250 0 1 {name=l59 lab=outn}
C {lab_pin.sym} 2230 -220 0 0 {name=l60 lab=vdd}
C {lab_pin.sym} 2270 -190 0 1 {name=l61 lab=dump}
C {lab_pin.sym} 2270 -220 0 1 {name=l62 lab=vss}
T {dump: as outp side} 2230 -175 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 100 250 0 0 {name=N13 nfin=2 nf=1}
C {lab_pin.sym} 120 220 0 1 {name=l63 lab=dac}
C {lab_pin.sym} 80 250 0 0 {name=l64 lab=tap0}
C {lab_pin.sym} 120 280 0 1 {name=l65 lab=leg0}
C {lab_pin.sym} 120 250 0 1 {name=l66 lab=vss}
T {switch: 2 fins a unit, equal drop in every leg} 80 295 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 400 250 0 0 {name=N14 nfin=4 nf=1}
C {lab_pin.sym} 420 220 0 1 {name=l67 lab=dac}
C {lab_pin.sym} 380 250 0 0 {name=l68 lab=tap1}
C {lab_pin.sym} 420 280 0 1 {name=l69 lab=leg1}
C {lab_pin.sym} 420 250 0 1 {name=l70 lab=vss}
T {switch: as bit 0} 380 295 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 700 250 0 0 {name=N15 nfin=8 nf=1}
C {lab_pin.sym} 720 220 0 1 {name=l71 lab=dac}
C {lab_pin.sym} 680 250 0 0 {name=l72 lab=tap2}
C {lab_pin.sym} 720 280 0 1 {name=l73 lab=leg2}
C {lab_pin.sym} 720 250 0 1 {name=l74 lab=vss}
T {switch: as bit 0} 680 295 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 1000 250 0 0 {name=N16 nfin=16 nf=1}
C {lab_pin.sym} 1020 220 0 1 {name=l75 lab=dac}
C {lab_pin.sym} 980 250 0 0 {name=l76 lab=tap3}
C {lab_pin.sym} 1020 280 0 1 {name=l77 lab=leg3}
C {lab_pin.sym} 1020 250 0 1 {name=l78 lab=vss}
T {switch: as bit 0} 980 295 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 1300 250 0 0 {name=N17 nfin=16 nf=2}
C {lab_pin.sym} 1320 220 0 1 {name=l79 lab=dac}
C {lab_pin.sym} 1280 250 0 0 {name=l80 lab=tap4}
C {lab_pin.sym} 1320 280 0 1 {name=l81 lab=leg4}
C {lab_pin.sym} 1320 250 0 1 {name=l82 lab=vss}
T {switch: as bit 0} 1280 295 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 1600 250 0 0 {name=N18 nfin=16 nf=4}
C {lab_pin.sym} 1620 220 0 1 {name=l83 lab=dac}
C {lab_pin.sym} 1580 250 0 0 {name=l84 lab=tap5}
C {lab_pin.sym} 1620 280 0 1 {name=l85 lab=leg5}
C {lab_pin.sym} 1620 250 0 1 {name=l86 lab=vss}
T {switch: as bit 0} 1580 295 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 100 400 0 0 {name=N19 nfin=2 nf=1}
C {lab_pin.sym} 120 370 0 1 {name=l87 lab=leg0}
C {lab_pin.sym} 80 400 0 0 {name=l88 lab=dac_gate}
C {lab_pin.sym} 120 430 0 1 {name=l89 lab=vss}
C {lab_pin.sym} 120 400 0 1 {name=l90 lab=vss}
T {bit 0: 1 unit(s) of 2 fins on dac_gate} 80 445 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 400 400 0 0 {name=N20 nfin=4 nf=1}
C {lab_pin.sym} 420 370 0 1 {name=l91 lab=leg1}
C {lab_pin.sym} 380 400 0 0 {name=l92 lab=dac_gate}
C {lab_pin.sym} 420 430 0 1 {name=l93 lab=vss}
C {lab_pin.sym} 420 400 0 1 {name=l94 lab=vss}
T {bit 1: 2 unit(s) of 2 fins on dac_gate} 380 445 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 700 400 0 0 {name=N21 nfin=8 nf=1}
C {lab_pin.sym} 720 370 0 1 {name=l95 lab=leg2}
C {lab_pin.sym} 680 400 0 0 {name=l96 lab=dac_gate}
C {lab_pin.sym} 720 430 0 1 {name=l97 lab=vss}
C {lab_pin.sym} 720 400 0 1 {name=l98 lab=vss}
T {bit 2: 4 unit(s) of 2 fins on dac_gate} 680 445 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 1000 400 0 0 {name=N22 nfin=16 nf=1}
C {lab_pin.sym} 1020 370 0 1 {name=l99 lab=leg3}
C {lab_pin.sym} 980 400 0 0 {name=l100 lab=dac_gate}
C {lab_pin.sym} 1020 430 0 1 {name=l101 lab=vss}
C {lab_pin.sym} 1020 400 0 1 {name=l102 lab=vss}
T {bit 3: 8 unit(s) of 2 fins on dac_gate} 980 445 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 1300 400 0 0 {name=N23 nfin=16 nf=2}
C {lab_pin.sym} 1320 370 0 1 {name=l103 lab=leg4}
C {lab_pin.sym} 1280 400 0 0 {name=l104 lab=dac_gate}
C {lab_pin.sym} 1320 430 0 1 {name=l105 lab=vss}
C {lab_pin.sym} 1320 400 0 1 {name=l106 lab=vss}
T {bit 4: 16 unit(s) of 2 fins on dac_gate} 1280 445 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 1600 400 0 0 {name=N24 nfin=16 nf=4}
C {lab_pin.sym} 1620 370 0 1 {name=l107 lab=leg5}
C {lab_pin.sym} 1580 400 0 0 {name=l108 lab=dac_gate}
C {lab_pin.sym} 1620 430 0 1 {name=l109 lab=vss}
C {lab_pin.sym} 1620 400 0 1 {name=l110 lab=vss}
T {bit 5: 32 unit(s) of 2 fins on dac_gate} 1580 445 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 100 100 0 0 {name=N25 nfin=2 nf=1}
C {lab_pin.sym} 120 70 0 1 {name=l111 lab=dump}
C {lab_pin.sym} 80 100 0 0 {name=l112 lab=tap0_bar}
C {lab_pin.sym} 120 130 0 1 {name=l113 lab=leg0}
C {lab_pin.sym} 120 100 0 1 {name=l114 lab=vss}
T {dump switch: as the dac switch} 80 145 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 400 100 0 0 {name=N26 nfin=4 nf=1}
C {lab_pin.sym} 420 70 0 1 {name=l115 lab=dump}
C {lab_pin.sym} 380 100 0 0 {name=l116 lab=tap1_bar}
C {lab_pin.sym} 420 130 0 1 {name=l117 lab=leg1}
C {lab_pin.sym} 420 100 0 1 {name=l118 lab=vss}
T {dump switch: as the dac switch} 380 145 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 700 100 0 0 {name=N27 nfin=8 nf=1}
C {lab_pin.sym} 720 70 0 1 {name=l119 lab=dump}
C {lab_pin.sym} 680 100 0 0 {name=l120 lab=tap2_bar}
C {lab_pin.sym} 720 130 0 1 {name=l121 lab=leg2}
C {lab_pin.sym} 720 100 0 1 {name=l122 lab=vss}
T {dump switch: as the dac switch} 680 145 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 1000 100 0 0 {name=N28 nfin=16 nf=1}
C {lab_pin.sym} 1020 70 0 1 {name=l123 lab=dump}
C {lab_pin.sym} 980 100 0 0 {name=l124 lab=tap3_bar}
C {lab_pin.sym} 1020 130 0 1 {name=l125 lab=leg3}
C {lab_pin.sym} 1020 100 0 1 {name=l126 lab=vss}
T {dump switch: as the dac switch} 980 145 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 1300 100 0 0 {name=N29 nfin=16 nf=2}
C {lab_pin.sym} 1320 70 0 1 {name=l127 lab=dump}
C {lab_pin.sym} 1280 100 0 0 {name=l128 lab=tap4_bar}
C {lab_pin.sym} 1320 130 0 1 {name=l129 lab=leg4}
C {lab_pin.sym} 1320 100 0 1 {name=l130 lab=vss}
T {dump switch: as the dac switch} 1280 145 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 1600 100 0 0 {name=N30 nfin=16 nf=4}
C {lab_pin.sym} 1620 70 0 1 {name=l131 lab=dump}
C {lab_pin.sym} 1580 100 0 0 {name=l132 lab=tap5_bar}
C {lab_pin.sym} 1620 130 0 1 {name=l133 lab=leg5}
C {lab_pin.sym} 1620 100 0 1 {name=l134 lab=vss}
T {dump switch: as the dac switch} 1580 145 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 2000 250 0 0 {name=N33 nfin=1 nf=1}
C {lab_pin.sym} 2020 280 0 1 {name=l135 lab=tap0_bar}
C {lab_pin.sym} 1980 250 0 0 {name=l136 lab=tap0}
C {lab_pin.sym} 2020 220 0 1 {name=l137 lab=vdd}
C {lab_pin.sym} 2020 250 0 1 {name=l138 lab=vdd}
T {bit inverter: static level only} 1980 295 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 2000 400 0 0 {name=N34 nfin=1 nf=1}
C {lab_pin.sym} 2020 370 0 1 {name=l139 lab=tap0_bar}
C {lab_pin.sym} 1980 400 0 0 {name=l140 lab=tap0}
C {lab_pin.sym} 2020 430 0 1 {name=l141 lab=vss}
C {lab_pin.sym} 2020 400 0 1 {name=l142 lab=vss}
C {pmos_lvt.sym} 2250 250 0 0 {name=N35 nfin=1 nf=1}
C {lab_pin.sym} 2270 280 0 1 {name=l143 lab=tap1_bar}
C {lab_pin.sym} 2230 250 0 0 {name=l144 lab=tap1}
C {lab_pin.sym} 2270 220 0 1 {name=l145 lab=vdd}
C {lab_pin.sym} 2270 250 0 1 {name=l146 lab=vdd}
T {bit inverter: static level only} 2230 295 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 2250 400 0 0 {name=N36 nfin=1 nf=1}
C {lab_pin.sym} 2270 370 0 1 {name=l147 lab=tap1_bar}
C {lab_pin.sym} 2230 400 0 0 {name=l148 lab=tap1}
C {lab_pin.sym} 2270 430 0 1 {name=l149 lab=vss}
C {lab_pin.sym} 2270 400 0 1 {name=l150 lab=vss}
C {pmos_lvt.sym} 2500 250 0 0 {name=N37 nfin=1 nf=1}
C {lab_pin.sym} 2520 280 0 1 {name=l151 lab=tap2_bar}
C {lab_pin.sym} 2480 250 0 0 {name=l152 lab=tap2}
C {lab_pin.sym} 2520 220 0 1 {name=l153 lab=vdd}
C {lab_pin.sym} 2520 250 0 1 {name=l154 lab=vdd}
T {bit inverter: static level only} 2480 295 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 2500 400 0 0 {name=N38 nfin=1 nf=1}
C {lab_pin.sym} 2520 370 0 1 {name=l155 lab=tap2_bar}
C {lab_pin.sym} 2480 400 0 0 {name=l156 lab=tap2}
C {lab_pin.sym} 2520 430 0 1 {name=l157 lab=vss}
C {lab_pin.sym} 2520 400 0 1 {name=l158 lab=vss}
C {pmos_lvt.sym} 2750 250 0 0 {name=N39 nfin=1 nf=1}
C {lab_pin.sym} 2770 280 0 1 {name=l159 lab=tap3_bar}
C {lab_pin.sym} 2730 250 0 0 {name=l160 lab=tap3}
C {lab_pin.sym} 2770 220 0 1 {name=l161 lab=vdd}
C {lab_pin.sym} 2770 250 0 1 {name=l162 lab=vdd}
T {bit inverter: static level only} 2730 295 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 2750 400 0 0 {name=N40 nfin=1 nf=1}
C {lab_pin.sym} 2770 370 0 1 {name=l163 lab=tap3_bar}
C {lab_pin.sym} 2730 400 0 0 {name=l164 lab=tap3}
C {lab_pin.sym} 2770 430 0 1 {name=l165 lab=vss}
C {lab_pin.sym} 2770 400 0 1 {name=l166 lab=vss}
C {pmos_lvt.sym} 3000 250 0 0 {name=N41 nfin=1 nf=1}
C {lab_pin.sym} 3020 280 0 1 {name=l167 lab=tap4_bar}
C {lab_pin.sym} 2980 250 0 0 {name=l168 lab=tap4}
C {lab_pin.sym} 3020 220 0 1 {name=l169 lab=vdd}
C {lab_pin.sym} 3020 250 0 1 {name=l170 lab=vdd}
T {bit inverter: static level only} 2980 295 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 3000 400 0 0 {name=N42 nfin=1 nf=1}
C {lab_pin.sym} 3020 370 0 1 {name=l171 lab=tap4_bar}
C {lab_pin.sym} 2980 400 0 0 {name=l172 lab=tap4}
C {lab_pin.sym} 3020 430 0 1 {name=l173 lab=vss}
C {lab_pin.sym} 3020 400 0 1 {name=l174 lab=vss}
C {pmos_lvt.sym} 3250 250 0 0 {name=N43 nfin=1 nf=1}
C {lab_pin.sym} 3270 280 0 1 {name=l175 lab=tap5_bar}
C {lab_pin.sym} 3230 250 0 0 {name=l176 lab=tap5}
C {lab_pin.sym} 3270 220 0 1 {name=l177 lab=vdd}
C {lab_pin.sym} 3270 250 0 1 {name=l178 lab=vdd}
T {bit inverter: static level only} 3230 295 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 3250 400 0 0 {name=N44 nfin=1 nf=1}
C {lab_pin.sym} 3270 370 0 1 {name=l179 lab=tap5_bar}
C {lab_pin.sym} 3230 400 0 0 {name=l180 lab=tap5}
C {lab_pin.sym} 3270 430 0 1 {name=l181 lab=vss}
C {lab_pin.sym} 3270 400 0 1 {name=l182 lab=vss}
T {The DAC units run from their own diode at about 2 uA a fin, fed through a PMOS mirror with four quarter units from vbn.
A single device a unit then keeps its headroom at code 63, where a stack on vbn did not.} 100 620 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 1900 550 0 0 {name=N45 nfin=4 nf=1}
C {lab_pin.sym} 1920 520 0 1 {name=l183 lab=dac_mirror}
C {lab_pin.sym} 1880 550 0 0 {name=l184 lab=vbn}
C {lab_pin.sym} 1920 580 0 1 {name=l185 lab=dac_reference}
C {lab_pin.sym} 1920 550 0 1 {name=l186 lab=vss}
T {reference: four quarter units, upper of stack} 1880 595 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 2150 550 0 0 {name=N46 nfin=4 nf=1}
C {lab_pin.sym} 2170 520 0 1 {name=l187 lab=dac_reference}
C {lab_pin.sym} 2130 550 0 0 {name=l188 lab=vbn}
C {lab_pin.sym} 2170 580 0 1 {name=l189 lab=vss}
C {lab_pin.sym} 2170 550 0 1 {name=l190 lab=vss}
T {lower of stack} 2130 595 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 2400 550 0 0 {name=N47 nfin=8 nf=1}
C {lab_pin.sym} 2420 520 0 1 {name=l191 lab=dac_gate}
C {lab_pin.sym} 2380 550 0 0 {name=l192 lab=dac_gate}
C {lab_pin.sym} 2420 580 0 1 {name=l193 lab=vss}
C {lab_pin.sym} 2420 550 0 1 {name=l194 lab=vss}
T {DAC diode: four units of 2 fins} 2380 595 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 2650 550 0 0 {name=N48 nfin=4 nf=1}
C {lab_pin.sym} 2670 580 0 1 {name=l195 lab=dac_mirror}
C {lab_pin.sym} 2630 550 0 0 {name=l196 lab=dac_mirror}
C {lab_pin.sym} 2670 520 0 1 {name=l197 lab=vdd}
C {lab_pin.sym} 2670 550 0 1 {name=l198 lab=vdd}
T {reference mirror diode} 2630 595 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 2900 550 0 0 {name=N49 nfin=4 nf=1}
C {lab_pin.sym} 2920 580 0 1 {name=l199 lab=dac_gate}
C {lab_pin.sym} 2880 550 0 0 {name=l200 lab=dac_mirror}
C {lab_pin.sym} 2920 520 0 1 {name=l201 lab=vdd}
C {lab_pin.sym} 2920 550 0 1 {name=l202 lab=vdd}
T {reference mirror into the DAC diode} 2880 595 0 0 0.15 0.15 {}
T {The servo holds the replica at the reference through the main tails' gate.
The replica copies both main sides, the dump path and the full DAC at 1/16,
and the off bits go to the dump pair, so the load current does not move with the tap code.} 2600 -560 0 0 0.2 0.2 {}
C {res.sym} 2600 -420 0 0 {name=R4 value="'3440*rscale'" m=1}
C {lab_pin.sym} 2600 -450 0 1 {name=l203 lab=vdd}
C {lab_pin.sym} 2600 -390 0 1 {name=l204 lab=replica}
T {replica load: 8 x 430 ohm, both sides at 1/16} 2690 -425 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 2600 -220 0 0 {name=N50 nfin=10 nf=1}
C {lab_pin.sym} 2620 -250 0 1 {name=l205 lab=replica}
C {lab_pin.sym} 2580 -220 0 0 {name=l206 lab=replica}
C {lab_pin.sym} 2620 -190 0 1 {name=l207 lab=replica_source}
C {lab_pin.sym} 2620 -220 0 1 {name=l208 lab=vss}
T {replica input: 2 x 80 / 16 fins} 2580 -175 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 2600 -20 0 0 {name=N51 nfin=15 nf=2}
C {lab_pin.sym} 2620 -50 0 1 {name=l209 lab=replica_source}
C {lab_pin.sym} 2580 -20 0 0 {name=l210 lab=vtail}
C {lab_pin.sym} 2620 10 0 1 {name=l211 lab=vss}
C {lab_pin.sym} 2620 -20 0 1 {name=l212 lab=vss}
T {replica tail: 2 x 240 / 16 fins} 2580 25 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 2900 -220 0 0 {name=N52 nfin=2 nf=1}
C {lab_pin.sym} 2920 -250 0 1 {name=l213 lab=replica}
C {lab_pin.sym} 2880 -220 0 0 {name=l214 lab=vdd}
C {lab_pin.sym} 2920 -190 0 1 {name=l215 lab=replica_dump}
C {lab_pin.sym} 2920 -220 0 1 {name=l216 lab=vss}
T {replica dump: 1/16 of the dump pair} 2880 -175 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 2900 -20 0 0 {name=N53 nfin=8 nf=1}
C {lab_pin.sym} 2920 -50 0 1 {name=l217 lab=replica_dump}
C {lab_pin.sym} 2880 -20 0 0 {name=l218 lab=dac_gate}
C {lab_pin.sym} 2920 10 0 1 {name=l219 lab=vss}
C {lab_pin.sym} 2920 -20 0 1 {name=l220 lab=vss}
T {replica DAC: 8 fins, 126 / 16 of a full DAC} 2880 25 0 0 0.15 0.15 {}
C {res.sym} 3200 -420 0 0 {name=R5 value="'40k*rscale'" m=1}
C {lab_pin.sym} 3200 -450 0 1 {name=l221 lab=vdd}
C {lab_pin.sym} 3200 -390 0 1 {name=l222 lab=reference}
T {divider top} 3290 -425 0 0 0.15 0.15 {}
C {res.sym} 3200 -300 0 0 {name=R6 value="'44k*rscale'" m=1}
C {lab_pin.sym} 3200 -330 0 1 {name=l223 lab=reference}
C {lab_pin.sym} 3200 -270 0 1 {name=l224 lab=reference_diode}
T {divider bottom} 3290 -305 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 3200 -100 0 0 {name=N54 nfin=4 nf=1}
C {lab_pin.sym} 3220 -130 0 1 {name=l225 lab=reference_diode}
C {lab_pin.sym} 3180 -100 0 0 {name=l226 lab=reference_diode}
C {lab_pin.sym} 3220 -70 0 1 {name=l227 lab=vss}
C {lab_pin.sym} 3220 -100 0 1 {name=l228 lab=vss}
T {reference diode: the reference moves by half of any vdd change} 3180 -55 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 3500 -220 0 0 {name=N55 nfin=4 nf=1}
C {lab_pin.sym} 3520 -250 0 1 {name=l229 lab=servo_mirror}
C {lab_pin.sym} 3480 -220 0 0 {name=l230 lab=replica}
C {lab_pin.sym} 3520 -190 0 1 {name=l231 lab=servo_tail}
C {lab_pin.sym} 3520 -220 0 1 {name=l232 lab=vss}
T {servo input on the mirror side, so the loop is negative} 3480 -175 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 3800 -220 0 0 {name=N56 nfin=4 nf=1}
C {lab_pin.sym} 3820 -250 0 1 {name=l233 lab=servo_out}
C {lab_pin.sym} 3780 -220 0 0 {name=l234 lab=reference}
C {lab_pin.sym} 3820 -190 0 1 {name=l235 lab=servo_tail}
C {lab_pin.sym} 3820 -220 0 1 {name=l236 lab=vss}
T {servo input, reference side} 3780 -175 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 3500 -420 0 0 {name=N57 nfin=2 nf=1}
C {lab_pin.sym} 3520 -390 0 1 {name=l237 lab=servo_mirror}
C {lab_pin.sym} 3480 -420 0 0 {name=l238 lab=servo_mirror}
C {lab_pin.sym} 3520 -450 0 1 {name=l239 lab=vdd}
C {lab_pin.sym} 3520 -420 0 1 {name=l240 lab=vdd}
T {servo mirror diode} 3480 -375 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 3800 -420 0 0 {name=N58 nfin=2 nf=1}
C {lab_pin.sym} 3820 -390 0 1 {name=l241 lab=servo_out}
C {lab_pin.sym} 3780 -420 0 0 {name=l242 lab=servo_mirror}
C {lab_pin.sym} 3820 -450 0 1 {name=l243 lab=vdd}
C {lab_pin.sym} 3820 -420 0 1 {name=l244 lab=vdd}
T {servo output} 3780 -375 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 3650 -20 0 0 {name=N59 nfin=1 nf=1}
C {lab_pin.sym} 3670 -50 0 1 {name=l245 lab=servo_tail}
C {lab_pin.sym} 3630 -20 0 0 {name=l246 lab=vbn}
C {lab_pin.sym} 3670 10 0 1 {name=l247 lab=servo_stack}
C {lab_pin.sym} 3670 -20 0 1 {name=l248 lab=vss}
T {servo tail: a quarter vbn unit} 3630 25 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 3650 130 0 0 {name=N60 nfin=1 nf=1}
C {lab_pin.sym} 3670 100 0 1 {name=l249 lab=servo_stack}
C {lab_pin.sym} 3630 130 0 0 {name=l250 lab=vbn}
C {lab_pin.sym} 3670 160 0 1 {name=l251 lab=vss}
C {lab_pin.sym} 3670 130 0 1 {name=l252 lab=vss}
T {lower of stack} 3630 175 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 4100 -220 0 0 {name=N61 nfin=16 nf=1}
C {lab_pin.sym} 4120 -250 0 1 {name=l253 lab=vdd}
C {lab_pin.sym} 4080 -220 0 0 {name=l254 lab=servo_out}
C {lab_pin.sym} 4120 -190 0 1 {name=l255 lab=vtail}
C {lab_pin.sym} 4120 -220 0 1 {name=l256 lab=vss}
T {follower: drops the servo output to the tail gate, so the servo input stays saturated} 4080 -175 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 4100 -20 0 0 {name=N62 nfin=2 nf=1}
C {lab_pin.sym} 4120 -50 0 1 {name=l257 lab=vtail}
C {lab_pin.sym} 4080 -20 0 0 {name=l258 lab=vbn}
C {lab_pin.sym} 4120 10 0 1 {name=l259 lab=vss}
C {lab_pin.sym} 4120 -20 0 1 {name=l260 lab=vss}
T {follower sink: one vbn unit} 4080 25 0 0 0.15 0.15 {}
C {capa.sym} 4400 -220 0 0 {name=C40 value="'100f*cscale'" m=1}
C {lab_pin.sym} 4400 -250 0 1 {name=l261 lab=servo_out}
C {lab_pin.sym} 4400 -190 0 1 {name=l262 lab=vss}
T {compensation: dominant pole of the servo} 4490 -225 0 0 0.15 0.15 {}
C {capa.sym} 100 750 0 0 {name=C1 value="'0.15f*wscale'" m=1}
C {lab_pin.sym} 100 720 0 1 {name=l263 lab=sp}
C {lab_pin.sym} 100 780 0 1 {name=l264 lab=vss}
C {capa.sym} 220 750 0 0 {name=C2 value="'0.15f*wscale'" m=1}
C {lab_pin.sym} 220 720 0 1 {name=l265 lab=sn}
C {lab_pin.sym} 220 780 0 1 {name=l266 lab=vss}
C {capa.sym} 340 750 0 0 {name=C3 value="'0.15f*wscale'" m=1}
C {lab_pin.sym} 340 720 0 1 {name=l267 lab=tail_plus}
C {lab_pin.sym} 340 780 0 1 {name=l268 lab=vss}
C {capa.sym} 460 750 0 0 {name=C4 value="'0.15f*wscale'" m=1}
C {lab_pin.sym} 460 720 0 1 {name=l269 lab=tail_minus}
C {lab_pin.sym} 460 780 0 1 {name=l270 lab=vss}
C {capa.sym} 580 750 0 0 {name=C5 value="'0.15f*wscale'" m=1}
C {lab_pin.sym} 580 720 0 1 {name=l271 lab=dac}
C {lab_pin.sym} 580 780 0 1 {name=l272 lab=vss}
C {capa.sym} 700 750 0 0 {name=C6 value="'0.15f*wscale'" m=1}
C {lab_pin.sym} 700 720 0 1 {name=l273 lab=sign_bar}
C {lab_pin.sym} 700 780 0 1 {name=l274 lab=vss}
C {capa.sym} 820 750 0 0 {name=C7 value="'0.15f*wscale'" m=1}
C {lab_pin.sym} 820 720 0 1 {name=l275 lab=dac_gate}
C {lab_pin.sym} 820 780 0 1 {name=l276 lab=vss}
C {capa.sym} 940 750 0 0 {name=C8 value="'0.15f*wscale'" m=1}
C {lab_pin.sym} 940 720 0 1 {name=l277 lab=dac_reference}
C {lab_pin.sym} 940 780 0 1 {name=l278 lab=vss}
C {capa.sym} 1060 750 0 0 {name=C9 value="'0.15f*wscale'" m=1}
C {lab_pin.sym} 1060 720 0 1 {name=l279 lab=dac_mirror}
C {lab_pin.sym} 1060 780 0 1 {name=l280 lab=vss}
C {capa.sym} 1180 750 0 0 {name=C10 value="'0.15f*wscale'" m=1}
C {lab_pin.sym} 1180 720 0 1 {name=l281 lab=leg0}
C {lab_pin.sym} 1180 780 0 1 {name=l282 lab=vss}
C {capa.sym} 1300 750 0 0 {name=C11 value="'0.15f*wscale'" m=1}
C {lab_pin.sym} 1300 720 0 1 {name=l283 lab=leg1}
C {lab_pin.sym} 1300 780 0 1 {name=l284 lab=vss}
C {capa.sym} 1420 750 0 0 {name=C12 value="'0.15f*wscale'" m=1}
C {lab_pin.sym} 1420 720 0 1 {name=l285 lab=leg2}
C {lab_pin.sym} 1420 780 0 1 {name=l286 lab=vss}
C {capa.sym} 1540 750 0 0 {name=C13 value="'0.15f*wscale'" m=1}
C {lab_pin.sym} 1540 720 0 1 {name=l287 lab=leg3}
C {lab_pin.sym} 1540 780 0 1 {name=l288 lab=vss}
C {capa.sym} 1660 750 0 0 {name=C14 value="'0.15f*wscale'" m=1}
C {lab_pin.sym} 1660 720 0 1 {name=l289 lab=leg4}
C {lab_pin.sym} 1660 780 0 1 {name=l290 lab=vss}
C {capa.sym} 1780 750 0 0 {name=C15 value="'0.15f*wscale'" m=1}
C {lab_pin.sym} 1780 720 0 1 {name=l291 lab=leg5}
C {lab_pin.sym} 1780 780 0 1 {name=l292 lab=vss}
C {capa.sym} 1900 750 0 0 {name=C16 value="'0.15f*wscale'" m=1}
C {lab_pin.sym} 1900 720 0 1 {name=l293 lab=dump}
C {lab_pin.sym} 1900 780 0 1 {name=l294 lab=vss}
C {capa.sym} 2020 750 0 0 {name=C17 value="'0.15f*wscale'" m=1}
C {lab_pin.sym} 2020 720 0 1 {name=l295 lab=tap0_bar}
C {lab_pin.sym} 2020 780 0 1 {name=l296 lab=vss}
C {capa.sym} 2140 750 0 0 {name=C18 value="'0.15f*wscale'" m=1}
C {lab_pin.sym} 2140 720 0 1 {name=l297 lab=tap1_bar}
C {lab_pin.sym} 2140 780 0 1 {name=l298 lab=vss}
C {capa.sym} 2260 750 0 0 {name=C19 value="'0.15f*wscale'" m=1}
C {lab_pin.sym} 2260 720 0 1 {name=l299 lab=tap2_bar}
C {lab_pin.sym} 2260 780 0 1 {name=l300 lab=vss}
C {capa.sym} 2380 750 0 0 {name=C20 value="'0.15f*wscale'" m=1}
C {lab_pin.sym} 2380 720 0 1 {name=l301 lab=tap3_bar}
C {lab_pin.sym} 2380 780 0 1 {name=l302 lab=vss}
C {capa.sym} 2500 750 0 0 {name=C21 value="'0.15f*wscale'" m=1}
C {lab_pin.sym} 2500 720 0 1 {name=l303 lab=tap4_bar}
C {lab_pin.sym} 2500 780 0 1 {name=l304 lab=vss}
C {capa.sym} 2620 750 0 0 {name=C22 value="'0.15f*wscale'" m=1}
C {lab_pin.sym} 2620 720 0 1 {name=l305 lab=tap5_bar}
C {lab_pin.sym} 2620 780 0 1 {name=l306 lab=vss}
C {capa.sym} 2740 750 0 0 {name=C23 value="'0.15f*wscale'" m=1}
C {lab_pin.sym} 2740 720 0 1 {name=l307 lab=vtail}
C {lab_pin.sym} 2740 780 0 1 {name=l308 lab=vss}
C {capa.sym} 2860 750 0 0 {name=C24 value="'0.15f*wscale'" m=1}
C {lab_pin.sym} 2860 720 0 1 {name=l309 lab=servo_out}
C {lab_pin.sym} 2860 780 0 1 {name=l310 lab=vss}
C {capa.sym} 2980 750 0 0 {name=C25 value="'0.15f*wscale'" m=1}
C {lab_pin.sym} 2980 720 0 1 {name=l311 lab=replica}
C {lab_pin.sym} 2980 780 0 1 {name=l312 lab=vss}
C {capa.sym} 3100 750 0 0 {name=C26 value="'0.15f*wscale'" m=1}
C {lab_pin.sym} 3100 720 0 1 {name=l313 lab=replica_source}
C {lab_pin.sym} 3100 780 0 1 {name=l314 lab=vss}
C {capa.sym} 3220 750 0 0 {name=C27 value="'0.15f*wscale'" m=1}
C {lab_pin.sym} 3220 720 0 1 {name=l315 lab=replica_dump}
C {lab_pin.sym} 3220 780 0 1 {name=l316 lab=vss}
C {capa.sym} 3340 750 0 0 {name=C28 value="'0.15f*wscale'" m=1}
C {lab_pin.sym} 3340 720 0 1 {name=l317 lab=reference}
C {lab_pin.sym} 3340 780 0 1 {name=l318 lab=vss}
C {capa.sym} 3460 750 0 0 {name=C29 value="'0.15f*wscale'" m=1}
C {lab_pin.sym} 3460 720 0 1 {name=l319 lab=reference_diode}
C {lab_pin.sym} 3460 780 0 1 {name=l320 lab=vss}
C {capa.sym} 3580 750 0 0 {name=C30 value="'0.15f*wscale'" m=1}
C {lab_pin.sym} 3580 720 0 1 {name=l321 lab=servo_mirror}
C {lab_pin.sym} 3580 780 0 1 {name=l322 lab=vss}
C {capa.sym} 3700 750 0 0 {name=C31 value="'0.15f*wscale'" m=1}
C {lab_pin.sym} 3700 720 0 1 {name=l323 lab=servo_tail}
C {lab_pin.sym} 3700 780 0 1 {name=l324 lab=vss}
C {capa.sym} 3820 750 0 0 {name=C32 value="'0.15f*wscale'" m=1}
C {lab_pin.sym} 3820 720 0 1 {name=l325 lab=servo_stack}
C {lab_pin.sym} 3820 780 0 1 {name=l326 lab=vss}
T {wire load, 0.15 fF on every local net} 100 820 0 0 0.2 0.2 {}
