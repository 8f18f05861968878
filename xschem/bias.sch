v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias: reference mirrors and constant-gm loop for the CG gate} -400 -300 0 0 0.4 0.4 {}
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
C {pmos_lvt.sym} 0 200 0 0 {name=N4 nfin=10 nf=1}
C {lab_pin.sym} -20 200 0 0 {name=l_N4_g lab=mirror}
C {lab_pin.sym} 20 230 0 1 {name=l_N4_d lab=vbn_ctle}
C {lab_pin.sym} 20 170 0 1 {name=l_N4_s lab=vdd}
C {lab_pin.sym} 20 200 0 1 {name=l_N4_b lab=vdd}
T {20 uA to the CTLE diode} 70 210 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 600 200 0 0 {name=N5 nfin=10 nf=1}
C {lab_pin.sym} 580 200 0 0 {name=l_N5_g lab=mirror}
C {lab_pin.sym} 620 230 0 1 {name=l_N5_d lab=vbn_sum}
C {lab_pin.sym} 620 170 0 1 {name=l_N5_s lab=vdd}
C {lab_pin.sym} 620 200 0 1 {name=l_N5_b lab=vdd}
T {20 uA to the summer diode} 670 210 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 1200 200 0 0 {name=N6 nfin=10 nf=1}
C {lab_pin.sym} 1180 200 0 0 {name=l_N6_g lab=mirror}
C {lab_pin.sym} 1220 230 0 1 {name=l_N6_d lab=vbn_dac}
C {lab_pin.sym} 1220 170 0 1 {name=l_N6_s lab=vdd}
C {lab_pin.sym} 1220 200 0 1 {name=l_N6_b lab=vdd}
T {20 uA to the DAC diode} 1270 210 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 0 400 0 0 {name=N7 nfin=2 nf=1}
C {lab_pin.sym} -20 400 0 0 {name=l_N7_g lab=vbn_ctle}
C {lab_pin.sym} 20 370 0 1 {name=l_N7_d lab=vbn_ctle}
C {lab_pin.sym} 20 430 0 1 {name=l_N7_s lab=vss}
C {lab_pin.sym} 20 400 0 1 {name=l_N7_b lab=vss}
T {vbn unit diode: 20 uA} 70 410 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 600 400 0 0 {name=N8 nfin=2 nf=1}
C {lab_pin.sym} 580 400 0 0 {name=l_N8_g lab=vbn_sum}
C {lab_pin.sym} 620 370 0 1 {name=l_N8_d lab=vbn_sum}
C {lab_pin.sym} 620 430 0 1 {name=l_N8_s lab=vss}
C {lab_pin.sym} 620 400 0 1 {name=l_N8_b lab=vss}
T {vbn unit diode: 20 uA} 670 410 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 1200 400 0 0 {name=N9 nfin=2 nf=1}
C {lab_pin.sym} 1180 400 0 0 {name=l_N9_g lab=vbn_dac}
C {lab_pin.sym} 1220 370 0 1 {name=l_N9_d lab=vbn_dac}
C {lab_pin.sym} 1220 430 0 1 {name=l_N9_s lab=vss}
C {lab_pin.sym} 1220 400 0 1 {name=l_N9_b lab=vss}
T {vbn unit diode: 20 uA} 1270 410 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 0 600 0 0 {name=N10 nfin=4 nf=1}
C {lab_pin.sym} -20 600 0 0 {name=l_N10_g lab=vbcg}
C {lab_pin.sym} 20 570 0 1 {name=l_N10_d lab=vbcg}
C {lab_pin.sym} 20 630 0 1 {name=l_N10_s lab=source1}
C {lab_pin.sym} 20 600 0 1 {name=l_N10_b lab=vss}
T {CG replica: 1/77.5 of N1 in rx_term_vga} 70 610 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 600 600 0 0 {name=N11 nfin=16 nf=1}
C {lab_pin.sym} 580 600 0 0 {name=l_N11_g lab=vbcg}
C {lab_pin.sym} 620 570 0 1 {name=l_N11_d lab=loop}
C {lab_pin.sym} 620 630 0 1 {name=l_N11_s lab=source2}
C {lab_pin.sym} 620 600 0 1 {name=l_N11_b lab=vss}
T {K = 4: gm of N10 set by R2 - R1} 670 610 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 1200 600 0 0 {name=N12 nfin=20 nf=1}
C {lab_pin.sym} 1180 600 0 0 {name=l_N12_g lab=loop}
C {lab_pin.sym} 1220 630 0 1 {name=l_N12_d lab=vbcg}
C {lab_pin.sym} 1220 570 0 1 {name=l_N12_s lab=vdd}
C {lab_pin.sym} 1220 600 0 1 {name=l_N12_b lab=vdd}
T {loop mirror: 36 uA near weak inversion} 1270 610 0 0 0.2 0.2 {}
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
C {res.sym} 0 1200 0 0 {name=R1 value="'3100*rscale'" m=1}
C {lab_pin.sym} 0 1170 0 1 {name=l_R1_p lab=source1}
C {lab_pin.sym} 0 1230 0 1 {name=l_R1_m lab=vss}
T {77.5 x R_t: replica source sits at the tap voltage} 70 1210 0 0 0.2 0.2 {}
C {res.sym} 600 1200 0 0 {name=R2 value="'5100*rscale'" m=1}
C {lab_pin.sym} 600 1170 0 1 {name=l_R2_p lab=source2}
C {lab_pin.sym} 600 1230 0 1 {name=l_R2_m lab=vss}
T {loop resistor: 1/gm of the CG equals R_t} 670 1210 0 0 0.2 0.2 {}
C {res.sym} 1200 1200 0 0 {name=R3 value="'200k*rscale'" m=1}
C {lab_pin.sym} 1200 1170 0 1 {name=l_R3_p lab=vdd}
C {lab_pin.sym} 1200 1230 0 1 {name=l_R3_m lab=start}
T {start-up pull-up: 3.5 uA} 1270 1210 0 0 0.2 0.2 {}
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
