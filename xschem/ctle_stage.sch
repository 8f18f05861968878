v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ctle_stage.sch  source-degenerated CTLE stage with switched boost} -400 -560 0 0 0.4 0.4 {}
C {ipin.sym} -380 -420 0 0 {name=p1 lab=inp}
C {ipin.sym} -380 -380 0 0 {name=p2 lab=inn}
C {ipin.sym} -380 -340 0 0 {name=p3 lab=code3}
C {ipin.sym} -380 -300 0 0 {name=p4 lab=code2}
C {ipin.sym} -380 -260 0 0 {name=p5 lab=code1}
C {ipin.sym} -380 -220 0 0 {name=p6 lab=code0}
C {ipin.sym} -380 -180 0 0 {name=p7 lab=vbn}
C {opin.sym} -380 -140 0 0 {name=p8 lab=outp}
C {opin.sym} -380 -100 0 0 {name=p9 lab=outn}
C {iopin.sym} -380 -60 0 0 {name=p10 lab=vdd}
C {iopin.sym} -380 -20 0 0 {name=p11 lab=vss}
C {res.sym} 0 -420 0 0 {name=R1 value="'230*rscale'" m=1}
C {lab_pin.sym} 0 -450 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 0 -390 0 1 {name=l2 lab=outn}
T {load: 230 ohm, 46 of the replica's 55 units, a drop near 0.29 vdd} 20 -430 0 0 0.2 0.2 {}
C {res.sym} 700 -420 0 0 {name=R2 value="'230*rscale'" m=1}
C {lab_pin.sym} 700 -450 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 700 -390 0 1 {name=l4 lab=outp}
T {load: as R1, output pole 18 to 22 GHz over the corners} 720 -430 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 0 -260 0 0 {name=N1 nfin=8 nf=40}
C {lab_pin.sym} -20 -260 0 0 {name=l5 lab=inp}
C {lab_pin.sym} 20 -290 0 1 {name=l6 lab=outn}
C {lab_pin.sym} 20 -260 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 -230 0 1 {name=l8 lab=sp}
T {input: 320 fins hold Vgs near 0.30 V, so the CTLE2 tail keeps 0.17 V at ss} 110 -270 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 700 -260 0 0 {name=N2 nfin=8 nf=40}
C {lab_pin.sym} 680 -260 0 0 {name=l9 lab=inn}
C {lab_pin.sym} 720 -290 0 1 {name=l10 lab=outp}
C {lab_pin.sym} 720 -260 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 720 -230 0 1 {name=l12 lab=sn}
T {input: as N1, outp is the drain on the inn side} 810 -270 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 0 -100 0 0 {name=N3 nfin=8 nf=46}
C {lab_pin.sym} -20 -100 0 0 {name=l13 lab=vbn}
C {lab_pin.sym} 20 -130 0 1 {name=l14 lab=sp}
C {lab_pin.sym} 20 -100 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 20 -70 0 1 {name=l16 lab=vss}
T {tail: 46 replica units of 8 fins, 0.89 mA at tt, Vdsat 0.1 V} 110 -110 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 700 -100 0 0 {name=N4 nfin=8 nf=46}
C {lab_pin.sym} 680 -100 0 0 {name=l17 lab=vbn}
C {lab_pin.sym} 720 -130 0 1 {name=l18 lab=sn}
C {lab_pin.sym} 720 -100 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 720 -70 0 1 {name=l20 lab=vss}
T {tail: as N3, one per side so no bias current flows in R3} 810 -110 0 0 0.2 0.2 {}
C {res.sym} 1400 -260 0 0 {name=R3 value="'500*rscale'" m=1}
C {lab_pin.sym} 1400 -290 0 1 {name=l21 lab=sp}
C {lab_pin.sym} 1400 -230 0 1 {name=l22 lab=sn}
T {degeneration: 500 ohm, -1.9 dB a stage at 10 MHz at tt, 9.4 dB of boost a stage} 1420 -270 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 0 80 0 0 {name=N5 nfin=12 nf=1}
C {lab_pin.sym} -20 80 0 0 {name=l23 lab=code0}
C {lab_pin.sym} 20 50 0 1 {name=l24 lab=sp}
C {lab_pin.sym} 20 80 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 20 110 0 1 {name=l26 lab=a0}
T {bit 0 switch: 12 fins, about 525 ohm, 4 ps with its cap} 110 70 0 0 0.2 0.2 {}
C {capa.sym} 40 200 0 0 {name=C1 value="'8f*cscale'" m=1}
C {lab_pin.sym} 40 170 0 1 {name=l27 lab=a0}
C {lab_pin.sym} 40 230 0 1 {name=l28 lab=sn}
T {bit 0 cap: binary weight} 60 190 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 0 320 0 0 {name=N6 nfin=12 nf=1}
C {lab_pin.sym} -20 320 0 0 {name=l29 lab=code0}
C {lab_pin.sym} 20 290 0 1 {name=l30 lab=sn}
C {lab_pin.sym} 20 320 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 20 350 0 1 {name=l32 lab=b0}
T {bit 0 switch: mirror of N5} 110 310 0 0 0.2 0.2 {}
C {capa.sym} 40 440 0 0 {name=C2 value="'8f*cscale'" m=1}
C {lab_pin.sym} 40 410 0 1 {name=l33 lab=b0}
C {lab_pin.sym} 40 470 0 1 {name=l34 lab=sp}
T {bit 0 cap: as C1} 60 430 0 0 0.2 0.2 {}
C {res.sym} 560 200 0 0 {name=R4 value="'1meg*rscale'" m=1}
C {lab_pin.sym} 560 170 0 1 {name=l35 lab=a0}
C {lab_pin.sym} 560 230 0 1 {name=l36 lab=sp}
T {keeper: DC path for an off cap node} 580 190 0 0 0.2 0.2 {}
C {res.sym} 560 440 0 0 {name=R5 value="'1meg*rscale'" m=1}
C {lab_pin.sym} 560 410 0 1 {name=l37 lab=b0}
C {lab_pin.sym} 560 470 0 1 {name=l38 lab=sn}
T {keeper: DC path for an off cap node} 580 430 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 700 80 0 0 {name=N7 nfin=24 nf=1}
C {lab_pin.sym} 680 80 0 0 {name=l39 lab=code1}
C {lab_pin.sym} 720 50 0 1 {name=l40 lab=sp}
C {lab_pin.sym} 720 80 0 1 {name=l41 lab=vss}
C {lab_pin.sym} 720 110 0 1 {name=l42 lab=a1}
T {bit 1 switch: 24 fins, about 262 ohm, 4 ps with its cap} 810 70 0 0 0.2 0.2 {}
C {capa.sym} 740 200 0 0 {name=C3 value="'16f*cscale'" m=1}
C {lab_pin.sym} 740 170 0 1 {name=l43 lab=a1}
C {lab_pin.sym} 740 230 0 1 {name=l44 lab=sn}
T {bit 1 cap: binary weight} 760 190 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 700 320 0 0 {name=N8 nfin=24 nf=1}
C {lab_pin.sym} 680 320 0 0 {name=l45 lab=code1}
C {lab_pin.sym} 720 290 0 1 {name=l46 lab=sn}
C {lab_pin.sym} 720 320 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 720 350 0 1 {name=l48 lab=b1}
T {bit 1 switch: mirror of N7} 810 310 0 0 0.2 0.2 {}
C {capa.sym} 740 440 0 0 {name=C4 value="'16f*cscale'" m=1}
C {lab_pin.sym} 740 410 0 1 {name=l49 lab=b1}
C {lab_pin.sym} 740 470 0 1 {name=l50 lab=sp}
T {bit 1 cap: as C3} 760 430 0 0 0.2 0.2 {}
C {res.sym} 1260 200 0 0 {name=R6 value="'1meg*rscale'" m=1}
C {lab_pin.sym} 1260 170 0 1 {name=l51 lab=a1}
C {lab_pin.sym} 1260 230 0 1 {name=l52 lab=sp}
T {keeper: DC path for an off cap node} 1280 190 0 0 0.2 0.2 {}
C {res.sym} 1260 440 0 0 {name=R7 value="'1meg*rscale'" m=1}
C {lab_pin.sym} 1260 410 0 1 {name=l53 lab=b1}
C {lab_pin.sym} 1260 470 0 1 {name=l54 lab=sn}
T {keeper: DC path for an off cap node} 1280 430 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 1400 80 0 0 {name=N9 nfin=48 nf=1}
C {lab_pin.sym} 1380 80 0 0 {name=l55 lab=code2}
C {lab_pin.sym} 1420 50 0 1 {name=l56 lab=sp}
C {lab_pin.sym} 1420 80 0 1 {name=l57 lab=vss}
C {lab_pin.sym} 1420 110 0 1 {name=l58 lab=a2}
T {bit 2 switch: 48 fins, about 131 ohm, 4 ps with its cap} 1510 70 0 0 0.2 0.2 {}
C {capa.sym} 1440 200 0 0 {name=C5 value="'32f*cscale'" m=1}
C {lab_pin.sym} 1440 170 0 1 {name=l59 lab=a2}
C {lab_pin.sym} 1440 230 0 1 {name=l60 lab=sn}
T {bit 2 cap: binary weight} 1460 190 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 1400 320 0 0 {name=N10 nfin=48 nf=1}
C {lab_pin.sym} 1380 320 0 0 {name=l61 lab=code2}
C {lab_pin.sym} 1420 290 0 1 {name=l62 lab=sn}
C {lab_pin.sym} 1420 320 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 1420 350 0 1 {name=l64 lab=b2}
T {bit 2 switch: mirror of N9} 1510 310 0 0 0.2 0.2 {}
C {capa.sym} 1440 440 0 0 {name=C6 value="'32f*cscale'" m=1}
C {lab_pin.sym} 1440 410 0 1 {name=l65 lab=b2}
C {lab_pin.sym} 1440 470 0 1 {name=l66 lab=sp}
T {bit 2 cap: as C5} 1460 430 0 0 0.2 0.2 {}
C {res.sym} 1960 200 0 0 {name=R8 value="'1meg*rscale'" m=1}
C {lab_pin.sym} 1960 170 0 1 {name=l67 lab=a2}
C {lab_pin.sym} 1960 230 0 1 {name=l68 lab=sp}
T {keeper: DC path for an off cap node} 1980 190 0 0 0.2 0.2 {}
C {res.sym} 1960 440 0 0 {name=R9 value="'1meg*rscale'" m=1}
C {lab_pin.sym} 1960 410 0 1 {name=l69 lab=b2}
C {lab_pin.sym} 1960 470 0 1 {name=l70 lab=sn}
T {keeper: DC path for an off cap node} 1980 430 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 2100 80 0 0 {name=N11 nfin=96 nf=1}
C {lab_pin.sym} 2080 80 0 0 {name=l71 lab=code3}
C {lab_pin.sym} 2120 50 0 1 {name=l72 lab=sp}
C {lab_pin.sym} 2120 80 0 1 {name=l73 lab=vss}
C {lab_pin.sym} 2120 110 0 1 {name=l74 lab=a3}
T {bit 3 switch: 96 fins, about 65 ohm, 4 ps with its cap} 2210 70 0 0 0.2 0.2 {}
C {capa.sym} 2140 200 0 0 {name=C7 value="'64f*cscale'" m=1}
C {lab_pin.sym} 2140 170 0 1 {name=l75 lab=a3}
C {lab_pin.sym} 2140 230 0 1 {name=l76 lab=sn}
T {bit 3 cap: binary weight, code 15 puts the zero near 1.1 GHz} 2160 190 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 2100 320 0 0 {name=N12 nfin=96 nf=1}
C {lab_pin.sym} 2080 320 0 0 {name=l77 lab=code3}
C {lab_pin.sym} 2120 290 0 1 {name=l78 lab=sn}
C {lab_pin.sym} 2120 320 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 2120 350 0 1 {name=l80 lab=b3}
T {bit 3 switch: mirror of N11} 2210 310 0 0 0.2 0.2 {}
C {capa.sym} 2140 440 0 0 {name=C8 value="'64f*cscale'" m=1}
C {lab_pin.sym} 2140 410 0 1 {name=l81 lab=b3}
C {lab_pin.sym} 2140 470 0 1 {name=l82 lab=sp}
T {bit 3 cap: as C7} 2160 430 0 0 0.2 0.2 {}
C {res.sym} 2660 200 0 0 {name=R10 value="'1meg*rscale'" m=1}
C {lab_pin.sym} 2660 170 0 1 {name=l83 lab=a3}
C {lab_pin.sym} 2660 230 0 1 {name=l84 lab=sp}
T {keeper: DC path for an off cap node} 2680 190 0 0 0.2 0.2 {}
C {res.sym} 2660 440 0 0 {name=R11 value="'1meg*rscale'" m=1}
C {lab_pin.sym} 2660 410 0 1 {name=l85 lab=b3}
C {lab_pin.sym} 2660 470 0 1 {name=l86 lab=sn}
T {keeper: DC path for an off cap node} 2680 430 0 0 0.2 0.2 {}
T {boost caps: each bit is two branches, switch then cap, mirrored between sp and sn.
The 1 Mohm across each switch holds an off cap node at its source voltage, without it the operating point needs transient stepping.} 0 620 0 0 0.2 0.2 {}
C {capa.sym} 2800 -420 0 0 {name=C9 value="'0.15f*wscale'" m=1}
C {lab_pin.sym} 2800 -450 0 1 {name=l87 lab=sp}
C {lab_pin.sym} 2800 -390 0 1 {name=l88 lab=vss}
C {capa.sym} 2880 -420 0 0 {name=C10 value="'0.15f*wscale'" m=1}
C {lab_pin.sym} 2880 -450 0 1 {name=l89 lab=sn}
C {lab_pin.sym} 2880 -390 0 1 {name=l90 lab=vss}
C {capa.sym} 2960 -420 0 0 {name=C11 value="'0.15f*wscale'" m=1}
C {lab_pin.sym} 2960 -450 0 1 {name=l91 lab=a0}
C {lab_pin.sym} 2960 -390 0 1 {name=l92 lab=vss}
C {capa.sym} 3040 -420 0 0 {name=C12 value="'0.15f*wscale'" m=1}
C {lab_pin.sym} 3040 -450 0 1 {name=l93 lab=a1}
C {lab_pin.sym} 3040 -390 0 1 {name=l94 lab=vss}
C {capa.sym} 3120 -420 0 0 {name=C13 value="'0.15f*wscale'" m=1}
C {lab_pin.sym} 3120 -450 0 1 {name=l95 lab=a2}
C {lab_pin.sym} 3120 -390 0 1 {name=l96 lab=vss}
C {capa.sym} 3200 -420 0 0 {name=C14 value="'0.15f*wscale'" m=1}
C {lab_pin.sym} 3200 -450 0 1 {name=l97 lab=a3}
C {lab_pin.sym} 3200 -390 0 1 {name=l98 lab=vss}
C {capa.sym} 3280 -420 0 0 {name=C15 value="'0.15f*wscale'" m=1}
C {lab_pin.sym} 3280 -450 0 1 {name=l99 lab=b0}
C {lab_pin.sym} 3280 -390 0 1 {name=l100 lab=vss}
C {capa.sym} 3360 -420 0 0 {name=C16 value="'0.15f*wscale'" m=1}
C {lab_pin.sym} 3360 -450 0 1 {name=l101 lab=b1}
C {lab_pin.sym} 3360 -390 0 1 {name=l102 lab=vss}
C {capa.sym} 3440 -420 0 0 {name=C17 value="'0.15f*wscale'" m=1}
C {lab_pin.sym} 3440 -450 0 1 {name=l103 lab=b2}
C {lab_pin.sym} 3440 -390 0 1 {name=l104 lab=vss}
C {capa.sym} 3520 -420 0 0 {name=C18 value="'0.15f*wscale'" m=1}
C {lab_pin.sym} 3520 -450 0 1 {name=l105 lab=b3}
C {lab_pin.sym} 3520 -390 0 1 {name=l106 lab=vss}
T {wire: 0.15 fF on every local net} 2800 -480 0 0 0.2 0.2 {}
