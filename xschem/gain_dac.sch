v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gain_dac: binary current DAC setting the steering voltage} -400 -300 0 0 0.4 0.4 {}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=code4}
C {ipin.sym} -400 -160 0 0 {name=p2 lab=code3}
C {ipin.sym} -400 -120 0 0 {name=p3 lab=code2}
C {ipin.sym} -400 -80 0 0 {name=p4 lab=code1}
C {ipin.sym} -400 -40 0 0 {name=p5 lab=code0}
C {opin.sym} -400 0 0 0 {name=p6 lab=vgp}
C {opin.sym} -400 40 0 0 {name=p7 lab=vgn}
C {ipin.sym} -400 80 0 0 {name=p8 lab=vbn}
C {iopin.sym} -400 120 0 0 {name=p9 lab=vdd}
C {iopin.sym} -400 160 0 0 {name=p10 lab=vss}
C {nmos_lvt.sym} 0 0 0 0 {name=N1 nfin=1 nf=1}
C {lab_pin.sym} -20 0 0 0 {name=l_N1_g lab=vbn}
C {lab_pin.sym} 20 -30 0 1 {name=l_N1_d lab=tail0}
C {lab_pin.sym} 20 30 0 1 {name=l_N1_s lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l_N1_b lab=vss}
T {bit 0 current: 10 uA, 1 x vbn unit} 70 10 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 600 0 0 0 {name=N2 nfin=2 nf=1}
C {lab_pin.sym} 580 0 0 0 {name=l_N2_g lab=vbn}
C {lab_pin.sym} 620 -30 0 1 {name=l_N2_d lab=tail1}
C {lab_pin.sym} 620 30 0 1 {name=l_N2_s lab=vss}
C {lab_pin.sym} 620 0 0 1 {name=l_N2_b lab=vss}
T {bit 1 current: 20 uA, 2 x vbn unit} 670 10 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 1200 0 0 0 {name=N3 nfin=4 nf=1}
C {lab_pin.sym} 1180 0 0 0 {name=l_N3_g lab=vbn}
C {lab_pin.sym} 1220 -30 0 1 {name=l_N3_d lab=tail2}
C {lab_pin.sym} 1220 30 0 1 {name=l_N3_s lab=vss}
C {lab_pin.sym} 1220 0 0 1 {name=l_N3_b lab=vss}
T {bit 2 current: 40 uA, 4 x vbn unit} 1270 10 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 0 200 0 0 {name=N4 nfin=8 nf=1}
C {lab_pin.sym} -20 200 0 0 {name=l_N4_g lab=vbn}
C {lab_pin.sym} 20 170 0 1 {name=l_N4_d lab=tail3}
C {lab_pin.sym} 20 230 0 1 {name=l_N4_s lab=vss}
C {lab_pin.sym} 20 200 0 1 {name=l_N4_b lab=vss}
T {bit 3 current: 80 uA, 8 x vbn unit} 70 210 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 600 200 0 0 {name=N5 nfin=16 nf=1}
C {lab_pin.sym} 580 200 0 0 {name=l_N5_g lab=vbn}
C {lab_pin.sym} 620 170 0 1 {name=l_N5_d lab=tail4}
C {lab_pin.sym} 620 230 0 1 {name=l_N5_s lab=vss}
C {lab_pin.sym} 620 200 0 1 {name=l_N5_b lab=vss}
T {bit 4 current: 160 uA, 16 x vbn unit} 670 210 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 1200 200 0 0 {name=N6 nfin=1 nf=1}
C {lab_pin.sym} 1180 200 0 0 {name=l_N6_g lab=code0}
C {lab_pin.sym} 1220 170 0 1 {name=l_N6_d lab=vgn}
C {lab_pin.sym} 1220 230 0 1 {name=l_N6_s lab=tail0}
C {lab_pin.sym} 1220 200 0 1 {name=l_N6_b lab=vss}
T {bit 0 on: current through R2 lowers vgn} 1270 210 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 0 400 0 0 {name=N7 nfin=2 nf=1}
C {lab_pin.sym} -20 400 0 0 {name=l_N7_g lab=code1}
C {lab_pin.sym} 20 370 0 1 {name=l_N7_d lab=vgn}
C {lab_pin.sym} 20 430 0 1 {name=l_N7_s lab=tail1}
C {lab_pin.sym} 20 400 0 1 {name=l_N7_b lab=vss}
T {bit 1 on: current through R2 lowers vgn} 70 410 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 600 400 0 0 {name=N8 nfin=4 nf=1}
C {lab_pin.sym} 580 400 0 0 {name=l_N8_g lab=code2}
C {lab_pin.sym} 620 370 0 1 {name=l_N8_d lab=vgn}
C {lab_pin.sym} 620 430 0 1 {name=l_N8_s lab=tail2}
C {lab_pin.sym} 620 400 0 1 {name=l_N8_b lab=vss}
T {bit 2 on: current through R2 lowers vgn} 670 410 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 1200 400 0 0 {name=N9 nfin=8 nf=1}
C {lab_pin.sym} 1180 400 0 0 {name=l_N9_g lab=code3}
C {lab_pin.sym} 1220 370 0 1 {name=l_N9_d lab=vgn}
C {lab_pin.sym} 1220 430 0 1 {name=l_N9_s lab=tail3}
C {lab_pin.sym} 1220 400 0 1 {name=l_N9_b lab=vss}
T {bit 3 on: current through R2 lowers vgn} 1270 410 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 0 600 0 0 {name=N10 nfin=16 nf=1}
C {lab_pin.sym} -20 600 0 0 {name=l_N10_g lab=code4}
C {lab_pin.sym} 20 570 0 1 {name=l_N10_d lab=vgn}
C {lab_pin.sym} 20 630 0 1 {name=l_N10_s lab=tail4}
C {lab_pin.sym} 20 600 0 1 {name=l_N10_b lab=vss}
T {bit 4 on: current through R2 lowers vgn} 70 610 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 600 600 0 0 {name=N11 nfin=1 nf=1}
C {lab_pin.sym} 580 600 0 0 {name=l_N11_g lab=code0_b}
C {lab_pin.sym} 620 570 0 1 {name=l_N11_d lab=vgp}
C {lab_pin.sym} 620 630 0 1 {name=l_N11_s lab=tail0}
C {lab_pin.sym} 620 600 0 1 {name=l_N11_b lab=vss}
T {bit 0 off: current stays in R1 so vgp holds} 670 610 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 1200 600 0 0 {name=N12 nfin=2 nf=1}
C {lab_pin.sym} 1180 600 0 0 {name=l_N12_g lab=code1_b}
C {lab_pin.sym} 1220 570 0 1 {name=l_N12_d lab=vgp}
C {lab_pin.sym} 1220 630 0 1 {name=l_N12_s lab=tail1}
C {lab_pin.sym} 1220 600 0 1 {name=l_N12_b lab=vss}
T {bit 1 off: current stays in R1 so vgp holds} 1270 610 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 0 800 0 0 {name=N13 nfin=4 nf=1}
C {lab_pin.sym} -20 800 0 0 {name=l_N13_g lab=code2_b}
C {lab_pin.sym} 20 770 0 1 {name=l_N13_d lab=vgp}
C {lab_pin.sym} 20 830 0 1 {name=l_N13_s lab=tail2}
C {lab_pin.sym} 20 800 0 1 {name=l_N13_b lab=vss}
T {bit 2 off: current stays in R1 so vgp holds} 70 810 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 600 800 0 0 {name=N14 nfin=8 nf=1}
C {lab_pin.sym} 580 800 0 0 {name=l_N14_g lab=code3_b}
C {lab_pin.sym} 620 770 0 1 {name=l_N14_d lab=vgp}
C {lab_pin.sym} 620 830 0 1 {name=l_N14_s lab=tail3}
C {lab_pin.sym} 620 800 0 1 {name=l_N14_b lab=vss}
T {bit 3 off: current stays in R1 so vgp holds} 670 810 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 1200 800 0 0 {name=N15 nfin=16 nf=1}
C {lab_pin.sym} 1180 800 0 0 {name=l_N15_g lab=code4_b}
C {lab_pin.sym} 1220 770 0 1 {name=l_N15_d lab=vgp}
C {lab_pin.sym} 1220 830 0 1 {name=l_N15_s lab=tail4}
C {lab_pin.sym} 1220 800 0 1 {name=l_N15_b lab=vss}
T {bit 4 off: current stays in R1 so vgp holds} 1270 810 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 0 1000 0 0 {name=N16 nfin=1 nf=1}
C {lab_pin.sym} -20 1000 0 0 {name=l_N16_g lab=code0}
C {lab_pin.sym} 20 1030 0 1 {name=l_N16_d lab=code0_b}
C {lab_pin.sym} 20 970 0 1 {name=l_N16_s lab=vdd}
C {lab_pin.sym} 20 1000 0 1 {name=l_N16_b lab=vdd}
T {code inverter: static, minimum size} 70 1010 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 600 1000 0 0 {name=N17 nfin=1 nf=1}
C {lab_pin.sym} 580 1000 0 0 {name=l_N17_g lab=code0}
C {lab_pin.sym} 620 970 0 1 {name=l_N17_d lab=code0_b}
C {lab_pin.sym} 620 1030 0 1 {name=l_N17_s lab=vss}
C {lab_pin.sym} 620 1000 0 1 {name=l_N17_b lab=vss}
T {code inverter: static, minimum size} 670 1010 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 1200 1000 0 0 {name=N18 nfin=1 nf=1}
C {lab_pin.sym} 1180 1000 0 0 {name=l_N18_g lab=code1}
C {lab_pin.sym} 1220 1030 0 1 {name=l_N18_d lab=code1_b}
C {lab_pin.sym} 1220 970 0 1 {name=l_N18_s lab=vdd}
C {lab_pin.sym} 1220 1000 0 1 {name=l_N18_b lab=vdd}
T {code inverter: static, minimum size} 1270 1010 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 0 1200 0 0 {name=N19 nfin=1 nf=1}
C {lab_pin.sym} -20 1200 0 0 {name=l_N19_g lab=code1}
C {lab_pin.sym} 20 1170 0 1 {name=l_N19_d lab=code1_b}
C {lab_pin.sym} 20 1230 0 1 {name=l_N19_s lab=vss}
C {lab_pin.sym} 20 1200 0 1 {name=l_N19_b lab=vss}
T {code inverter: static, minimum size} 70 1210 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 600 1200 0 0 {name=N20 nfin=1 nf=1}
C {lab_pin.sym} 580 1200 0 0 {name=l_N20_g lab=code2}
C {lab_pin.sym} 620 1230 0 1 {name=l_N20_d lab=code2_b}
C {lab_pin.sym} 620 1170 0 1 {name=l_N20_s lab=vdd}
C {lab_pin.sym} 620 1200 0 1 {name=l_N20_b lab=vdd}
T {code inverter: static, minimum size} 670 1210 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 1200 1200 0 0 {name=N21 nfin=1 nf=1}
C {lab_pin.sym} 1180 1200 0 0 {name=l_N21_g lab=code2}
C {lab_pin.sym} 1220 1170 0 1 {name=l_N21_d lab=code2_b}
C {lab_pin.sym} 1220 1230 0 1 {name=l_N21_s lab=vss}
C {lab_pin.sym} 1220 1200 0 1 {name=l_N21_b lab=vss}
T {code inverter: static, minimum size} 1270 1210 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 0 1400 0 0 {name=N22 nfin=1 nf=1}
C {lab_pin.sym} -20 1400 0 0 {name=l_N22_g lab=code3}
C {lab_pin.sym} 20 1430 0 1 {name=l_N22_d lab=code3_b}
C {lab_pin.sym} 20 1370 0 1 {name=l_N22_s lab=vdd}
C {lab_pin.sym} 20 1400 0 1 {name=l_N22_b lab=vdd}
T {code inverter: static, minimum size} 70 1410 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 600 1400 0 0 {name=N23 nfin=1 nf=1}
C {lab_pin.sym} 580 1400 0 0 {name=l_N23_g lab=code3}
C {lab_pin.sym} 620 1370 0 1 {name=l_N23_d lab=code3_b}
C {lab_pin.sym} 620 1430 0 1 {name=l_N23_s lab=vss}
C {lab_pin.sym} 620 1400 0 1 {name=l_N23_b lab=vss}
T {code inverter: static, minimum size} 670 1410 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 1200 1400 0 0 {name=N24 nfin=1 nf=1}
C {lab_pin.sym} 1180 1400 0 0 {name=l_N24_g lab=code4}
C {lab_pin.sym} 1220 1430 0 1 {name=l_N24_d lab=code4_b}
C {lab_pin.sym} 1220 1370 0 1 {name=l_N24_s lab=vdd}
C {lab_pin.sym} 1220 1400 0 1 {name=l_N24_b lab=vdd}
T {code inverter: static, minimum size} 1270 1410 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 0 1600 0 0 {name=N25 nfin=1 nf=1}
C {lab_pin.sym} -20 1600 0 0 {name=l_N25_g lab=code4}
C {lab_pin.sym} 20 1570 0 1 {name=l_N25_d lab=code4_b}
C {lab_pin.sym} 20 1630 0 1 {name=l_N25_s lab=vss}
C {lab_pin.sym} 20 1600 0 1 {name=l_N25_b lab=vss}
T {code inverter: static, minimum size} 70 1610 0 0 0.2 0.2 {}
C {res.sym} 0 2000 0 0 {name=R1 value="'460*rscale'" m=1}
C {lab_pin.sym} 0 1970 0 1 {name=l_R1_p lab=vdd}
C {lab_pin.sym} 0 2030 0 1 {name=l_R1_m lab=vgp}
T {vgp 0.14 V below vdd: shares headroom between CG and quad} 70 2010 0 0 0.2 0.2 {}
C {res.sym} 600 2000 0 0 {name=R2 value="'650*rscale'" m=1}
C {lab_pin.sym} 600 1970 0 1 {name=l_R2_p lab=vgp}
C {lab_pin.sym} 600 2030 0 1 {name=l_R2_m lab=vgn}
T {steering step: about 6.5 mV per code, full steering by code 24} 670 2010 0 0 0.2 0.2 {}
C {capa.sym} 1200 2000 0 0 {name=C1 value="'1p*cscale'" m=1}
C {lab_pin.sym} 1200 1970 0 1 {name=l_C1_p lab=vgp}
C {lab_pin.sym} 1200 2030 0 1 {name=l_C1_m lab=vss}
T {quad gate bypass: under 160 ohm above 1 GHz} 1270 2010 0 0 0.2 0.2 {}
C {capa.sym} 0 2200 0 0 {name=C2 value="'1p*cscale'" m=1}
C {lab_pin.sym} 0 2170 0 1 {name=l_C2_p lab=vgn}
C {lab_pin.sym} 0 2230 0 1 {name=l_C2_m lab=vss}
T {quad gate bypass: under 160 ohm above 1 GHz} 70 2210 0 0 0.2 0.2 {}
C {capa.sym} 0 2600 0 0 {name=Cw1 value="'0.15f*wscale'" m=1}
C {lab_pin.sym} 0 2570 0 1 {name=l_Cw1_p lab=tail0}
C {lab_pin.sym} 0 2630 0 1 {name=l_Cw1_m lab=vss}
C {capa.sym} 200 2600 0 0 {name=Cw2 value="'0.15f*wscale'" m=1}
C {lab_pin.sym} 200 2570 0 1 {name=l_Cw2_p lab=tail1}
C {lab_pin.sym} 200 2630 0 1 {name=l_Cw2_m lab=vss}
C {capa.sym} 400 2600 0 0 {name=Cw3 value="'0.15f*wscale'" m=1}
C {lab_pin.sym} 400 2570 0 1 {name=l_Cw3_p lab=tail2}
C {lab_pin.sym} 400 2630 0 1 {name=l_Cw3_m lab=vss}
C {capa.sym} 600 2600 0 0 {name=Cw4 value="'0.15f*wscale'" m=1}
C {lab_pin.sym} 600 2570 0 1 {name=l_Cw4_p lab=tail3}
C {lab_pin.sym} 600 2630 0 1 {name=l_Cw4_m lab=vss}
C {capa.sym} 800 2600 0 0 {name=Cw5 value="'0.15f*wscale'" m=1}
C {lab_pin.sym} 800 2570 0 1 {name=l_Cw5_p lab=tail4}
C {lab_pin.sym} 800 2630 0 1 {name=l_Cw5_m lab=vss}
C {capa.sym} 1000 2600 0 0 {name=Cw6 value="'0.15f*wscale'" m=1}
C {lab_pin.sym} 1000 2570 0 1 {name=l_Cw6_p lab=code0_b}
C {lab_pin.sym} 1000 2630 0 1 {name=l_Cw6_m lab=vss}
C {capa.sym} 1200 2600 0 0 {name=Cw7 value="'0.15f*wscale'" m=1}
C {lab_pin.sym} 1200 2570 0 1 {name=l_Cw7_p lab=code1_b}
C {lab_pin.sym} 1200 2630 0 1 {name=l_Cw7_m lab=vss}
C {capa.sym} 1400 2600 0 0 {name=Cw8 value="'0.15f*wscale'" m=1}
C {lab_pin.sym} 1400 2570 0 1 {name=l_Cw8_p lab=code2_b}
C {lab_pin.sym} 1400 2630 0 1 {name=l_Cw8_m lab=vss}
C {capa.sym} 0 2800 0 0 {name=Cw9 value="'0.15f*wscale'" m=1}
C {lab_pin.sym} 0 2770 0 1 {name=l_Cw9_p lab=code3_b}
C {lab_pin.sym} 0 2830 0 1 {name=l_Cw9_m lab=vss}
C {capa.sym} 200 2800 0 0 {name=Cw10 value="'0.15f*wscale'" m=1}
C {lab_pin.sym} 200 2770 0 1 {name=l_Cw10_p lab=code4_b}
C {lab_pin.sym} 200 2830 0 1 {name=l_Cw10_m lab=vss}
