v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sr_latch: set-reset latch, active-low inputs} 0 -260 0 0 0.4 0.4 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=s}
C {ipin.sym} -400 30 0 0 {name=p2 lab=r}
C {opin.sym} -250 60 0 0 {name=p3 lab=q}
C {opin.sym} -250 90 0 0 {name=p4 lab=qb}
C {iopin.sym} -250 120 0 0 {name=p5 lab=vdd}
C {iopin.sym} -250 150 0 0 {name=p6 lab=vss}
C {nmos_lvt.sym} 200 0 0 0 {name=N1 nfin=3 nf=1}
C {lab_pin.sym} 180 0 0 0 {name=l1 lab=s}
C {lab_pin.sym} 220 -30 0 1 {name=l2 lab=s_b}
C {lab_pin.sym} 220 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 220 0 0 1 {name=l4 lab=vss}
T {input inverter: weak nmos raises the trip point} 140 50 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 520 0 0 0 {name=N2 nfin=12 nf=1}
C {lab_pin.sym} 500 0 0 0 {name=l5 lab=s}
C {lab_pin.sym} 540 30 0 1 {name=l6 lab=s_b}
C {lab_pin.sym} 540 -30 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 540 0 0 1 {name=l8 lab=vdd}
T {input inverter: trips early on a falling s} 460 50 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 840 0 0 0 {name=N3 nfin=3 nf=1}
C {lab_pin.sym} 820 0 0 0 {name=l9 lab=r}
C {lab_pin.sym} 860 -30 0 1 {name=l10 lab=r_b}
C {lab_pin.sym} 860 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 860 0 0 1 {name=l12 lab=vss}
T {input inverter: weak nmos raises the trip point} 780 50 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 1160 0 0 0 {name=N4 nfin=12 nf=1}
C {lab_pin.sym} 1140 0 0 0 {name=l13 lab=r}
C {lab_pin.sym} 1180 30 0 1 {name=l14 lab=r_b}
C {lab_pin.sym} 1180 -30 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 1180 0 0 1 {name=l16 lab=vdd}
T {input inverter: trips early on a falling r} 1100 50 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 1480 0 0 0 {name=N5 nfin=24 nf=1}
C {lab_pin.sym} 1460 0 0 0 {name=l17 lab=s}
C {lab_pin.sym} 1500 30 0 1 {name=l18 lab=q}
C {lab_pin.sym} 1500 -30 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 1500 0 0 1 {name=l20 lab=vdd}
T {set: q high 15 ps after s at ss, into a summer tap pair, the demux and 7 fF} 1420 50 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 1800 0 0 0 {name=N6 nfin=24 nf=1}
C {lab_pin.sym} 1780 0 0 0 {name=l21 lab=r_b}
C {lab_pin.sym} 1820 -30 0 1 {name=l22 lab=q}
C {lab_pin.sym} 1820 30 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 1820 0 0 1 {name=l24 lab=vss}
T {reset: q low 15 ps after r at ss, same load} 1740 50 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 2120 0 0 0 {name=N7 nfin=24 nf=1}
C {lab_pin.sym} 2100 0 0 0 {name=l25 lab=r}
C {lab_pin.sym} 2140 30 0 1 {name=l26 lab=qb}
C {lab_pin.sym} 2140 -30 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 2140 0 0 1 {name=l28 lab=vdd}
T {reset: qb high, same load as q} 2060 50 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 2440 0 0 0 {name=N8 nfin=24 nf=1}
C {lab_pin.sym} 2420 0 0 0 {name=l29 lab=s_b}
C {lab_pin.sym} 2460 -30 0 1 {name=l30 lab=qb}
C {lab_pin.sym} 2460 30 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 2460 0 0 1 {name=l32 lab=vss}
T {set: qb low, same load as q} 2380 50 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 200 260 0 0 {name=N9 nfin=1 nf=1}
C {lab_pin.sym} 180 260 0 0 {name=l33 lab=qb}
C {lab_pin.sym} 220 230 0 1 {name=l34 lab=q}
C {lab_pin.sym} 220 290 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 220 260 0 1 {name=l36 lab=vss}
T {keeper: holds q while both inputs are high} 140 310 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 520 260 0 0 {name=N10 nfin=1 nf=1}
C {lab_pin.sym} 500 260 0 0 {name=l37 lab=qb}
C {lab_pin.sym} 540 290 0 1 {name=l38 lab=q}
C {lab_pin.sym} 540 230 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 540 260 0 1 {name=l40 lab=vdd}
T {keeper: one fin, overridden by the drivers} 460 310 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 840 260 0 0 {name=N11 nfin=1 nf=1}
C {lab_pin.sym} 820 260 0 0 {name=l41 lab=q}
C {lab_pin.sym} 860 230 0 1 {name=l42 lab=qb}
C {lab_pin.sym} 860 290 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 860 260 0 1 {name=l44 lab=vss}
T {keeper: holds qb while both inputs are high} 780 310 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 1160 260 0 0 {name=N12 nfin=1 nf=1}
C {lab_pin.sym} 1140 260 0 0 {name=l45 lab=q}
C {lab_pin.sym} 1180 290 0 1 {name=l46 lab=qb}
C {lab_pin.sym} 1180 230 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 1180 260 0 1 {name=l48 lab=vdd}
T {keeper: one fin, overridden by the drivers} 1100 310 0 0 0.2 0.2 {}
C {capa.sym} 200 620 0 0 {name=C1 value="'0.15f*wscale'" m=1}
C {lab_pin.sym} 200 590 0 1 {name=l49 lab=r_b}
C {lab_pin.sym} 200 650 0 1 {name=l50 lab=vss}
C {capa.sym} 400 620 0 0 {name=C2 value="'0.15f*wscale'" m=1}
C {lab_pin.sym} 400 590 0 1 {name=l51 lab=s_b}
C {lab_pin.sym} 400 650 0 1 {name=l52 lab=vss}
