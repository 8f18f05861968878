v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pi_nand2: two-input nand, a next to the output} 0 -260 0 0 0.4 0.4 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=a}
C {ipin.sym} -400 30 0 0 {name=p2 lab=b}
C {opin.sym} -250 60 0 0 {name=p3 lab=y}
C {iopin.sym} -250 90 0 0 {name=p4 lab=vdd}
C {iopin.sym} -250 120 0 0 {name=p5 lab=vss}
C {pmos_lvt.sym} 200 0 0 0 {name=N1 nfin=1 nf=1}
C {lab_pin.sym} 180 0 0 0 {name=l1 lab=a}
C {lab_pin.sym} 220 -30 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 220 30 0 1 {name=l3 lab=y}
C {lab_pin.sym} 220 0 0 1 {name=l4 lab=vdd}
C {pmos_lvt.sym} 520 0 0 0 {name=N2 nfin=1 nf=1}
C {lab_pin.sym} 500 0 0 0 {name=l5 lab=b}
C {lab_pin.sym} 540 -30 0 1 {name=l6 lab=vdd}
C {lab_pin.sym} 540 30 0 1 {name=l7 lab=y}
C {lab_pin.sym} 540 0 0 1 {name=l8 lab=vdd}
C {nmos_lvt.sym} 840 0 0 0 {name=N3 nfin=2 nf=1}
C {lab_pin.sym} 820 0 0 0 {name=l9 lab=a}
C {lab_pin.sym} 860 -30 0 1 {name=l10 lab=y}
C {lab_pin.sym} 860 30 0 1 {name=l11 lab=pd}
C {lab_pin.sym} 860 0 0 1 {name=l12 lab=vss}
T {stacked pull-down at twice the fins} 780 50 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 1160 0 0 0 {name=N4 nfin=2 nf=1}
C {lab_pin.sym} 1140 0 0 0 {name=l13 lab=b}
C {lab_pin.sym} 1180 -30 0 1 {name=l14 lab=pd}
C {lab_pin.sym} 1180 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1180 0 0 1 {name=l16 lab=vss}
C {capa.sym} 200 360 0 0 {name=C1 value="'0.15f*wscale'" m=1}
C {lab_pin.sym} 200 330 0 1 {name=l17 lab=pd}
C {lab_pin.sym} 200 390 0 1 {name=l18 lab=vss}
