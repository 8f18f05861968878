v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pi_flop: transmission-gate flop, takes d as sample rises} 0 -260 0 0 0.4 0.4 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=d}
C {ipin.sym} -400 30 0 0 {name=p2 lab=sample}
C {ipin.sym} -400 60 0 0 {name=p3 lab=sample_b}
C {opin.sym} -250 90 0 0 {name=p4 lab=q}
C {iopin.sym} -250 120 0 0 {name=p5 lab=vdd}
C {iopin.sym} -250 150 0 0 {name=p6 lab=vss}
C {nmos_lvt.sym} 200 0 0 0 {name=N1 nfin=2 nf=1}
C {lab_pin.sym} 180 0 0 0 {name=l1 lab=sample_b}
C {lab_pin.sym} 220 -30 0 1 {name=l2 lab=master}
C {lab_pin.sym} 220 30 0 1 {name=l3 lab=d}
C {lab_pin.sym} 220 0 0 1 {name=l4 lab=vss}
T {master gate, open while sample is low} 140 50 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 520 0 0 0 {name=N2 nfin=2 nf=1}
C {lab_pin.sym} 500 0 0 0 {name=l5 lab=sample}
C {lab_pin.sym} 540 -30 0 1 {name=l6 lab=d}
C {lab_pin.sym} 540 30 0 1 {name=l7 lab=master}
C {lab_pin.sym} 540 0 0 1 {name=l8 lab=vdd}
C {pmos_lvt.sym} 840 0 0 0 {name=N3 nfin=1 nf=1}
C {lab_pin.sym} 820 0 0 0 {name=l9 lab=master}
C {lab_pin.sym} 860 -30 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} 860 30 0 1 {name=l11 lab=master_b}
C {lab_pin.sym} 860 0 0 1 {name=l12 lab=vdd}
T {master inverter} 780 50 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 1160 0 0 0 {name=N4 nfin=1 nf=1}
C {lab_pin.sym} 1140 0 0 0 {name=l13 lab=master}
C {lab_pin.sym} 1180 -30 0 1 {name=l14 lab=master_b}
C {lab_pin.sym} 1180 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1180 0 0 1 {name=l16 lab=vss}
C {pmos_lvt.sym} 1480 0 0 0 {name=N5 nfin=1 nf=1}
C {lab_pin.sym} 1460 0 0 0 {name=l17 lab=master_b}
C {lab_pin.sym} 1500 -30 0 1 {name=l18 lab=vdd}
C {lab_pin.sym} 1500 30 0 1 {name=l19 lab=master_pu}
C {lab_pin.sym} 1500 0 0 1 {name=l20 lab=vdd}
T {master keeper, closes as the gate opens} 1420 50 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 1800 0 0 0 {name=N6 nfin=1 nf=1}
C {lab_pin.sym} 1780 0 0 0 {name=l21 lab=sample_b}
C {lab_pin.sym} 1820 -30 0 1 {name=l22 lab=master_pu}
C {lab_pin.sym} 1820 30 0 1 {name=l23 lab=master}
C {lab_pin.sym} 1820 0 0 1 {name=l24 lab=vdd}
C {nmos_lvt.sym} 2120 0 0 0 {name=N7 nfin=1 nf=1}
C {lab_pin.sym} 2100 0 0 0 {name=l25 lab=sample}
C {lab_pin.sym} 2140 -30 0 1 {name=l26 lab=master}
C {lab_pin.sym} 2140 30 0 1 {name=l27 lab=master_pd}
C {lab_pin.sym} 2140 0 0 1 {name=l28 lab=vss}
C {nmos_lvt.sym} 2440 0 0 0 {name=N8 nfin=1 nf=1}
C {lab_pin.sym} 2420 0 0 0 {name=l29 lab=master_b}
C {lab_pin.sym} 2460 -30 0 1 {name=l30 lab=master_pd}
C {lab_pin.sym} 2460 30 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 2460 0 0 1 {name=l32 lab=vss}
C {nmos_lvt.sym} 200 260 0 0 {name=N9 nfin=2 nf=1}
C {lab_pin.sym} 180 260 0 0 {name=l33 lab=sample}
C {lab_pin.sym} 220 230 0 1 {name=l34 lab=slave}
C {lab_pin.sym} 220 290 0 1 {name=l35 lab=master_b}
C {lab_pin.sym} 220 260 0 1 {name=l36 lab=vss}
T {slave gate, open while sample is high} 140 310 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 520 260 0 0 {name=N10 nfin=2 nf=1}
C {lab_pin.sym} 500 260 0 0 {name=l37 lab=sample_b}
C {lab_pin.sym} 540 230 0 1 {name=l38 lab=master_b}
C {lab_pin.sym} 540 290 0 1 {name=l39 lab=slave}
C {lab_pin.sym} 540 260 0 1 {name=l40 lab=vdd}
C {pmos_lvt.sym} 840 260 0 0 {name=N11 nfin=2 nf=1}
C {lab_pin.sym} 820 260 0 0 {name=l41 lab=slave}
C {lab_pin.sym} 860 230 0 1 {name=l42 lab=vdd}
C {lab_pin.sym} 860 290 0 1 {name=l43 lab=q}
C {lab_pin.sym} 860 260 0 1 {name=l44 lab=vdd}
T {slave inverter, drives the decoder} 780 310 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 1160 260 0 0 {name=N12 nfin=2 nf=1}
C {lab_pin.sym} 1140 260 0 0 {name=l45 lab=slave}
C {lab_pin.sym} 1180 230 0 1 {name=l46 lab=q}
C {lab_pin.sym} 1180 290 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1180 260 0 1 {name=l48 lab=vss}
C {pmos_lvt.sym} 1480 260 0 0 {name=N13 nfin=1 nf=1}
C {lab_pin.sym} 1460 260 0 0 {name=l49 lab=q}
C {lab_pin.sym} 1500 230 0 1 {name=l50 lab=vdd}
C {lab_pin.sym} 1500 290 0 1 {name=l51 lab=slave_pu}
C {lab_pin.sym} 1500 260 0 1 {name=l52 lab=vdd}
T {slave keeper, closes as the gate opens} 1420 310 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 1800 260 0 0 {name=N14 nfin=1 nf=1}
C {lab_pin.sym} 1780 260 0 0 {name=l53 lab=sample}
C {lab_pin.sym} 1820 230 0 1 {name=l54 lab=slave_pu}
C {lab_pin.sym} 1820 290 0 1 {name=l55 lab=slave}
C {lab_pin.sym} 1820 260 0 1 {name=l56 lab=vdd}
C {nmos_lvt.sym} 2120 260 0 0 {name=N15 nfin=1 nf=1}
C {lab_pin.sym} 2100 260 0 0 {name=l57 lab=sample_b}
C {lab_pin.sym} 2140 230 0 1 {name=l58 lab=slave}
C {lab_pin.sym} 2140 290 0 1 {name=l59 lab=slave_pd}
C {lab_pin.sym} 2140 260 0 1 {name=l60 lab=vss}
C {nmos_lvt.sym} 2440 260 0 0 {name=N16 nfin=1 nf=1}
C {lab_pin.sym} 2420 260 0 0 {name=l61 lab=q}
C {lab_pin.sym} 2460 230 0 1 {name=l62 lab=slave_pd}
C {lab_pin.sym} 2460 290 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 2460 260 0 1 {name=l64 lab=vss}
T {wire load, 0.15 fF on every local net} 140 500 0 0 0.25 0.25 {}
C {capa.sym} 200 620 0 0 {name=C1 value="'0.15f*wscale'" m=1}
C {lab_pin.sym} 200 590 0 1 {name=l65 lab=master}
C {lab_pin.sym} 200 650 0 1 {name=l66 lab=vss}
C {capa.sym} 400 620 0 0 {name=C2 value="'0.15f*wscale'" m=1}
C {lab_pin.sym} 400 590 0 1 {name=l67 lab=master_b}
C {lab_pin.sym} 400 650 0 1 {name=l68 lab=vss}
C {capa.sym} 600 620 0 0 {name=C3 value="'0.15f*wscale'" m=1}
C {lab_pin.sym} 600 590 0 1 {name=l69 lab=slave}
C {lab_pin.sym} 600 650 0 1 {name=l70 lab=vss}
C {capa.sym} 800 620 0 0 {name=C4 value="'0.15f*wscale'" m=1}
C {lab_pin.sym} 800 590 0 1 {name=l71 lab=master_pu}
C {lab_pin.sym} 800 650 0 1 {name=l72 lab=vss}
C {capa.sym} 1000 620 0 0 {name=C5 value="'0.15f*wscale'" m=1}
C {lab_pin.sym} 1000 590 0 1 {name=l73 lab=master_pd}
C {lab_pin.sym} 1000 650 0 1 {name=l74 lab=vss}
C {capa.sym} 1200 620 0 0 {name=C6 value="'0.15f*wscale'" m=1}
C {lab_pin.sym} 1200 590 0 1 {name=l75 lab=slave_pu}
C {lab_pin.sym} 1200 650 0 1 {name=l76 lab=vss}
C {capa.sym} 1400 620 0 0 {name=C7 value="'0.15f*wscale'" m=1}
C {lab_pin.sym} 1400 590 0 1 {name=l77 lab=slave_pd}
C {lab_pin.sym} 1400 650 0 1 {name=l78 lab=vss}
