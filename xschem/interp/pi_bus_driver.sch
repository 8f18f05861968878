v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pi_bus_driver: inverting tristate onto a phase bus, enable devices at the output} 0 -260 0 0 0.4 0.4 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=a}
C {ipin.sym} -400 30 0 0 {name=p2 lab=en}
C {ipin.sym} -400 60 0 0 {name=p3 lab=en_b}
C {opin.sym} -250 90 0 0 {name=p4 lab=y}
C {iopin.sym} -250 120 0 0 {name=p5 lab=vdd}
C {iopin.sym} -250 150 0 0 {name=p6 lab=vss}
C {pmos_lvt.sym} 200 0 0 0 {name=N1 nfin=4 nf=1}
C {lab_pin.sym} 180 0 0 0 {name=l1 lab=a}
C {lab_pin.sym} 220 -30 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 220 30 0 1 {name=l3 lab=pu}
C {lab_pin.sym} 220 0 0 1 {name=l4 lab=vdd}
T {weak stacked driver slows the bus edge past 40 ps} 140 50 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 520 0 0 0 {name=N2 nfin=4 nf=1}
C {lab_pin.sym} 500 0 0 0 {name=l5 lab=en_b}
C {lab_pin.sym} 540 -30 0 1 {name=l6 lab=pu}
C {lab_pin.sym} 540 30 0 1 {name=l7 lab=y}
C {lab_pin.sym} 540 0 0 1 {name=l8 lab=vdd}
C {nmos_lvt.sym} 840 0 0 0 {name=N3 nfin=4 nf=1}
C {lab_pin.sym} 820 0 0 0 {name=l9 lab=en}
C {lab_pin.sym} 860 -30 0 1 {name=l10 lab=y}
C {lab_pin.sym} 860 30 0 1 {name=l11 lab=pd}
C {lab_pin.sym} 860 0 0 1 {name=l12 lab=vss}
C {nmos_lvt.sym} 1160 0 0 0 {name=N4 nfin=4 nf=1}
C {lab_pin.sym} 1140 0 0 0 {name=l13 lab=a}
C {lab_pin.sym} 1180 -30 0 1 {name=l14 lab=pd}
C {lab_pin.sym} 1180 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1180 0 0 1 {name=l16 lab=vss}
C {capa.sym} 200 360 0 0 {name=C1 value="'0.15f*wscale'" m=1}
C {lab_pin.sym} 200 330 0 1 {name=l17 lab=pu}
C {lab_pin.sym} 200 390 0 1 {name=l18 lab=vss}
C {capa.sym} 400 360 0 0 {name=C2 value="'0.15f*wscale'" m=1}
C {lab_pin.sym} 400 330 0 1 {name=l19 lab=pd}
C {lab_pin.sym} 400 390 0 1 {name=l20 lab=vss}
