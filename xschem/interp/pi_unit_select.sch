v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pi_unit_select: a unit is on when its row is wholly on, or its row is equal and its column line high} 0 -260 0 0 0.4 0.4 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=row_equal}
C {ipin.sym} -400 30 0 0 {name=p2 lab=column}
C {ipin.sym} -400 60 0 0 {name=p3 lab=row_above}
C {opin.sym} -250 90 0 0 {name=p4 lab=unit_b}
C {opin.sym} -250 120 0 0 {name=p5 lab=unit}
C {iopin.sym} -250 150 0 0 {name=p6 lab=vdd}
C {iopin.sym} -250 180 0 0 {name=p7 lab=vss}
C {pi_aoi21.sym} 200 0 0 0 {name=x1}
C {lab_pin.sym} 160 -20 0 0 {name=l1 lab=row_equal}
C {lab_pin.sym} 160 0 0 0 {name=l2 lab=column}
C {lab_pin.sym} 160 20 0 0 {name=l3 lab=row_above}
C {lab_pin.sym} 240 0 0 1 {name=l4 lab=unit_b}
C {lab_pin.sym} 200 -40 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 200 40 0 1 {name=l6 lab=vss}
C {capa.sym} 520 0 0 0 {name=C1 value="'4f*cscale'" m=1}
C {lab_pin.sym} 520 -30 0 1 {name=l7 lab=unit_b}
C {lab_pin.sym} 520 30 0 1 {name=l8 lab=vss}
T {slows the select so a decoder glitch cannot flip the unit} 460 50 0 0 0.2 0.2 {}
T {At 8 fF a unit switched about 210 ps after the bank's sample, during the mixing ramp
of the next output edge, so that edge moved only half a step.} 460 100 0 0 0.2 0.2 {}
C {pi_inv1.sym} 840 0 0 0 {name=x2}
C {lab_pin.sym} 800 0 0 0 {name=l9 lab=unit_b}
C {lab_pin.sym} 880 0 0 1 {name=l10 lab=unit}
C {lab_pin.sym} 840 -30 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 840 30 0 1 {name=l12 lab=vss}
