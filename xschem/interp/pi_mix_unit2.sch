v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pi_mix_unit2: one mixing unit of weight 2, on the quadrature bus when unit is high} 0 -260 0 0 0.4 0.4 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=inphase}
C {ipin.sym} -400 30 0 0 {name=p2 lab=quadrature}
C {ipin.sym} -400 60 0 0 {name=p3 lab=unit}
C {ipin.sym} -400 90 0 0 {name=p4 lab=unit_b}
C {opin.sym} -250 120 0 0 {name=p5 lab=mix}
C {iopin.sym} -250 150 0 0 {name=p6 lab=vdd}
C {iopin.sym} -250 180 0 0 {name=p7 lab=vss}
C {pmos_lvt.sym} 200 0 0 0 {name=N1 nfin=2 nf=1}
C {lab_pin.sym} 180 0 0 0 {name=l1 lab=inphase}
C {lab_pin.sym} 220 -30 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 220 30 0 1 {name=l3 lab=pu_i}
C {lab_pin.sym} 220 0 0 1 {name=l4 lab=vdd}
T {weight 2 for the last four units, whose steps were about 0.75 ps at weight 1} 140 50 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 520 0 0 0 {name=N2 nfin=2 nf=1}
C {lab_pin.sym} 500 0 0 0 {name=l5 lab=unit}
C {lab_pin.sym} 540 -30 0 1 {name=l6 lab=pu_i}
C {lab_pin.sym} 540 30 0 1 {name=l7 lab=mix}
C {lab_pin.sym} 540 0 0 1 {name=l8 lab=vdd}
C {nmos_lvt.sym} 840 0 0 0 {name=N3 nfin=2 nf=1}
C {lab_pin.sym} 820 0 0 0 {name=l9 lab=unit_b}
C {lab_pin.sym} 860 -30 0 1 {name=l10 lab=mix}
C {lab_pin.sym} 860 30 0 1 {name=l11 lab=pd_i}
C {lab_pin.sym} 860 0 0 1 {name=l12 lab=vss}
C {nmos_lvt.sym} 1160 0 0 0 {name=N4 nfin=2 nf=1}
C {lab_pin.sym} 1140 0 0 0 {name=l13 lab=inphase}
C {lab_pin.sym} 1180 -30 0 1 {name=l14 lab=pd_i}
C {lab_pin.sym} 1180 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1180 0 0 1 {name=l16 lab=vss}
C {pmos_lvt.sym} 200 260 0 0 {name=N5 nfin=2 nf=1}
C {lab_pin.sym} 180 260 0 0 {name=l17 lab=quadrature}
C {lab_pin.sym} 220 230 0 1 {name=l18 lab=vdd}
C {lab_pin.sym} 220 290 0 1 {name=l19 lab=pu_q}
C {lab_pin.sym} 220 260 0 1 {name=l20 lab=vdd}
T {quadrature tristate, enabled while unit is high} 140 310 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 520 260 0 0 {name=N6 nfin=2 nf=1}
C {lab_pin.sym} 500 260 0 0 {name=l21 lab=unit_b}
C {lab_pin.sym} 540 230 0 1 {name=l22 lab=pu_q}
C {lab_pin.sym} 540 290 0 1 {name=l23 lab=mix}
C {lab_pin.sym} 540 260 0 1 {name=l24 lab=vdd}
C {nmos_lvt.sym} 840 260 0 0 {name=N7 nfin=2 nf=1}
C {lab_pin.sym} 820 260 0 0 {name=l25 lab=unit}
C {lab_pin.sym} 860 230 0 1 {name=l26 lab=mix}
C {lab_pin.sym} 860 290 0 1 {name=l27 lab=pd_q}
C {lab_pin.sym} 860 260 0 1 {name=l28 lab=vss}
C {nmos_lvt.sym} 1160 260 0 0 {name=N8 nfin=2 nf=1}
C {lab_pin.sym} 1140 260 0 0 {name=l29 lab=quadrature}
C {lab_pin.sym} 1180 230 0 1 {name=l30 lab=pd_q}
C {lab_pin.sym} 1180 290 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 1180 260 0 1 {name=l32 lab=vss}
C {capa.sym} 200 620 0 0 {name=C1 value="'0.15f*wscale'" m=1}
C {lab_pin.sym} 200 590 0 1 {name=l33 lab=pu_i}
C {lab_pin.sym} 200 650 0 1 {name=l34 lab=vss}
C {capa.sym} 400 620 0 0 {name=C2 value="'0.15f*wscale'" m=1}
C {lab_pin.sym} 400 590 0 1 {name=l35 lab=pd_i}
C {lab_pin.sym} 400 650 0 1 {name=l36 lab=vss}
C {capa.sym} 600 620 0 0 {name=C3 value="'0.15f*wscale'" m=1}
C {lab_pin.sym} 600 590 0 1 {name=l37 lab=pu_q}
C {lab_pin.sym} 600 650 0 1 {name=l38 lab=vss}
C {capa.sym} 800 620 0 0 {name=C4 value="'0.15f*wscale'" m=1}
C {lab_pin.sym} 800 590 0 1 {name=l39 lab=pd_q}
C {lab_pin.sym} 800 650 0 1 {name=l40 lab=vss}
