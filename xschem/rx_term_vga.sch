v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rx_term_vga: tapped common-gate termination and steering VGA} -400 -300 0 0 0.4 0.4 {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=inp}
C {iopin.sym} -400 -160 0 0 {name=p2 lab=inn}
C {opin.sym} -400 -120 0 0 {name=p3 lab=outp}
C {opin.sym} -400 -80 0 0 {name=p4 lab=outn}
C {ipin.sym} -400 -40 0 0 {name=p5 lab=vgp}
C {ipin.sym} -400 0 0 0 {name=p6 lab=vgn}
C {ipin.sym} -400 40 0 0 {name=p7 lab=vbcg}
C {iopin.sym} -400 80 0 0 {name=p8 lab=vdd}
C {iopin.sym} -400 120 0 0 {name=p9 lab=vss}
C {nmos_lvt.sym} 0 0 0 0 {name=N1 nfin=41 nf=30}
C {lab_pin.sym} -20 0 0 0 {name=l_N1_g lab=vbcg}
C {lab_pin.sym} 20 -30 0 1 {name=l_N1_d lab=dp}
C {lab_pin.sym} 20 30 0 1 {name=l_N1_s lab=tapp}
C {lab_pin.sym} 20 0 0 1 {name=l_N1_b lab=vss}
T {common gate: 3.4 mA, 1/gm = 2 R_t, so it carries a third of the pad current} 70 10 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 600 0 0 0 {name=N2 nfin=41 nf=30}
C {lab_pin.sym} 580 0 0 0 {name=l_N2_g lab=vbcg}
C {lab_pin.sym} 620 -30 0 1 {name=l_N2_d lab=dn}
C {lab_pin.sym} 620 30 0 1 {name=l_N2_s lab=tapn}
C {lab_pin.sym} 620 0 0 1 {name=l_N2_b lab=vss}
T {common gate: 3.4 mA, 1/gm = 2 R_t, so it carries a third of the pad current} 670 10 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 1200 0 0 0 {name=N3 nfin=35 nf=72}
C {lab_pin.sym} 1180 0 0 0 {name=l_N3_g lab=vgp}
C {lab_pin.sym} 1220 -30 0 1 {name=l_N3_d lab=outp}
C {lab_pin.sym} 1220 30 0 1 {name=l_N3_s lab=dp}
C {lab_pin.sym} 1220 0 0 1 {name=l_N3_b lab=vss}
T {steering: 0.5 uA/fin, weak inversion for low vdsat} 1270 10 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 0 200 0 0 {name=N4 nfin=35 nf=72}
C {lab_pin.sym} -20 200 0 0 {name=l_N4_g lab=vgn}
C {lab_pin.sym} 20 170 0 1 {name=l_N4_d lab=outn}
C {lab_pin.sym} 20 230 0 1 {name=l_N4_s lab=dp}
C {lab_pin.sym} 20 200 0 1 {name=l_N4_b lab=vss}
T {steering dump: same as N3 for a balanced mute} 70 210 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 600 200 0 0 {name=N5 nfin=35 nf=72}
C {lab_pin.sym} 580 200 0 0 {name=l_N5_g lab=vgp}
C {lab_pin.sym} 620 170 0 1 {name=l_N5_d lab=outn}
C {lab_pin.sym} 620 230 0 1 {name=l_N5_s lab=dn}
C {lab_pin.sym} 620 200 0 1 {name=l_N5_b lab=vss}
T {steering: 0.5 uA/fin, weak inversion for low vdsat} 670 210 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 1200 200 0 0 {name=N6 nfin=35 nf=72}
C {lab_pin.sym} 1180 200 0 0 {name=l_N6_g lab=vgn}
C {lab_pin.sym} 1220 170 0 1 {name=l_N6_d lab=outp}
C {lab_pin.sym} 1220 230 0 1 {name=l_N6_s lab=dn}
C {lab_pin.sym} 1220 200 0 1 {name=l_N6_b lab=vss}
T {steering dump: same as N5 for a balanced mute} 1270 210 0 0 0.2 0.2 {}
C {res.sym} 0 600 0 0 {name=R1 value="'43.5*rscale'" m=1}
C {lab_pin.sym} 0 570 0 1 {name=l_R1_p lab=inp}
C {lab_pin.sym} 0 630 0 1 {name=l_R1_m lab=tapp}
T {R_s: tap at 0.11 of the pad swing} 70 610 0 0 0.2 0.2 {}
C {res.sym} 600 600 0 0 {name=R2 value="'8*rscale'" m=1}
C {lab_pin.sym} 600 570 0 1 {name=l_R2_p lab=tapp}
C {lab_pin.sym} 600 630 0 1 {name=l_R2_m lab=vss}
T {R_t: Rin = R_s + R_t || 1/gm = 49 ohm} 670 610 0 0 0.2 0.2 {}
C {res.sym} 1200 600 0 0 {name=R3 value="'43.5*rscale'" m=1}
C {lab_pin.sym} 1200 570 0 1 {name=l_R3_p lab=inn}
C {lab_pin.sym} 1200 630 0 1 {name=l_R3_m lab=tapn}
T {R_s: tap at 0.11 of the pad swing} 1270 610 0 0 0.2 0.2 {}
C {res.sym} 0 800 0 0 {name=R4 value="'8*rscale'" m=1}
C {lab_pin.sym} 0 770 0 1 {name=l_R4_p lab=tapn}
C {lab_pin.sym} 0 830 0 1 {name=l_R4_m lab=vss}
T {R_t: Rin = R_s + R_t || 1/gm = 49 ohm} 70 810 0 0 0.2 0.2 {}
C {res.sym} 600 800 0 0 {name=R5 value="'115*rscale'" m=1}
C {lab_pin.sym} 600 770 0 1 {name=l_R5_p lab=vdd}
C {lab_pin.sym} 600 830 0 1 {name=l_R5_m lab=outp}
T {load: -2.4 dB top gain, output common mode 0.55 V (0.50 V at ss)} 670 810 0 0 0.2 0.2 {}
C {res.sym} 1200 800 0 0 {name=R6 value="'115*rscale'" m=1}
C {lab_pin.sym} 1200 770 0 1 {name=l_R6_p lab=vdd}
C {lab_pin.sym} 1200 830 0 1 {name=l_R6_m lab=outn}
T {load: -2.4 dB top gain, output common mode 0.55 V (0.50 V at ss)} 1270 810 0 0 0.2 0.2 {}
C {capa.sym} 0 1000 0 0 {name=C1 value="'2p*cscale'" m=1}
C {lab_pin.sym} 0 970 0 1 {name=l_C1_p lab=vbcg}
C {lab_pin.sym} 0 1030 0 1 {name=l_C1_m lab=vss}
T {CG gate bypass: holds vbcg against Cgs above 100 MHz} 70 1010 0 0 0.2 0.2 {}
C {capa.sym} 0 1400 0 0 {name=Cw1 value="'0.15f*wscale'" m=1}
C {lab_pin.sym} 0 1370 0 1 {name=l_Cw1_p lab=tapp}
C {lab_pin.sym} 0 1430 0 1 {name=l_Cw1_m lab=vss}
C {capa.sym} 200 1400 0 0 {name=Cw2 value="'0.15f*wscale'" m=1}
C {lab_pin.sym} 200 1370 0 1 {name=l_Cw2_p lab=tapn}
C {lab_pin.sym} 200 1430 0 1 {name=l_Cw2_m lab=vss}
C {capa.sym} 400 1400 0 0 {name=Cw3 value="'0.15f*wscale'" m=1}
C {lab_pin.sym} 400 1370 0 1 {name=l_Cw3_p lab=dp}
C {lab_pin.sym} 400 1430 0 1 {name=l_Cw3_m lab=vss}
C {capa.sym} 600 1400 0 0 {name=Cw4 value="'0.15f*wscale'" m=1}
C {lab_pin.sym} 600 1370 0 1 {name=l_Cw4_p lab=dn}
C {lab_pin.sym} 600 1430 0 1 {name=l_Cw4_m lab=vss}
C {nmos_lvt.sym} 0 1800 0 0 {name=N7 nfin=4 nf=1}
C {lab_pin.sym} -20 1800 0 0 {name=l_N7_g lab=vbcg}
C {lab_pin.sym} 20 1770 0 1 {name=l_N7_d lab=bleed}
C {lab_pin.sym} 20 1830 0 1 {name=l_N7_s lab=copy_source}
C {lab_pin.sym} 20 1800 0 1 {name=l_N7_b lab=vss}
T {common-gate copy: 1/307.5 of N1} 70 1810 0 0 0.2 0.2 {}
C {res.sym} 600 1800 0 0 {name=R7 value="'2460*rscale'" m=1}
C {lab_pin.sym} 600 1770 0 1 {name=l_R7_p lab=copy_source}
C {lab_pin.sym} 600 1830 0 1 {name=l_R7_m lab=vss}
T {307.5 x R_t: copy source at the tap voltage} 670 1810 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 1200 1800 0 0 {name=N8 nfin=2 nf=1}
C {lab_pin.sym} 1180 1800 0 0 {name=l_N8_g lab=bleed}
C {lab_pin.sym} 1220 1830 0 1 {name=l_N8_d lab=bleed}
C {lab_pin.sym} 1220 1770 0 1 {name=l_N8_s lab=vdd}
C {lab_pin.sym} 1220 1800 0 1 {name=l_N8_b lab=vdd}
T {bleed mirror diode} 1270 1810 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 0 2000 0 0 {name=N9 nfin=36 nf=10}
C {lab_pin.sym} -20 2000 0 0 {name=l_N9_g lab=bleed}
C {lab_pin.sym} 20 2030 0 1 {name=l_N9_d lab=dp}
C {lab_pin.sym} 20 1970 0 1 {name=l_N9_s lab=vdd}
C {lab_pin.sym} 20 2000 0 1 {name=l_N9_b lab=vdd}
T {bleed: 0.63 of the common-gate current bypasses quad and load} 70 2010 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 600 2000 0 0 {name=N10 nfin=36 nf=10}
C {lab_pin.sym} 580 2000 0 0 {name=l_N10_g lab=bleed}
C {lab_pin.sym} 620 2030 0 1 {name=l_N10_d lab=dn}
C {lab_pin.sym} 620 1970 0 1 {name=l_N10_s lab=vdd}
C {lab_pin.sym} 620 2000 0 1 {name=l_N10_b lab=vdd}
T {bleed: 0.63 of the common-gate current bypasses quad and load} 670 2010 0 0 0.2 0.2 {}
T {The bleed lets the common gate run at twice its peak signal current while the loads keep the output common mode.} 0 1700 0 0 0.2 0.2 {}
C {capa.sym} 800 1400 0 0 {name=Cw5 value="'0.15f*wscale'" m=1}
C {lab_pin.sym} 800 1370 0 1 {name=l_Cw5_p lab=bleed}
C {lab_pin.sym} 800 1430 0 1 {name=l_Cw5_m lab=vss}
C {capa.sym} 1000 1400 0 0 {name=Cw6 value="'0.15f*wscale'" m=1}
C {lab_pin.sym} 1000 1370 0 1 {name=l_Cw6_p lab=copy_source}
C {lab_pin.sym} 1000 1430 0 1 {name=l_Cw6_m lab=vss}
