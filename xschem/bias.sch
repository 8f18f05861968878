v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias.sch  reference mirrors, CTLE replica loop and CG loop} -400 -300 0 0 0.4 0.4 {}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=iref}
C {opin.sym} -400 -160 0 0 {name=p2 lab=vbcg}
C {opin.sym} -400 -120 0 0 {name=p3 lab=vbn_ctle}
C {opin.sym} -400 -80 0 0 {name=p4 lab=vbn_sum}
C {opin.sym} -400 -40 0 0 {name=p5 lab=vbn_dac}
C {iopin.sym} -400 0 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p7 lab=vss}
C {nmos_lvt.sym} 0 0 0 0 {name=N1 nfin=7 nf=1}
C {lab_pin.sym} -20 0 0 0 {name=l_N1_g lab=iref}
C {lab_pin.sym} 20 -30 0 1 {name=l_N1_d lab=iref}
C {lab_pin.sym} 20 30 0 1 {name=l_N1_s lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l_N1_b lab=vss}
T {reference diode: 46 uA, 4 uA is lost in the 100k source} 70 10 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 600 0 0 0 {name=N2 nfin=3 nf=1}
C {lab_pin.sym} 580 0 0 0 {name=l_N2_g lab=iref}
C {lab_pin.sym} 620 -30 0 1 {name=l_N2_d lab=mirror}
C {lab_pin.sym} 620 30 0 1 {name=l_N2_s lab=vss}
C {lab_pin.sym} 620 0 0 1 {name=l_N2_b lab=vss}
T {3/7 of the diode current: 20 uA into the PMOS mirror} 670 10 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 1200 0 0 0 {name=N3 nfin=10 nf=1}
C {lab_pin.sym} 1180 0 0 0 {name=l_N3_g lab=mirror}
C {lab_pin.sym} 1220 30 0 1 {name=l_N3_d lab=mirror}
C {lab_pin.sym} 1220 -30 0 1 {name=l_N3_s lab=vdd}
C {lab_pin.sym} 1220 0 0 1 {name=l_N3_b lab=vdd}
T {PMOS diode: 20 uA, drain near the iref level so N2 matches N1} 1270 10 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 600 200 0 0 {name=N5 nfin=5 nf=1}
C {lab_pin.sym} 580 200 0 0 {name=l_N5_g lab=mirror}
C {lab_pin.sym} 620 230 0 1 {name=l_N5_d lab=vbn_sum}
C {lab_pin.sym} 620 170 0 1 {name=l_N5_s lab=vdd}
C {lab_pin.sym} 620 200 0 1 {name=l_N5_b lab=vdd}
T {fixed half of the summer reference: 10 uA} 670 210 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 1200 200 0 0 {name=N6 nfin=28 nf=1}
C {lab_pin.sym} 1180 200 0 0 {name=l_N6_g lab=ptat}
C {lab_pin.sym} 1220 230 0 1 {name=l_N6_d lab=dac_stack}
C {lab_pin.sym} 1220 170 0 1 {name=l_N6_s lab=vdd}
C {lab_pin.sym} 1220 200 0 1 {name=l_N6_b lab=vdd}
T {DAC copy, upper: 7 x the PTAT mirror, 21 uA at tt} 1270 210 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 600 400 0 0 {name=N8 nfin=2 nf=1}
C {lab_pin.sym} 580 400 0 0 {name=l_N8_g lab=vbn_sum}
C {lab_pin.sym} 620 370 0 1 {name=l_N8_d lab=vbn_sum}
C {lab_pin.sym} 620 430 0 1 {name=l_N8_s lab=vss}
C {lab_pin.sym} 620 400 0 1 {name=l_N8_b lab=vss}
T {vbn unit diode: 21 uA at tt, half of it tracking 1/R} 670 410 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 1200 400 0 0 {name=N9 nfin=2 nf=1}
C {lab_pin.sym} 1180 400 0 0 {name=l_N9_g lab=vbn_dac}
C {lab_pin.sym} 1220 370 0 1 {name=l_N9_d lab=vbn_dac}
C {lab_pin.sym} 1220 430 0 1 {name=l_N9_s lab=vss}
C {lab_pin.sym} 1220 400 0 1 {name=l_N9_b lab=vss}
T {vbn unit diode: 21 uA at tt, PTAT over R} 1270 410 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 0 600 0 0 {name=N10 nfin=4 nf=1}
C {lab_pin.sym} -20 600 0 0 {name=l_N10_g lab=vbcg}
C {lab_pin.sym} 20 570 0 1 {name=l_N10_d lab=cg_drain}
C {lab_pin.sym} 20 630 0 1 {name=l_N10_s lab=source1}
C {lab_pin.sym} 20 600 0 1 {name=l_N10_b lab=vss}
T {CG replica: 1/307.5 of N1 in rx_term_vga} 70 610 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 600 600 0 0 {name=N11 nfin=16 nf=1}
C {lab_pin.sym} 580 600 0 0 {name=l_N11_g lab=vbcg}
C {lab_pin.sym} 620 570 0 1 {name=l_N11_d lab=cg_drain2}
C {lab_pin.sym} 620 630 0 1 {name=l_N11_s lab=source2}
C {lab_pin.sym} 620 600 0 1 {name=l_N11_b lab=vss}
T {K = 4: gm of N10 set by R2 - R1} 670 610 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 1200 600 0 0 {name=N12 nfin=20 nf=1}
C {lab_pin.sym} 1180 600 0 0 {name=l_N12_g lab=loop}
C {lab_pin.sym} 1220 630 0 1 {name=l_N12_d lab=vbcg}
C {lab_pin.sym} 1220 570 0 1 {name=l_N12_s lab=vdd}
C {lab_pin.sym} 1220 600 0 1 {name=l_N12_b lab=vdd}
T {loop mirror: 11 uA near weak inversion} 1270 610 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 0 800 0 0 {name=N13 nfin=20 nf=1}
C {lab_pin.sym} -20 800 0 0 {name=l_N13_g lab=loop}
C {lab_pin.sym} 20 830 0 1 {name=l_N13_d lab=loop}
C {lab_pin.sym} 20 770 0 1 {name=l_N13_s lab=vdd}
C {lab_pin.sym} 20 800 0 1 {name=l_N13_b lab=vdd}
T {loop mirror diode} 70 810 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 600 800 0 0 {name=N14 nfin=1 nf=1}
C {lab_pin.sym} 580 800 0 0 {name=l_N14_g lab=vbcg}
C {lab_pin.sym} 620 770 0 1 {name=l_N14_d lab=start}
C {lab_pin.sym} 620 830 0 1 {name=l_N14_s lab=vss}
C {lab_pin.sym} 620 800 0 1 {name=l_N14_b lab=vss}
T {start-up sense: pulls start low once running} 670 810 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 1200 800 0 0 {name=N15 nfin=1 nf=1}
C {lab_pin.sym} 1180 800 0 0 {name=l_N15_g lab=start}
C {lab_pin.sym} 1220 770 0 1 {name=l_N15_d lab=loop}
C {lab_pin.sym} 1220 830 0 1 {name=l_N15_s lab=vss}
C {lab_pin.sym} 1220 800 0 1 {name=l_N15_b lab=vss}
T {start-up kick: pulls the loop mirror on} 1270 810 0 0 0.2 0.2 {}
C {res.sym} 0 1200 0 0 {name=R1 value="'2460*rscale'" m=1}
C {lab_pin.sym} 0 1170 0 1 {name=l_R1_p lab=source1}
C {lab_pin.sym} 0 1230 0 1 {name=l_R1_m lab=vss}
T {307.5 x R_t: replica source sits at the tap voltage} 70 1210 0 0 0.2 0.2 {}
C {res.sym} 600 1200 0 0 {name=R2 value="'8910*rscale'" m=1}
C {lab_pin.sym} 600 1170 0 1 {name=l_R2_p lab=source2}
C {lab_pin.sym} 600 1230 0 1 {name=l_R2_m lab=vss}
T {loop resistor: 1/gm of the CG equals 2 R_t} 670 1210 0 0 0.2 0.2 {}
C {res.sym} 1200 1200 0 0 {name=R3 value="'200k*rscale'" m=1}
C {lab_pin.sym} 1200 1170 0 1 {name=l_R3_p lab=vdd}
C {lab_pin.sym} 1200 1230 0 1 {name=l_R3_m lab=start}
T {start-up pull-up: 3.1 uA} 1270 1210 0 0 0.2 0.2 {}
C {capa.sym} 0 1600 0 0 {name=Cw1 value="'0.15f*wscale'" m=1}
C {lab_pin.sym} 0 1570 0 1 {name=l_Cw1_p lab=mirror}
C {lab_pin.sym} 0 1630 0 1 {name=l_Cw1_m lab=vss}
C {capa.sym} 200 1600 0 0 {name=Cw2 value="'0.15f*wscale'" m=1}
C {lab_pin.sym} 200 1570 0 1 {name=l_Cw2_p lab=loop}
C {lab_pin.sym} 200 1630 0 1 {name=l_Cw2_m lab=vss}
C {capa.sym} 400 1600 0 0 {name=Cw3 value="'0.15f*wscale'" m=1}
C {lab_pin.sym} 400 1570 0 1 {name=l_Cw3_p lab=source1}
C {lab_pin.sym} 400 1630 0 1 {name=l_Cw3_m lab=vss}
C {capa.sym} 600 1600 0 0 {name=Cw4 value="'0.15f*wscale'" m=1}
C {lab_pin.sym} 600 1570 0 1 {name=l_Cw4_p lab=source2}
C {lab_pin.sym} 600 1630 0 1 {name=l_Cw4_m lab=vss}
C {capa.sym} 800 1600 0 0 {name=Cw5 value="'0.15f*wscale'" m=1}
C {lab_pin.sym} 800 1570 0 1 {name=l_Cw5_p lab=start}
C {lab_pin.sym} 800 1630 0 1 {name=l_Cw5_m lab=vss}
C {res.sym} 1800 0 0 0 {name=R4 value="'65k*rscale'" m=1}
C {lab_pin.sym} 1800 -30 0 1 {name=l_R4_p lab=vdd}
C {lab_pin.sym} 1800 30 0 1 {name=l_R4_m lab=target}
T {divider top} 1870 10 0 0 0.2 0.2 {}
C {res.sym} 1800 200 0 0 {name=R5 value="'135k*rscale'" m=1}
C {lab_pin.sym} 1800 170 0 1 {name=l_R5_p lab=target}
C {lab_pin.sym} 1800 230 0 1 {name=l_R5_m lab=vss}
T {divider bottom: target at 0.675 vdd, 3.5 uA} 1870 210 0 0 0.2 0.2 {}
C {res.sym} 1800 400 0 0 {name=R6 value="'12650*rscale'" m=1}
C {lab_pin.sym} 1800 370 0 1 {name=l_R6_p lab=vdd}
C {lab_pin.sym} 1800 430 0 1 {name=l_R6_m lab=replica}
T {replica load: 55 x 230 ohm} 1870 410 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 1800 600 0 0 {name=N4 nfin=6 nf=1}
C {lab_pin.sym} 1780 600 0 0 {name=l_N4_g lab=replica}
C {lab_pin.sym} 1820 570 0 1 {name=l_N4_d lab=replica}
C {lab_pin.sym} 1820 630 0 1 {name=l_N4_s lab=replica_source}
C {lab_pin.sym} 1820 600 0 1 {name=l_N4_b lab=vss}
T {replica input: 320 / 55 fins, gate at the output common mode} 1870 610 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 1800 800 0 0 {name=N7 nfin=8 nf=1}
C {lab_pin.sym} 1780 800 0 0 {name=l_N7_g lab=vbn_ctle}
C {lab_pin.sym} 1820 770 0 1 {name=l_N7_d lab=replica_source}
C {lab_pin.sym} 1820 830 0 1 {name=l_N7_s lab=vss}
C {lab_pin.sym} 1820 800 0 1 {name=l_N7_b lab=vss}
T {replica tail: one of 55 tail units, 18 uA at tt} 1870 810 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 2400 0 0 0 {name=N16 nfin=1 nf=1}
C {lab_pin.sym} 2380 0 0 0 {name=l_N16_g lab=iref}
C {lab_pin.sym} 2420 -30 0 1 {name=l_N16_d lab=amp_tail}
C {lab_pin.sym} 2420 30 0 1 {name=l_N16_s lab=vss}
C {lab_pin.sym} 2420 0 0 1 {name=l_N16_b lab=vss}
T {amplifier tail: 1/7 of the diode, 6 uA} 2470 10 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 2400 200 0 0 {name=N17 nfin=2 nf=1}
C {lab_pin.sym} 2380 200 0 0 {name=l_N17_g lab=replica}
C {lab_pin.sym} 2420 170 0 1 {name=l_N17_d lab=amp_mirror}
C {lab_pin.sym} 2420 230 0 1 {name=l_N17_s lab=amp_tail}
C {lab_pin.sym} 2420 200 0 1 {name=l_N17_b lab=vss}
T {amplifier input on the diode side, so the loop is negative} 2470 210 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 2400 400 0 0 {name=N18 nfin=2 nf=1}
C {lab_pin.sym} 2380 400 0 0 {name=l_N18_g lab=target}
C {lab_pin.sym} 2420 370 0 1 {name=l_N18_d lab=vbn_ctle}
C {lab_pin.sym} 2420 430 0 1 {name=l_N18_s lab=amp_tail}
C {lab_pin.sym} 2420 400 0 1 {name=l_N18_b lab=vss}
T {amplifier input, target side} 2470 410 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 2400 600 0 0 {name=N19 nfin=2 nf=1}
C {lab_pin.sym} 2380 600 0 0 {name=l_N19_g lab=amp_mirror}
C {lab_pin.sym} 2420 630 0 1 {name=l_N19_d lab=amp_mirror}
C {lab_pin.sym} 2420 570 0 1 {name=l_N19_s lab=vdd}
C {lab_pin.sym} 2420 600 0 1 {name=l_N19_b lab=vdd}
T {amplifier mirror diode: 3 uA} 2470 610 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 2400 800 0 0 {name=N20 nfin=2 nf=1}
C {lab_pin.sym} 2380 800 0 0 {name=l_N20_g lab=amp_mirror}
C {lab_pin.sym} 2420 830 0 1 {name=l_N20_d lab=vbn_ctle}
C {lab_pin.sym} 2420 770 0 1 {name=l_N20_s lab=vdd}
C {lab_pin.sym} 2420 800 0 1 {name=l_N20_b lab=vdd}
T {amplifier output: drives vbn_ctle} 2470 810 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 3000 0 0 0 {name=N21 nfin=6 nf=1}
C {lab_pin.sym} 2980 0 0 0 {name=l_N21_g lab=replica}
C {lab_pin.sym} 3020 -30 0 1 {name=l_N21_d lab=copy}
C {lab_pin.sym} 3020 30 0 1 {name=l_N21_s lab=copy_source}
C {lab_pin.sym} 3020 0 0 1 {name=l_N21_b lab=vss}
T {copy input: as N4, so N22 sees the replica tail drain} 3070 10 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 3000 200 0 0 {name=N22 nfin=8 nf=1}
C {lab_pin.sym} 2980 200 0 0 {name=l_N22_g lab=vbn_ctle}
C {lab_pin.sym} 3020 170 0 1 {name=l_N22_d lab=copy_source}
C {lab_pin.sym} 3020 230 0 1 {name=l_N22_s lab=vss}
C {lab_pin.sym} 3020 200 0 1 {name=l_N22_b lab=vss}
T {copy tail: as N7, 18 uA at tt} 3070 210 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 3000 400 0 0 {name=N23 nfin=10 nf=1}
C {lab_pin.sym} 2980 400 0 0 {name=l_N23_g lab=copy}
C {lab_pin.sym} 3020 430 0 1 {name=l_N23_d lab=copy}
C {lab_pin.sym} 3020 370 0 1 {name=l_N23_s lab=vdd}
C {lab_pin.sym} 3020 400 0 1 {name=l_N23_b lab=vdd}
T {copy diode} 3070 410 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 3000 600 0 0 {name=N24 nfin=6 nf=1}
C {lab_pin.sym} 2980 600 0 0 {name=l_N24_g lab=copy}
C {lab_pin.sym} 3020 630 0 1 {name=l_N24_d lab=vbn_sum}
C {lab_pin.sym} 3020 570 0 1 {name=l_N24_s lab=vdd}
C {lab_pin.sym} 3020 600 0 1 {name=l_N24_b lab=vdd}
T {tracking half of the summer reference: 11 uA at tt} 3070 610 0 0 0.2 0.2 {}
T {The amplifier holds the replica drain at the divider target, 0.325 vdd over one load resistor for 55 units.
A CTLE tail of 46 units then drops about 0.29 vdd, and the stage gain and output common mode follow the resistors.
The summer reference, half fixed and half tracking, sets the tap DAC, the summer's common-mode servo and its follower sink.
The summer's main tails take their gate from that servo.} 1800 1000 0 0 0.2 0.2 {}
C {capa.sym} 1000 1600 0 0 {name=Cw6 value="'0.15f*wscale'" m=1}
C {lab_pin.sym} 1000 1570 0 1 {name=l_Cw6_p lab=target}
C {lab_pin.sym} 1000 1630 0 1 {name=l_Cw6_m lab=vss}
C {capa.sym} 1200 1600 0 0 {name=Cw7 value="'0.15f*wscale'" m=1}
C {lab_pin.sym} 1200 1570 0 1 {name=l_Cw7_p lab=replica}
C {lab_pin.sym} 1200 1630 0 1 {name=l_Cw7_m lab=vss}
C {capa.sym} 1400 1600 0 0 {name=Cw8 value="'0.15f*wscale'" m=1}
C {lab_pin.sym} 1400 1570 0 1 {name=l_Cw8_p lab=replica_source}
C {lab_pin.sym} 1400 1630 0 1 {name=l_Cw8_m lab=vss}
C {capa.sym} 1600 1600 0 0 {name=Cw9 value="'0.15f*wscale'" m=1}
C {lab_pin.sym} 1600 1570 0 1 {name=l_Cw9_p lab=amp_tail}
C {lab_pin.sym} 1600 1630 0 1 {name=l_Cw9_m lab=vss}
C {capa.sym} 1800 1600 0 0 {name=Cw10 value="'0.15f*wscale'" m=1}
C {lab_pin.sym} 1800 1570 0 1 {name=l_Cw10_p lab=amp_mirror}
C {lab_pin.sym} 1800 1630 0 1 {name=l_Cw10_m lab=vss}
C {capa.sym} 2000 1600 0 0 {name=Cw11 value="'0.15f*wscale'" m=1}
C {lab_pin.sym} 2000 1570 0 1 {name=l_Cw11_p lab=copy}
C {lab_pin.sym} 2000 1630 0 1 {name=l_Cw11_m lab=vss}
C {capa.sym} 2200 1600 0 0 {name=Cw12 value="'0.15f*wscale'" m=1}
C {lab_pin.sym} 2200 1570 0 1 {name=l_Cw12_p lab=copy_source}
C {lab_pin.sym} 2200 1630 0 1 {name=l_Cw12_m lab=vss}
T {The DAC current comes from its own weak-inversion beta multiplier, not from iref. The string drop I x R then
follows n VT of the steering quad with the resistor spread taken out, so the top gain codes sit equally deep in the
tanh at every corner. Each device is a stack of two, because one 20 nm device pulls the current 4% for 35 mV of vdd.} 3600 -200 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 3600 0 0 0 {name=N25 nfin=28 nf=1}
C {lab_pin.sym} 3580 0 0 0 {name=l_N25_g lab=ptat}
C {lab_pin.sym} 3620 30 0 1 {name=l_N25_d lab=vbn_dac}
C {lab_pin.sym} 3620 -30 0 1 {name=l_N25_s lab=dac_stack}
C {lab_pin.sym} 3620 0 0 1 {name=l_N25_b lab=vdd}
T {DAC copy, lower half of the stack} 3670 10 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 3600 200 0 0 {name=N26 nfin=4 nf=1}
C {lab_pin.sym} 3580 200 0 0 {name=l_N26_g lab=ptat_n}
C {lab_pin.sym} 3620 170 0 1 {name=l_N26_d lab=ptat_n}
C {lab_pin.sym} 3620 230 0 1 {name=l_N26_s lab=ptat_n_stack}
C {lab_pin.sym} 3620 200 0 1 {name=l_N26_b lab=vss}
T {PTAT diode: 3 uA, 0.8 uA/fin near the quad density} 3670 210 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 3600 400 0 0 {name=N27 nfin=4 nf=1}
C {lab_pin.sym} 3580 400 0 0 {name=l_N27_g lab=ptat_n}
C {lab_pin.sym} 3620 370 0 1 {name=l_N27_d lab=ptat_n_stack}
C {lab_pin.sym} 3620 430 0 1 {name=l_N27_s lab=vss}
C {lab_pin.sym} 3620 400 0 1 {name=l_N27_b lab=vss}
T {PTAT diode, lower half of the stack} 3670 410 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 3600 600 0 0 {name=N28 nfin=32 nf=1}
C {lab_pin.sym} 3580 600 0 0 {name=l_N28_g lab=ptat_n}
C {lab_pin.sym} 3620 570 0 1 {name=l_N28_d lab=ptat}
C {lab_pin.sym} 3620 630 0 1 {name=l_N28_s lab=ptat_stack}
C {lab_pin.sym} 3620 600 0 1 {name=l_N28_b lab=vss}
T {8 x N26: n VT ln 8 = 73 mV on R7 at tt} 3670 610 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 3600 800 0 0 {name=N29 nfin=32 nf=1}
C {lab_pin.sym} 3580 800 0 0 {name=l_N29_g lab=ptat_n}
C {lab_pin.sym} 3620 770 0 1 {name=l_N29_d lab=ptat_stack}
C {lab_pin.sym} 3620 830 0 1 {name=l_N29_s lab=ptat_source}
C {lab_pin.sym} 3620 800 0 1 {name=l_N29_b lab=vss}
T {8 x N27, lower half of the stack} 3670 810 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 4200 0 0 0 {name=N30 nfin=4 nf=1}
C {lab_pin.sym} 4180 0 0 0 {name=l_N30_g lab=ptat}
C {lab_pin.sym} 4220 30 0 1 {name=l_N30_d lab=ptat_feed}
C {lab_pin.sym} 4220 -30 0 1 {name=l_N30_s lab=vdd}
C {lab_pin.sym} 4220 0 0 1 {name=l_N30_b lab=vdd}
T {PTAT mirror into N26: 3 uA} 4270 10 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 4200 200 0 0 {name=N31 nfin=4 nf=1}
C {lab_pin.sym} 4180 200 0 0 {name=l_N31_g lab=ptat}
C {lab_pin.sym} 4220 230 0 1 {name=l_N31_d lab=ptat_n}
C {lab_pin.sym} 4220 170 0 1 {name=l_N31_s lab=ptat_feed}
C {lab_pin.sym} 4220 200 0 1 {name=l_N31_b lab=vdd}
T {PTAT mirror, lower half of the stack} 4270 210 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 4200 400 0 0 {name=N32 nfin=4 nf=1}
C {lab_pin.sym} 4180 400 0 0 {name=l_N32_g lab=ptat}
C {lab_pin.sym} 4220 430 0 1 {name=l_N32_d lab=ptat_diode}
C {lab_pin.sym} 4220 370 0 1 {name=l_N32_s lab=vdd}
C {lab_pin.sym} 4220 400 0 1 {name=l_N32_b lab=vdd}
T {PTAT mirror diode: 3 uA} 4270 410 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 4200 600 0 0 {name=N33 nfin=4 nf=1}
C {lab_pin.sym} 4180 600 0 0 {name=l_N33_g lab=ptat}
C {lab_pin.sym} 4220 630 0 1 {name=l_N33_d lab=ptat}
C {lab_pin.sym} 4220 570 0 1 {name=l_N33_s lab=ptat_diode}
C {lab_pin.sym} 4220 600 0 1 {name=l_N33_b lab=vdd}
T {PTAT mirror diode, lower half of the stack} 4270 610 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 4200 800 0 0 {name=N34 nfin=4 nf=1}
C {lab_pin.sym} 4180 800 0 0 {name=l_N34_g lab=ptat_n}
C {lab_pin.sym} 4220 770 0 1 {name=l_N34_d lab=ptat_start}
C {lab_pin.sym} 4220 830 0 1 {name=l_N34_s lab=vss}
C {lab_pin.sym} 4220 800 0 1 {name=l_N34_b lab=vss}
T {start-up sense: pulls ptat_start low once running} 4270 810 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 4800 0 0 0 {name=N35 nfin=1 nf=1}
C {lab_pin.sym} 4780 0 0 0 {name=l_N35_g lab=ptat_start}
C {lab_pin.sym} 4820 -30 0 1 {name=l_N35_d lab=ptat}
C {lab_pin.sym} 4820 30 0 1 {name=l_N35_s lab=vss}
C {lab_pin.sym} 4820 0 0 1 {name=l_N35_b lab=vss}
T {start-up kick: pulls the PTAT mirror on} 4870 10 0 0 0.2 0.2 {}
C {res.sym} 4800 200 0 0 {name=R7 value="'24k*rscale'" m=1}
C {lab_pin.sym} 4800 170 0 1 {name=l_R7_p lab=ptat_source}
C {lab_pin.sym} 4800 230 0 1 {name=l_R7_m lab=vss}
T {PTAT resistor: 3 uA at tt, I x R tracks n VT} 4870 210 0 0 0.2 0.2 {}
C {res.sym} 4800 400 0 0 {name=R8 value="'400k*rscale'" m=1}
C {lab_pin.sym} 4800 370 0 1 {name=l_R8_p lab=vdd}
C {lab_pin.sym} 4800 430 0 1 {name=l_R8_m lab=ptat_start}
T {start-up pull-up: 1.7 uA} 4870 410 0 0 0.2 0.2 {}
C {capa.sym} 2400 1600 0 0 {name=Cw13 value="'0.15f*wscale'" m=1}
C {lab_pin.sym} 2400 1570 0 1 {name=l_Cw13_p lab=ptat}
C {lab_pin.sym} 2400 1630 0 1 {name=l_Cw13_m lab=vss}
C {capa.sym} 2600 1600 0 0 {name=Cw14 value="'0.15f*wscale'" m=1}
C {lab_pin.sym} 2600 1570 0 1 {name=l_Cw14_p lab=ptat_n}
C {lab_pin.sym} 2600 1630 0 1 {name=l_Cw14_m lab=vss}
C {capa.sym} 2800 1600 0 0 {name=Cw15 value="'0.15f*wscale'" m=1}
C {lab_pin.sym} 2800 1570 0 1 {name=l_Cw15_p lab=ptat_source}
C {lab_pin.sym} 2800 1630 0 1 {name=l_Cw15_m lab=vss}
C {capa.sym} 3000 1600 0 0 {name=Cw16 value="'0.15f*wscale'" m=1}
C {lab_pin.sym} 3000 1570 0 1 {name=l_Cw16_p lab=ptat_start}
C {lab_pin.sym} 3000 1630 0 1 {name=l_Cw16_m lab=vss}
T {Quad replicas put the CG replica's drain where the quad holds the CG drain, at the gain DAC's vgp less the quad's Vgs.} 0 2000 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 0 2200 0 0 {name=N36 nfin=27 nf=1}
C {lab_pin.sym} -20 2200 0 0 {name=l_N36_g lab=gate_replica}
C {lab_pin.sym} 20 2170 0 1 {name=l_N36_d lab=vbcg}
C {lab_pin.sym} 20 2230 0 1 {name=l_N36_s lab=cg_drain}
C {lab_pin.sym} 20 2200 0 1 {name=l_N36_b lab=vss}
T {quad replica: the quad's current density at the staging code} 70 2210 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 600 2200 0 0 {name=N37 nfin=27 nf=1}
C {lab_pin.sym} 580 2200 0 0 {name=l_N37_g lab=gate_replica}
C {lab_pin.sym} 620 2170 0 1 {name=l_N37_d lab=loop}
C {lab_pin.sym} 620 2230 0 1 {name=l_N37_s lab=cg_drain2}
C {lab_pin.sym} 620 2200 0 1 {name=l_N37_b lab=vss}
T {as N36, so N11 sees the same drain voltage as N10} 670 2210 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 1200 2200 0 0 {name=N38 nfin=2 nf=1}
C {lab_pin.sym} 1180 2200 0 0 {name=l_N38_g lab=vbn_dac}
C {lab_pin.sym} 1220 2170 0 1 {name=l_N38_d lab=string_replica}
C {lab_pin.sym} 1220 2230 0 1 {name=l_N38_s lab=vss}
C {lab_pin.sym} 1220 2200 0 1 {name=l_N38_b lab=vss}
T {vgp replica current: one vbn unit, 1/12 of the DAC string} 1270 2210 0 0 0.2 0.2 {}
C {res.sym} 1800 2200 0 0 {name=R9 value="'11460*rscale'" m=1}
C {lab_pin.sym} 1800 2170 0 1 {name=l_R9_p lab=vdd}
C {lab_pin.sym} 1800 2230 0 1 {name=l_R9_m lab=gate_replica}
T {12 x the DAC's top resistor: gate_replica sits at vgp} 1870 2210 0 0 0.2 0.2 {}
C {res.sym} 2400 2200 0 0 {name=R10 value="'10080*rscale'" m=1}
C {lab_pin.sym} 2400 2170 0 1 {name=l_R10_p lab=gate_replica}
C {lab_pin.sym} 2400 2230 0 1 {name=l_R10_m lab=string_replica}
T {12 x the DAC string: N38 sees the drain voltage of the DAC's current source} 2470 2210 0 0 0.2 0.2 {}
C {capa.sym} 1600 1800 0 0 {name=Cw25 value="'0.15f*wscale'" m=1}
C {lab_pin.sym} 1600 1770 0 1 {name=l_Cw25_p lab=string_replica}
C {lab_pin.sym} 1600 1830 0 1 {name=l_Cw25_m lab=vss}
C {capa.sym} 0 1800 0 0 {name=Cw17 value="'0.15f*wscale'" m=1}
C {lab_pin.sym} 0 1770 0 1 {name=l_Cw17_p lab=dac_stack}
C {lab_pin.sym} 0 1830 0 1 {name=l_Cw17_m lab=vss}
C {capa.sym} 200 1800 0 0 {name=Cw18 value="'0.15f*wscale'" m=1}
C {lab_pin.sym} 200 1770 0 1 {name=l_Cw18_p lab=ptat_n_stack}
C {lab_pin.sym} 200 1830 0 1 {name=l_Cw18_m lab=vss}
C {capa.sym} 400 1800 0 0 {name=Cw19 value="'0.15f*wscale'" m=1}
C {lab_pin.sym} 400 1770 0 1 {name=l_Cw19_p lab=ptat_stack}
C {lab_pin.sym} 400 1830 0 1 {name=l_Cw19_m lab=vss}
C {capa.sym} 600 1800 0 0 {name=Cw20 value="'0.15f*wscale'" m=1}
C {lab_pin.sym} 600 1770 0 1 {name=l_Cw20_p lab=ptat_feed}
C {lab_pin.sym} 600 1830 0 1 {name=l_Cw20_m lab=vss}
C {capa.sym} 800 1800 0 0 {name=Cw21 value="'0.15f*wscale'" m=1}
C {lab_pin.sym} 800 1770 0 1 {name=l_Cw21_p lab=ptat_diode}
C {lab_pin.sym} 800 1830 0 1 {name=l_Cw21_m lab=vss}
C {capa.sym} 1000 1800 0 0 {name=Cw22 value="'0.15f*wscale'" m=1}
C {lab_pin.sym} 1000 1770 0 1 {name=l_Cw22_p lab=cg_drain}
C {lab_pin.sym} 1000 1830 0 1 {name=l_Cw22_m lab=vss}
C {capa.sym} 1200 1800 0 0 {name=Cw23 value="'0.15f*wscale'" m=1}
C {lab_pin.sym} 1200 1770 0 1 {name=l_Cw23_p lab=cg_drain2}
C {lab_pin.sym} 1200 1830 0 1 {name=l_Cw23_m lab=vss}
C {capa.sym} 1400 1800 0 0 {name=Cw24 value="'0.15f*wscale'" m=1}
C {lab_pin.sym} 1400 1770 0 1 {name=l_Cw24_p lab=gate_replica}
C {lab_pin.sym} 1400 1830 0 1 {name=l_Cw24_m lab=vss}
