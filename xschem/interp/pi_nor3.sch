v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pi_nor3: three-input nor, a next to the output} 0 -260 0 0 0.4 0.4 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=a}
C {ipin.sym} -400 30 0 0 {name=p2 lab=b}
C {ipin.sym} -400 60 0 0 {name=p3 lab=c}
C {opin.sym} -250 90 0 0 {name=p4 lab=y}
C {iopin.sym} -250 120 0 0 {name=p5 lab=vdd}
C {iopin.sym} -250 150 0 0 {name=p6 lab=vss}
C {nmos_lvt.sym} 200 0 0 0 {name=N1 nfin=1 nf=1}
C {lab_pin.sym} 180 0 0 0 {name=l1 lab=a}
C {lab_pin.sym} 220 -30 0 1 {name=l2 lab=y}
C {lab_pin.sym} 220 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 220 0 0 1 {name=l4 lab=vss}
C {nmos_lvt.sym} 520 0 0 0 {name=N2 nfin=1 nf=1}
C {lab_pin.sym} 500 0 0 0 {name=l5 lab=b}
C {lab_pin.sym} 540 -30 0 1 {name=l6 lab=y}
C {lab_pin.sym} 540 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 540 0 0 1 {name=l8 lab=vss}
C {nmos_lvt.sym} 840 0 0 0 {name=N3 nfin=1 nf=1}
C {lab_pin.sym} 820 0 0 0 {name=l9 lab=c}
C {lab_pin.sym} 860 -30 0 1 {name=l10 lab=y}
C {lab_pin.sym} 860 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 860 0 0 1 {name=l12 lab=vss}
C {pmos_lvt.sym} 200 260 0 0 {name=N4 nfin=2 nf=1}
C {lab_pin.sym} 180 260 0 0 {name=l13 lab=a}
C {lab_pin.sym} 220 230 0 1 {name=l14 lab=pu0}
C {lab_pin.sym} 220 290 0 1 {name=l15 lab=y}
C {lab_pin.sym} 220 260 0 1 {name=l16 lab=vdd}
T {stacked pull-up at twice the fins} 140 310 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 520 260 0 0 {name=N5 nfin=2 nf=1}
C {lab_pin.sym} 500 260 0 0 {name=l17 lab=b}
C {lab_pin.sym} 540 230 0 1 {name=l18 lab=pu1}
C {lab_pin.sym} 540 290 0 1 {name=l19 lab=pu0}
C {lab_pin.sym} 540 260 0 1 {name=l20 lab=vdd}
C {pmos_lvt.sym} 840 260 0 0 {name=N6 nfin=2 nf=1}
C {lab_pin.sym} 820 260 0 0 {name=l21 lab=c}
C {lab_pin.sym} 860 230 0 1 {name=l22 lab=vdd}
C {lab_pin.sym} 860 290 0 1 {name=l23 lab=pu1}
C {lab_pin.sym} 860 260 0 1 {name=l24 lab=vdd}
C {capa.sym} 200 620 0 0 {name=C1 value="'0.15f*wscale'" m=1}
C {lab_pin.sym} 200 590 0 1 {name=l25 lab=pu0}
C {lab_pin.sym} 200 650 0 1 {name=l26 lab=vss}
C {capa.sym} 400 620 0 0 {name=C2 value="'0.15f*wscale'" m=1}
C {lab_pin.sym} 400 590 0 1 {name=l27 lab=pu1}
C {lab_pin.sym} 400 650 0 1 {name=l28 lab=vss}
