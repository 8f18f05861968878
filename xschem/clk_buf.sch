v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 4 0 -300 2400 -300 {}
T {clk_buf.sch} 0 -280 0 0 0.5 0.5 {}
T {slicer clock buffer} 800 -280 0 0 0.5 0.5 {}
L 4 0 -230 2400 -230 {}
C {pmos_lvt.sym} 0 0 0 0 {name=N1 nfin=16 nf=1}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=ckin}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=ck_pre}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {input stage, fanout 3 into the driver} -20 50 0 0 0.16 0.16 {}
C {nmos_lvt.sym} 600 0 0 0 {name=N2 nfin=12 nf=1}
C {lab_pin.sym} 580 0 0 0 {name=l5 lab=ckin}
C {lab_pin.sym} 620 -30 0 1 {name=l6 lab=ck_pre}
C {lab_pin.sym} 620 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 620 0 0 1 {name=l8 lab=vss}
T {input stage, fanout 3 into the driver} 580 50 0 0 0.16 0.16 {}
C {pmos_lvt.sym} 1200 0 0 0 {name=N3 nfin=48 nf=1}
C {lab_pin.sym} 1180 0 0 0 {name=l9 lab=ck_pre}
C {lab_pin.sym} 1220 30 0 1 {name=l10 lab=ck}
C {lab_pin.sym} 1220 -30 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 1220 0 0 1 {name=l12 lab=vdd}
T {driver, 7 ps edge at tt and 10 ps at ss (20-80 %) into 2 slicers and 10 fF of wire, 84 uW at tt} 1180 50 0 0 0.16 0.16 {}
C {nmos_lvt.sym} 1800 0 0 0 {name=N4 nfin=36 nf=1}
C {lab_pin.sym} 1780 0 0 0 {name=l13 lab=ck_pre}
C {lab_pin.sym} 1820 -30 0 1 {name=l14 lab=ck}
C {lab_pin.sym} 1820 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1820 0 0 1 {name=l16 lab=vss}
T {driver, 7 ps edge at tt and 10 ps at ss (20-80 %) into 2 slicers and 10 fF of wire, 84 uW at tt} 1780 50 0 0 0.16 0.16 {}
C {pmos_lvt.sym} 2400 0 0 0 {name=N5 nfin=4 nf=1}
C {lab_pin.sym} 2380 0 0 0 {name=l17 lab=ck}
C {lab_pin.sym} 2420 30 0 1 {name=l18 lab=ckb}
C {lab_pin.sym} 2420 -30 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 2420 0 0 1 {name=l20 lab=vdd}
T {complement, small load only} 2380 50 0 0 0.16 0.16 {}
C {nmos_lvt.sym} 3000 0 0 0 {name=N6 nfin=3 nf=1}
C {lab_pin.sym} 2980 0 0 0 {name=l21 lab=ck}
C {lab_pin.sym} 3020 -30 0 1 {name=l22 lab=ckb}
C {lab_pin.sym} 3020 30 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 3020 0 0 1 {name=l24 lab=vss}
T {complement, small load only} 2980 50 0 0 0.16 0.16 {}
C {ipin.sym} 0 460 0 0 {name=p1 lab=ckin}
C {opin.sym} 200 460 0 0 {name=p2 lab=ck}
C {opin.sym} 400 460 0 0 {name=p3 lab=ckb}
C {iopin.sym} 600 460 0 0 {name=p4 lab=vdd}
C {iopin.sym} 800 460 0 0 {name=p5 lab=vss}
C {capa.sym} 0 660 0 0 {name=C1 value="'0.15f*wscale'" m=1}
C {lab_pin.sym} 0 630 0 1 {name=l25 lab=ck_pre}
C {lab_pin.sym} 0 690 0 1 {name=l26 lab=vss}
T {wire load, 0.15 fF on every local net} 0 600 0 0 0.3 0.3 {}
