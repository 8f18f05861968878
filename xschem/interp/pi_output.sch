v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pi_output: mixing node and the output stage into one clk_buf input} 0 -260 0 0 0.4 0.4 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=mix}
C {opin.sym} -250 30 0 0 {name=p2 lab=ck}
C {iopin.sym} -250 60 0 0 {name=p3 lab=vdd}
C {iopin.sym} -250 90 0 0 {name=p4 lab=vss}
C {capa.sym} 200 0 0 0 {name=C1 value="'67.5f*cscale'" m=1}
C {lab_pin.sym} 200 -30 0 1 {name=l1 lab=mix}
C {lab_pin.sym} 200 30 0 1 {name=l2 lab=vss}
T {mixing cap, the units' currents ramp it; 60 fF per 32 unit weights, 36 weights in all} 140 50 0 0 0.2 0.2 {}
C {res.sym} 520 0 0 0 {name=R1 value="'2.5k*rscale'" m=1}
C {lab_pin.sym} 520 -30 0 1 {name=l3 lab=mix}
C {lab_pin.sym} 520 30 0 1 {name=l4 lab=first}
T {holds the ramp's centre on the inverter's threshold} 460 50 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 840 0 0 0 {name=N1 nfin=16 nf=1}
C {lab_pin.sym} 820 0 0 0 {name=l5 lab=mix}
C {lab_pin.sym} 860 -30 0 1 {name=l6 lab=vdd}
C {lab_pin.sym} 860 30 0 1 {name=l7 lab=first}
C {lab_pin.sym} 860 0 0 1 {name=l8 lab=vdd}
T {squares the ramp} 780 50 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 1160 0 0 0 {name=N2 nfin=12 nf=1}
C {lab_pin.sym} 1140 0 0 0 {name=l9 lab=mix}
C {lab_pin.sym} 1180 -30 0 1 {name=l10 lab=first}
C {lab_pin.sym} 1180 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 1180 0 0 1 {name=l12 lab=vss}
C {pmos_lvt.sym} 1480 0 0 0 {name=N3 nfin=12 nf=1}
C {lab_pin.sym} 1460 0 0 0 {name=l13 lab=first}
C {lab_pin.sym} 1500 -30 0 1 {name=l14 lab=vdd}
C {lab_pin.sym} 1500 30 0 1 {name=l15 lab=ck}
C {lab_pin.sym} 1500 0 0 1 {name=l16 lab=vdd}
T {drives one clk_buf input} 1420 50 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 1800 0 0 0 {name=N4 nfin=9 nf=1}
C {lab_pin.sym} 1780 0 0 0 {name=l17 lab=first}
C {lab_pin.sym} 1820 -30 0 1 {name=l18 lab=ck}
C {lab_pin.sym} 1820 30 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 1820 0 0 1 {name=l20 lab=vss}
T {The first inverter must outweigh the settling resistor. At 4/3 fins against 5 kohm its gain fell
below one at ss and ck0 stopped short of the clk_buf threshold. The resistor is kept low because the
units' net current at ss, from bus edges that do not finish, flows through it and moves the duty
cycle by about that current times the resistance.} 140 150 0 0 0.2 0.2 {}
C {capa.sym} 200 420 0 0 {name=C2 value="'0.15f*wscale'" m=1}
C {lab_pin.sym} 200 390 0 1 {name=l21 lab=first}
C {lab_pin.sym} 200 450 0 1 {name=l22 lab=vss}
