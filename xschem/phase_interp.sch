v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {phase_interp: 7-bit phase interpolator, two mixing halves for ckp and ckn} 0 -260 0 0 0.4 0.4 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=ckq0}
C {ipin.sym} -400 30 0 0 {name=p2 lab=ckq90}
C {ipin.sym} -400 60 0 0 {name=p3 lab=ckq180}
C {ipin.sym} -400 90 0 0 {name=p4 lab=ckq270}
C {ipin.sym} -400 120 0 0 {name=p5 lab=code6}
C {ipin.sym} -400 150 0 0 {name=p6 lab=code5}
C {ipin.sym} -400 180 0 0 {name=p7 lab=code4}
C {ipin.sym} -400 210 0 0 {name=p8 lab=code3}
C {ipin.sym} -400 240 0 0 {name=p9 lab=code2}
C {ipin.sym} -400 270 0 0 {name=p10 lab=code1}
C {ipin.sym} -400 300 0 0 {name=p11 lab=code0}
C {ipin.sym} -400 330 0 0 {name=p12 lab=select_i}
C {opin.sym} -250 360 0 0 {name=p13 lab=ckp}
C {opin.sym} -250 390 0 0 {name=p14 lab=ckn}
C {iopin.sym} -250 420 0 0 {name=p15 lab=vdd}
C {iopin.sym} -250 450 0 0 {name=p16 lab=vss}
T {code complements} 140 -100 0 0 0.25 0.25 {}
C {pi_inv1.sym} 200 0 0 0 {name=xcode_b[6:0]}
C {lab_pin.sym} 160 0 0 0 {name=l1 lab=code6,code5,code4,code3,code2,code1,code0}
C {lab_pin.sym} 240 0 0 1 {name=l2 lab=code6_b,code5_b,code4_b,code3_b,code2_b,code1_b,code0_b}
C {lab_pin.sym} 200 -30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 200 30 0 1 {name=l4 lab=vss}
T {quadrant selects: select_i comes retimed from the bank as code6 xor code5} 840 -100 0 0 0.25 0.25 {}
C {capa.sym} 900 0 0 0 {name=CFILTERI value="'8f*cscale'" m=1}
C {lab_pin.sym} 900 -30 0 1 {name=l5 lab=select_i}
C {lab_pin.sym} 900 30 0 1 {name=l6 lab=vss}
T {paces the in-phase swap with the unit selects} 840 50 0 0 0.2 0.2 {}
C {pi_inv1.sym} 1300 0 0 0 {name=xselect_b}
C {lab_pin.sym} 1260 0 0 0 {name=l7 lab=select_i}
C {lab_pin.sym} 1340 0 0 1 {name=l8 lab=select_i_b}
C {lab_pin.sym} 1300 -30 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 1300 30 0 1 {name=l10 lab=vss}
T {decoder: unit k is on the quadrature bus when (k < code[4:0]) xor code5} 140 300 0 0 0.25 0.25 {}
C {pi_decoder.sym} 300 600 0 0 {name=xdecoder}
C {lab_pin.sym} 240 440 0 0 {name=l11 lab=code5}
C {lab_pin.sym} 240 460 0 0 {name=l12 lab=code5_b}
C {lab_pin.sym} 240 480 0 0 {name=l13 lab=code4}
C {lab_pin.sym} 240 500 0 0 {name=l14 lab=code4_b}
C {lab_pin.sym} 240 520 0 0 {name=l15 lab=code3}
C {lab_pin.sym} 240 540 0 0 {name=l16 lab=code3_b}
C {lab_pin.sym} 240 560 0 0 {name=l17 lab=code2}
C {lab_pin.sym} 240 580 0 0 {name=l18 lab=code1}
C {lab_pin.sym} 240 600 0 0 {name=l19 lab=code0}
C {lab_pin.sym} 360 440 0 1 {name=l20 lab=column7}
C {lab_pin.sym} 360 460 0 1 {name=l21 lab=column6}
C {lab_pin.sym} 360 480 0 1 {name=l22 lab=column5}
C {lab_pin.sym} 360 500 0 1 {name=l23 lab=column4}
C {lab_pin.sym} 360 520 0 1 {name=l24 lab=column3}
C {lab_pin.sym} 360 540 0 1 {name=l25 lab=column2}
C {lab_pin.sym} 360 560 0 1 {name=l26 lab=column1}
C {lab_pin.sym} 360 580 0 1 {name=l27 lab=column0}
C {lab_pin.sym} 360 600 0 1 {name=l28 lab=row_equal3}
C {lab_pin.sym} 360 620 0 1 {name=l29 lab=row_equal2}
C {lab_pin.sym} 360 640 0 1 {name=l30 lab=row_equal1}
C {lab_pin.sym} 360 660 0 1 {name=l31 lab=row_equal0}
C {lab_pin.sym} 360 680 0 1 {name=l32 lab=row_above3}
C {lab_pin.sym} 360 700 0 1 {name=l33 lab=row_above2}
C {lab_pin.sym} 360 720 0 1 {name=l34 lab=row_above1}
C {lab_pin.sym} 360 740 0 1 {name=l35 lab=row_above0}
C {lab_pin.sym} 300 420 0 1 {name=l36 lab=vdd}
C {lab_pin.sym} 300 780 0 1 {name=l37 lab=vss}
T {unit selects, a row of eight units to each row line, columns 7 to 0} 1000 300 0 0 0.25 0.25 {}
C {pi_unit_select.sym} 1100 440 0 0 {name=xrow3[7:0]}
C {lab_pin.sym} 1050 420 0 0 {name=l38 lab=row_equal3}
C {lab_pin.sym} 1050 440 0 0 {name=l39 lab=column7,column6,column5,column4,column3,column2,column1,column0}
C {lab_pin.sym} 1050 460 0 0 {name=l40 lab=row_above3}
C {lab_pin.sym} 1150 430 0 1 {name=l41 lab=unit_b31,unit_b30,unit_b29,unit_b28,unit_b27,unit_b26,unit_b25,unit_b24}
C {lab_pin.sym} 1150 450 0 1 {name=l42 lab=unit31,unit30,unit29,unit28,unit27,unit26,unit25,unit24}
C {lab_pin.sym} 1100 400 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 1100 480 0 1 {name=l44 lab=vss}
C {pi_unit_select.sym} 1100 580 0 0 {name=xrow2[7:0]}
C {lab_pin.sym} 1050 560 0 0 {name=l45 lab=row_equal2}
C {lab_pin.sym} 1050 580 0 0 {name=l46 lab=column7,column6,column5,column4,column3,column2,column1,column0}
C {lab_pin.sym} 1050 600 0 0 {name=l47 lab=row_above2}
C {lab_pin.sym} 1150 570 0 1 {name=l48 lab=unit_b23,unit_b22,unit_b21,unit_b20,unit_b19,unit_b18,unit_b17,unit_b16}
C {lab_pin.sym} 1150 590 0 1 {name=l49 lab=unit23,unit22,unit21,unit20,unit19,unit18,unit17,unit16}
C {lab_pin.sym} 1100 540 0 1 {name=l50 lab=vdd}
C {lab_pin.sym} 1100 620 0 1 {name=l51 lab=vss}
C {pi_unit_select.sym} 1100 720 0 0 {name=xrow1[7:0]}
C {lab_pin.sym} 1050 700 0 0 {name=l52 lab=row_equal1}
C {lab_pin.sym} 1050 720 0 0 {name=l53 lab=column7,column6,column5,column4,column3,column2,column1,column0}
C {lab_pin.sym} 1050 740 0 0 {name=l54 lab=row_above1}
C {lab_pin.sym} 1150 710 0 1 {name=l55 lab=unit_b15,unit_b14,unit_b13,unit_b12,unit_b11,unit_b10,unit_b9,unit_b8}
C {lab_pin.sym} 1150 730 0 1 {name=l56 lab=unit15,unit14,unit13,unit12,unit11,unit10,unit9,unit8}
C {lab_pin.sym} 1100 680 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 1100 760 0 1 {name=l58 lab=vss}
C {pi_unit_select.sym} 1100 860 0 0 {name=xrow0[7:0]}
C {lab_pin.sym} 1050 840 0 0 {name=l59 lab=row_equal0}
C {lab_pin.sym} 1050 860 0 0 {name=l60 lab=column7,column6,column5,column4,column3,column2,column1,column0}
C {lab_pin.sym} 1050 880 0 0 {name=l61 lab=row_above0}
C {lab_pin.sym} 1150 850 0 1 {name=l62 lab=unit_b7,unit_b6,unit_b5,unit_b4,unit_b3,unit_b2,unit_b1,unit_b0}
C {lab_pin.sym} 1150 870 0 1 {name=l63 lab=unit7,unit6,unit5,unit4,unit3,unit2,unit1,unit0}
C {lab_pin.sym} 1100 820 0 1 {name=l64 lab=vdd}
C {lab_pin.sym} 1100 900 0 1 {name=l65 lab=vss}
T {ckp half: ckq0 and ckq180 on the in-phase bus, ckq90 and ckq270 on the quadrature bus} 140 1100 0 0 0.25 0.25 {}
C {pi_bus_driver.sym} 200 1300 0 0 {name=xbus_p[3:0]}
C {lab_pin.sym} 160 1280 0 0 {name=l66 lab=ckq0,ckq180,ckq90,ckq270}
C {lab_pin.sym} 160 1300 0 0 {name=l67 lab=select_i_b,select_i,code6_b,code6}
C {lab_pin.sym} 160 1320 0 0 {name=l68 lab=select_i,select_i_b,code6,code6_b}
C {lab_pin.sym} 240 1300 0 1 {name=l69 lab=inphase_p,inphase_p,quadrature_p,quadrature_p}
C {lab_pin.sym} 200 1260 0 1 {name=l70 lab=vdd}
C {lab_pin.sym} 200 1340 0 1 {name=l71 lab=vss}
C {pi_mix_unit.sym} 700 1300 0 0 {name=xmix_p[27:0]}
C {lab_pin.sym} 650 1270 0 0 {name=l72 lab=inphase_p}
C {lab_pin.sym} 650 1290 0 0 {name=l73 lab=quadrature_p}
C {lab_pin.sym} 650 1310 0 0 {name=l74 lab=unit27,unit26,unit25,unit24,unit23,unit22,unit21,unit20,unit19,unit18,unit17,unit16,unit15,unit14,unit13,unit12,unit11,unit10,unit9,unit8,unit7,unit6,unit5,unit4,unit3,unit2,unit1,unit0}
C {lab_pin.sym} 650 1330 0 0 {name=l75 lab=unit_b27,unit_b26,unit_b25,unit_b24,unit_b23,unit_b22,unit_b21,unit_b20,unit_b19,unit_b18,unit_b17,unit_b16,unit_b15,unit_b14,unit_b13,unit_b12,unit_b11,unit_b10,unit_b9,unit_b8,unit_b7,unit_b6,unit_b5,unit_b4,unit_b3,unit_b2,unit_b1,unit_b0}
C {lab_pin.sym} 750 1300 0 1 {name=l76 lab=mix_p}
C {lab_pin.sym} 700 1250 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 700 1350 0 1 {name=l78 lab=vss}
C {pi_mix_unit2.sym} 1200 1300 0 0 {name=xmix2_p[31:28]}
C {lab_pin.sym} 1150 1270 0 0 {name=l79 lab=inphase_p}
C {lab_pin.sym} 1150 1290 0 0 {name=l80 lab=quadrature_p}
C {lab_pin.sym} 1150 1310 0 0 {name=l81 lab=unit31,unit30,unit29,unit28}
C {lab_pin.sym} 1150 1330 0 0 {name=l82 lab=unit_b31,unit_b30,unit_b29,unit_b28}
C {lab_pin.sym} 1250 1300 0 1 {name=l83 lab=mix_p}
C {lab_pin.sym} 1200 1250 0 1 {name=l84 lab=vdd}
C {lab_pin.sym} 1200 1350 0 1 {name=l85 lab=vss}
C {pi_output.sym} 1600 1300 0 0 {name=xout_p}
C {lab_pin.sym} 1560 1300 0 0 {name=l86 lab=mix_p}
C {lab_pin.sym} 1640 1300 0 1 {name=l87 lab=ckp}
C {lab_pin.sym} 1600 1270 0 1 {name=l88 lab=vdd}
C {lab_pin.sym} 1600 1330 0 1 {name=l89 lab=vss}
T {ckn half: the same with the opposite phases} 140 1500 0 0 0.25 0.25 {}
C {pi_bus_driver.sym} 200 1700 0 0 {name=xbus_n[3:0]}
C {lab_pin.sym} 160 1680 0 0 {name=l90 lab=ckq180,ckq0,ckq270,ckq90}
C {lab_pin.sym} 160 1700 0 0 {name=l91 lab=select_i_b,select_i,code6_b,code6}
C {lab_pin.sym} 160 1720 0 0 {name=l92 lab=select_i,select_i_b,code6,code6_b}
C {lab_pin.sym} 240 1700 0 1 {name=l93 lab=inphase_n,inphase_n,quadrature_n,quadrature_n}
C {lab_pin.sym} 200 1660 0 1 {name=l94 lab=vdd}
C {lab_pin.sym} 200 1740 0 1 {name=l95 lab=vss}
C {pi_mix_unit.sym} 700 1700 0 0 {name=xmix_n[27:0]}
C {lab_pin.sym} 650 1670 0 0 {name=l96 lab=inphase_n}
C {lab_pin.sym} 650 1690 0 0 {name=l97 lab=quadrature_n}
C {lab_pin.sym} 650 1710 0 0 {name=l98 lab=unit27,unit26,unit25,unit24,unit23,unit22,unit21,unit20,unit19,unit18,unit17,unit16,unit15,unit14,unit13,unit12,unit11,unit10,unit9,unit8,unit7,unit6,unit5,unit4,unit3,unit2,unit1,unit0}
C {lab_pin.sym} 650 1730 0 0 {name=l99 lab=unit_b27,unit_b26,unit_b25,unit_b24,unit_b23,unit_b22,unit_b21,unit_b20,unit_b19,unit_b18,unit_b17,unit_b16,unit_b15,unit_b14,unit_b13,unit_b12,unit_b11,unit_b10,unit_b9,unit_b8,unit_b7,unit_b6,unit_b5,unit_b4,unit_b3,unit_b2,unit_b1,unit_b0}
C {lab_pin.sym} 750 1700 0 1 {name=l100 lab=mix_n}
C {lab_pin.sym} 700 1650 0 1 {name=l101 lab=vdd}
C {lab_pin.sym} 700 1750 0 1 {name=l102 lab=vss}
C {pi_mix_unit2.sym} 1200 1700 0 0 {name=xmix2_n[31:28]}
C {lab_pin.sym} 1150 1670 0 0 {name=l103 lab=inphase_n}
C {lab_pin.sym} 1150 1690 0 0 {name=l104 lab=quadrature_n}
C {lab_pin.sym} 1150 1710 0 0 {name=l105 lab=unit31,unit30,unit29,unit28}
C {lab_pin.sym} 1150 1730 0 0 {name=l106 lab=unit_b31,unit_b30,unit_b29,unit_b28}
C {lab_pin.sym} 1250 1700 0 1 {name=l107 lab=mix_n}
C {lab_pin.sym} 1200 1650 0 1 {name=l108 lab=vdd}
C {lab_pin.sym} 1200 1750 0 1 {name=l109 lab=vss}
C {pi_output.sym} 1600 1700 0 0 {name=xout_n}
C {lab_pin.sym} 1560 1700 0 0 {name=l110 lab=mix_n}
C {lab_pin.sym} 1640 1700 0 1 {name=l111 lab=ckn}
C {lab_pin.sym} 1600 1670 0 1 {name=l112 lab=vdd}
C {lab_pin.sym} 1600 1730 0 1 {name=l113 lab=vss}
T {With 32 equal units the last eight steps of every quadrant were 0.7 to 0.9 ps against 1.4 ps for
the others, which bowed the transfer by 3 to 4 ps. Doubling the last four brings the steps to 0.9
to 1.8 ps and the bow under 2 ps. The mixing cap follows the total weight, so the ramp keeps its slew.} 640 1860 0 0 0.25 0.25 {}
T {wire load: 0.15 fF on every local net, 0.5 fF on the decoder lines, 1 fF on the phase buses and mixing nodes} 140 2040 0 0 0.25 0.25 {}
C {capa.sym} 200 2160 0 0 {name=Ccode_b[6:0] value="'0.5f*wscale'" m=1}
C {lab_pin.sym} 200 2130 0 1 {name=l114 lab=code6_b,code5_b,code4_b,code3_b,code2_b,code1_b,code0_b}
C {lab_pin.sym} 200 2190 0 1 {name=l115 lab=vss}
C {capa.sym} 400 2160 0 0 {name=Cselect value="'0.5f*wscale'" m=1}
C {lab_pin.sym} 400 2130 0 1 {name=l116 lab=select_i}
C {lab_pin.sym} 400 2190 0 1 {name=l117 lab=vss}
C {capa.sym} 600 2160 0 0 {name=Cselect_b value="'0.5f*wscale'" m=1}
C {lab_pin.sym} 600 2130 0 1 {name=l118 lab=select_i_b}
C {lab_pin.sym} 600 2190 0 1 {name=l119 lab=vss}
C {capa.sym} 800 2160 0 0 {name=Ccolumn[7:0] value="'0.5f*wscale'" m=1}
C {lab_pin.sym} 800 2130 0 1 {name=l120 lab=column7,column6,column5,column4,column3,column2,column1,column0}
C {lab_pin.sym} 800 2190 0 1 {name=l121 lab=vss}
C {capa.sym} 1000 2160 0 0 {name=Crow_equal[3:0] value="'0.5f*wscale'" m=1}
C {lab_pin.sym} 1000 2130 0 1 {name=l122 lab=row_equal3,row_equal2,row_equal1,row_equal0}
C {lab_pin.sym} 1000 2190 0 1 {name=l123 lab=vss}
C {capa.sym} 1200 2160 0 0 {name=Crow_above[3:0] value="'0.5f*wscale'" m=1}
C {lab_pin.sym} 1200 2130 0 1 {name=l124 lab=row_above3,row_above2,row_above1,row_above0}
C {lab_pin.sym} 1200 2190 0 1 {name=l125 lab=vss}
C {capa.sym} 200 2360 0 0 {name=Cunit_b[31:0] value="'0.15f*wscale'" m=1}
C {lab_pin.sym} 200 2330 0 1 {name=l126 lab=unit_b31,unit_b30,unit_b29,unit_b28,unit_b27,unit_b26,unit_b25,unit_b24,unit_b23,unit_b22,unit_b21,unit_b20,unit_b19,unit_b18,unit_b17,unit_b16,unit_b15,unit_b14,unit_b13,unit_b12,unit_b11,unit_b10,unit_b9,unit_b8,unit_b7,unit_b6,unit_b5,unit_b4,unit_b3,unit_b2,unit_b1,unit_b0}
C {lab_pin.sym} 200 2390 0 1 {name=l127 lab=vss}
C {capa.sym} 400 2360 0 0 {name=Cunit[31:0] value="'0.15f*wscale'" m=1}
C {lab_pin.sym} 400 2330 0 1 {name=l128 lab=unit31,unit30,unit29,unit28,unit27,unit26,unit25,unit24,unit23,unit22,unit21,unit20,unit19,unit18,unit17,unit16,unit15,unit14,unit13,unit12,unit11,unit10,unit9,unit8,unit7,unit6,unit5,unit4,unit3,unit2,unit1,unit0}
C {lab_pin.sym} 400 2390 0 1 {name=l129 lab=vss}
C {capa.sym} 600 2360 0 0 {name=Cbus_p[1:0] value="'1f*wscale'" m=1}
C {lab_pin.sym} 600 2330 0 1 {name=l130 lab=inphase_p,quadrature_p}
C {lab_pin.sym} 600 2390 0 1 {name=l131 lab=vss}
C {capa.sym} 800 2360 0 0 {name=Cbus_n[1:0] value="'1f*wscale'" m=1}
C {lab_pin.sym} 800 2330 0 1 {name=l132 lab=inphase_n,quadrature_n}
C {lab_pin.sym} 800 2390 0 1 {name=l133 lab=vss}
C {capa.sym} 1000 2360 0 0 {name=Cmix_p value="'1f*wscale'" m=1}
C {lab_pin.sym} 1000 2330 0 1 {name=l134 lab=mix_p}
C {lab_pin.sym} 1000 2390 0 1 {name=l135 lab=vss}
C {capa.sym} 1200 2360 0 0 {name=Cmix_n value="'1f*wscale'" m=1}
C {lab_pin.sym} 1200 2330 0 1 {name=l136 lab=mix_n}
C {lab_pin.sym} 1200 2390 0 1 {name=l137 lab=vss}
