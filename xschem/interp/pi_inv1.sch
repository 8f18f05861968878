v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pi_inv1: inverter, one fin each} 0 -260 0 0 0.4 0.4 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=a}
C {opin.sym} -250 30 0 0 {name=p2 lab=y}
C {iopin.sym} -250 60 0 0 {name=p3 lab=vdd}
C {iopin.sym} -250 90 0 0 {name=p4 lab=vss}
C {pmos_lvt.sym} 200 0 0 0 {name=N1 nfin=1 nf=1}
C {lab_pin.sym} 180 0 0 0 {name=l1 lab=a}
C {lab_pin.sym} 220 -30 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 220 30 0 1 {name=l3 lab=y}
C {lab_pin.sym} 220 0 0 1 {name=l4 lab=vdd}
T {decoder and select inverters drive one or two gates} 140 50 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 520 0 0 0 {name=N2 nfin=1 nf=1}
C {lab_pin.sym} 500 0 0 0 {name=l5 lab=a}
C {lab_pin.sym} 540 -30 0 1 {name=l6 lab=y}
C {lab_pin.sym} 540 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 540 0 0 1 {name=l8 lab=vss}
