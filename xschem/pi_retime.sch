v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pi_retime: interpolator code retiming bank, samples on the fall of ck} 0 -260 0 0 0.4 0.4 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=d6}
C {ipin.sym} -400 30 0 0 {name=p2 lab=d5}
C {ipin.sym} -400 60 0 0 {name=p3 lab=d4}
C {ipin.sym} -400 90 0 0 {name=p4 lab=d3}
C {ipin.sym} -400 120 0 0 {name=p5 lab=d2}
C {ipin.sym} -400 150 0 0 {name=p6 lab=d1}
C {ipin.sym} -400 180 0 0 {name=p7 lab=d0}
C {ipin.sym} -400 210 0 0 {name=p8 lab=ck}
C {opin.sym} -250 240 0 0 {name=p9 lab=q6}
C {opin.sym} -250 270 0 0 {name=p10 lab=q5}
C {opin.sym} -250 300 0 0 {name=p11 lab=q4}
C {opin.sym} -250 330 0 0 {name=p12 lab=q3}
C {opin.sym} -250 360 0 0 {name=p13 lab=q2}
C {opin.sym} -250 390 0 0 {name=p14 lab=q1}
C {opin.sym} -250 420 0 0 {name=p15 lab=q0}
C {opin.sym} -250 450 0 0 {name=p16 lab=select_i}
C {iopin.sym} -250 480 0 0 {name=p17 lab=vdd}
C {iopin.sym} -250 510 0 0 {name=p18 lab=vss}
T {local clocks} 140 -120 0 0 0.25 0.25 {}
C {pmos_lvt.sym} 200 0 0 0 {name=N1 nfin=2 nf=1}
C {lab_pin.sym} 180 0 0 0 {name=l1 lab=ck}
C {lab_pin.sym} 220 -30 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 220 30 0 1 {name=l3 lab=sample}
C {lab_pin.sym} 220 0 0 1 {name=l4 lab=vdd}
T {rises as ck falls} 140 50 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 520 0 0 0 {name=N2 nfin=2 nf=1}
C {lab_pin.sym} 500 0 0 0 {name=l5 lab=ck}
C {lab_pin.sym} 540 -30 0 1 {name=l6 lab=sample}
C {lab_pin.sym} 540 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 540 0 0 1 {name=l8 lab=vss}
C {pmos_lvt.sym} 840 0 0 0 {name=N3 nfin=3 nf=1}
C {lab_pin.sym} 820 0 0 0 {name=l9 lab=sample}
C {lab_pin.sym} 860 -30 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} 860 30 0 1 {name=l11 lab=sample_b}
C {lab_pin.sym} 860 0 0 1 {name=l12 lab=vdd}
T {complement, pull-up 3:2 for balanced edges} 780 50 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 1160 0 0 0 {name=N4 nfin=2 nf=1}
C {lab_pin.sym} 1140 0 0 0 {name=l13 lab=sample}
C {lab_pin.sym} 1180 -30 0 1 {name=l14 lab=sample_b}
C {lab_pin.sym} 1180 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1180 0 0 1 {name=l16 lab=vss}
T {The in-phase select is formed ahead of its own flop, so it cannot glitch when code6 and code5 flip
together (63 to 64 and the wrap). A runt on it slows the in-phase bus driver through its enable and
cuts a clock pulse. It is d6 xor d5.} 140 160 0 0 0.25 0.25 {}
C {pmos_lvt.sym} 200 360 0 0 {name=N5 nfin=1 nf=1}
C {lab_pin.sym} 180 360 0 0 {name=l17 lab=d6}
C {lab_pin.sym} 220 330 0 1 {name=l18 lab=vdd}
C {lab_pin.sym} 220 390 0 1 {name=l19 lab=d6_b}
C {lab_pin.sym} 220 360 0 1 {name=l20 lab=vdd}
C {nmos_lvt.sym} 520 360 0 0 {name=N6 nfin=1 nf=1}
C {lab_pin.sym} 500 360 0 0 {name=l21 lab=d6}
C {lab_pin.sym} 540 330 0 1 {name=l22 lab=d6_b}
C {lab_pin.sym} 540 390 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 540 360 0 1 {name=l24 lab=vss}
C {pmos_lvt.sym} 840 360 0 0 {name=N7 nfin=1 nf=1}
C {lab_pin.sym} 820 360 0 0 {name=l25 lab=d5}
C {lab_pin.sym} 860 330 0 1 {name=l26 lab=vdd}
C {lab_pin.sym} 860 390 0 1 {name=l27 lab=d5_b}
C {lab_pin.sym} 860 360 0 1 {name=l28 lab=vdd}
C {nmos_lvt.sym} 1160 360 0 0 {name=N8 nfin=1 nf=1}
C {lab_pin.sym} 1140 360 0 0 {name=l29 lab=d5}
C {lab_pin.sym} 1180 330 0 1 {name=l30 lab=d5_b}
C {lab_pin.sym} 1180 390 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 1180 360 0 1 {name=l32 lab=vss}
C {nmos_lvt.sym} 200 620 0 0 {name=N9 nfin=1 nf=1}
C {lab_pin.sym} 180 620 0 0 {name=l33 lab=d6_b}
C {lab_pin.sym} 220 590 0 1 {name=l34 lab=select_next}
C {lab_pin.sym} 220 650 0 1 {name=l35 lab=d5}
C {lab_pin.sym} 220 620 0 1 {name=l36 lab=vss}
T {d5 passes while d6 is low} 140 670 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 520 620 0 0 {name=N10 nfin=1 nf=1}
C {lab_pin.sym} 500 620 0 0 {name=l37 lab=d6}
C {lab_pin.sym} 540 590 0 1 {name=l38 lab=d5}
C {lab_pin.sym} 540 650 0 1 {name=l39 lab=select_next}
C {lab_pin.sym} 540 620 0 1 {name=l40 lab=vdd}
C {nmos_lvt.sym} 840 620 0 0 {name=N11 nfin=1 nf=1}
C {lab_pin.sym} 820 620 0 0 {name=l41 lab=d6}
C {lab_pin.sym} 860 590 0 1 {name=l42 lab=select_next}
C {lab_pin.sym} 860 650 0 1 {name=l43 lab=d5_b}
C {lab_pin.sym} 860 620 0 1 {name=l44 lab=vss}
T {d5_b passes while d6 is high} 780 670 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 1160 620 0 0 {name=N12 nfin=1 nf=1}
C {lab_pin.sym} 1140 620 0 0 {name=l45 lab=d6_b}
C {lab_pin.sym} 1180 590 0 1 {name=l46 lab=d5_b}
C {lab_pin.sym} 1180 650 0 1 {name=l47 lab=select_next}
C {lab_pin.sym} 1180 620 0 1 {name=l48 lab=vdd}
T {code flops, select_i last} 140 820 0 0 0.25 0.25 {}
C {pi_flop.sym} 200 960 0 0 {name=xflop[7:0]}
C {lab_pin.sym} 150 940 0 0 {name=l49 lab=d6,d5,d4,d3,d2,d1,d0,select_next}
C {lab_pin.sym} 150 960 0 0 {name=l50 lab=sample}
C {lab_pin.sym} 150 980 0 0 {name=l51 lab=sample_b}
C {lab_pin.sym} 250 960 0 1 {name=l52 lab=q6,q5,q4,q3,q2,q1,q0,select_i}
C {lab_pin.sym} 200 920 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 200 1000 0 1 {name=l54 lab=vss}
T {wire load, 0.15 fF on every local net, 0.5 fF on the clock lines across the bank} 140 1120 0 0 0.25 0.25 {}
C {capa.sym} 200 1240 0 0 {name=C1 value="'0.5f*wscale'" m=1}
C {lab_pin.sym} 200 1210 0 1 {name=l55 lab=sample}
C {lab_pin.sym} 200 1270 0 1 {name=l56 lab=vss}
C {capa.sym} 400 1240 0 0 {name=C2 value="'0.5f*wscale'" m=1}
C {lab_pin.sym} 400 1210 0 1 {name=l57 lab=sample_b}
C {lab_pin.sym} 400 1270 0 1 {name=l58 lab=vss}
C {capa.sym} 600 1240 0 0 {name=C3 value="'0.15f*wscale'" m=1}
C {lab_pin.sym} 600 1210 0 1 {name=l59 lab=d6_b}
C {lab_pin.sym} 600 1270 0 1 {name=l60 lab=vss}
C {capa.sym} 800 1240 0 0 {name=C4 value="'0.15f*wscale'" m=1}
C {lab_pin.sym} 800 1210 0 1 {name=l61 lab=d5_b}
C {lab_pin.sym} 800 1270 0 1 {name=l62 lab=vss}
C {capa.sym} 1000 1240 0 0 {name=C5 value="'0.15f*wscale'" m=1}
C {lab_pin.sym} 1000 1210 0 1 {name=l63 lab=select_next}
C {lab_pin.sym} 1000 1270 0 1 {name=l64 lab=vss}
