v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pi_decoder: column lines and row decode of the unit selects} 0 -260 0 0 0.4 0.4 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=code5}
C {ipin.sym} -400 30 0 0 {name=p2 lab=code5_b}
C {ipin.sym} -400 60 0 0 {name=p3 lab=code4}
C {ipin.sym} -400 90 0 0 {name=p4 lab=code4_b}
C {ipin.sym} -400 120 0 0 {name=p5 lab=code3}
C {ipin.sym} -400 150 0 0 {name=p6 lab=code3_b}
C {ipin.sym} -400 180 0 0 {name=p7 lab=code2}
C {ipin.sym} -400 210 0 0 {name=p8 lab=code1}
C {ipin.sym} -400 240 0 0 {name=p9 lab=code0}
C {opin.sym} -250 270 0 0 {name=p10 lab=column7}
C {opin.sym} -250 300 0 0 {name=p11 lab=column6}
C {opin.sym} -250 330 0 0 {name=p12 lab=column5}
C {opin.sym} -250 360 0 0 {name=p13 lab=column4}
C {opin.sym} -250 390 0 0 {name=p14 lab=column3}
C {opin.sym} -250 420 0 0 {name=p15 lab=column2}
C {opin.sym} -250 450 0 0 {name=p16 lab=column1}
C {opin.sym} -250 480 0 0 {name=p17 lab=column0}
C {opin.sym} -250 510 0 0 {name=p18 lab=row_equal3}
C {opin.sym} -250 540 0 0 {name=p19 lab=row_equal2}
C {opin.sym} -250 570 0 0 {name=p20 lab=row_equal1}
C {opin.sym} -250 600 0 0 {name=p21 lab=row_equal0}
C {opin.sym} -250 630 0 0 {name=p22 lab=row_above3}
C {opin.sym} -250 660 0 0 {name=p23 lab=row_above2}
C {opin.sym} -250 690 0 0 {name=p24 lab=row_above1}
C {opin.sym} -250 720 0 0 {name=p25 lab=row_above0}
C {iopin.sym} -250 750 0 0 {name=p26 lab=vdd}
C {iopin.sym} -250 780 0 0 {name=p27 lab=vss}
T {column thermometer of code[2:0], complemented: column_lt_b[c] is low when c < code[2:0]} 100 -120 0 0 0.25 0.25 {}
C {pi_nor3.sym} 200 0 0 0 {name=xlt0}
C {lab_pin.sym} 160 -20 0 0 {name=l1 lab=code2}
C {lab_pin.sym} 160 0 0 0 {name=l2 lab=code1}
C {lab_pin.sym} 160 20 0 0 {name=l3 lab=code0}
C {lab_pin.sym} 240 0 0 1 {name=l4 lab=column_lt_b0}
C {lab_pin.sym} 200 -40 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 200 40 0 1 {name=l6 lab=vss}
C {pi_nor2.sym} 500 0 0 0 {name=xlt1}
C {lab_pin.sym} 460 -10 0 0 {name=l7 lab=code2}
C {lab_pin.sym} 460 10 0 0 {name=l8 lab=code1}
C {lab_pin.sym} 540 0 0 1 {name=l9 lab=column_lt_b1}
C {lab_pin.sym} 500 -30 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} 500 30 0 1 {name=l11 lab=vss}
C {pi_aoi21.sym} 800 0 0 0 {name=xlt2}
C {lab_pin.sym} 760 -20 0 0 {name=l12 lab=code1}
C {lab_pin.sym} 760 0 0 0 {name=l13 lab=code0}
C {lab_pin.sym} 760 20 0 0 {name=l14 lab=code2}
C {lab_pin.sym} 840 0 0 1 {name=l15 lab=column_lt_b2}
C {lab_pin.sym} 800 -40 0 1 {name=l16 lab=vdd}
C {lab_pin.sym} 800 40 0 1 {name=l17 lab=vss}
C {pi_inv1.sym} 1100 0 0 0 {name=xlt3}
C {lab_pin.sym} 1060 0 0 0 {name=l18 lab=code2}
C {lab_pin.sym} 1140 0 0 1 {name=l19 lab=column_lt_b3}
C {lab_pin.sym} 1100 -30 0 1 {name=l20 lab=vdd}
C {lab_pin.sym} 1100 30 0 1 {name=l21 lab=vss}
C {pi_oai21.sym} 1400 0 0 0 {name=xlt4}
C {lab_pin.sym} 1360 -20 0 0 {name=l22 lab=code1}
C {lab_pin.sym} 1360 0 0 0 {name=l23 lab=code0}
C {lab_pin.sym} 1360 20 0 0 {name=l24 lab=code2}
C {lab_pin.sym} 1440 0 0 1 {name=l25 lab=column_lt_b4}
C {lab_pin.sym} 1400 -40 0 1 {name=l26 lab=vdd}
C {lab_pin.sym} 1400 40 0 1 {name=l27 lab=vss}
C {pi_nand2.sym} 1700 0 0 0 {name=xlt5}
C {lab_pin.sym} 1660 -10 0 0 {name=l28 lab=code2}
C {lab_pin.sym} 1660 10 0 0 {name=l29 lab=code1}
C {lab_pin.sym} 1740 0 0 1 {name=l30 lab=column_lt_b5}
C {lab_pin.sym} 1700 -30 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 1700 30 0 1 {name=l32 lab=vss}
C {pi_nand3.sym} 2000 0 0 0 {name=xlt6}
C {lab_pin.sym} 1960 -20 0 0 {name=l33 lab=code2}
C {lab_pin.sym} 1960 0 0 0 {name=l34 lab=code1}
C {lab_pin.sym} 1960 20 0 0 {name=l35 lab=code0}
C {lab_pin.sym} 2040 0 0 1 {name=l36 lab=column_lt_b6}
C {lab_pin.sym} 2000 -40 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 2000 40 0 1 {name=l38 lab=vss}
T {column thermometer true} 100 180 0 0 0.25 0.25 {}
C {pi_inv1.sym} 200 300 0 0 {name=xlt[6:0]}
C {lab_pin.sym} 160 300 0 0 {name=l39 lab=column_lt_b6,column_lt_b5,column_lt_b4,column_lt_b3,column_lt_b2,column_lt_b1,column_lt_b0}
C {lab_pin.sym} 240 300 0 1 {name=l40 lab=column_lt6,column_lt5,column_lt4,column_lt3,column_lt2,column_lt1,column_lt0}
C {lab_pin.sym} 200 270 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 200 330 0 1 {name=l42 lab=vss}
T {odd quadrants count down: each column line is the thermometer xor code5} 100 480 0 0 0.25 0.25 {}
C {pi_mux.sym} 200 600 0 0 {name=xcolumn[6:0]}
C {lab_pin.sym} 160 570 0 0 {name=l43 lab=column_lt6,column_lt5,column_lt4,column_lt3,column_lt2,column_lt1,column_lt0}
C {lab_pin.sym} 160 590 0 0 {name=l44 lab=column_lt_b6,column_lt_b5,column_lt_b4,column_lt_b3,column_lt_b2,column_lt_b1,column_lt_b0}
C {lab_pin.sym} 160 610 0 0 {name=l45 lab=code5}
C {lab_pin.sym} 160 630 0 0 {name=l46 lab=code5_b}
C {lab_pin.sym} 240 600 0 1 {name=l47 lab=column6,column5,column4,column3,column2,column1,column0}
C {lab_pin.sym} 200 550 0 1 {name=l48 lab=vdd}
C {lab_pin.sym} 200 650 0 1 {name=l49 lab=vss}
C {pi_inv1.sym} 1400 600 0 0 {name=xcolumn7}
C {lab_pin.sym} 1360 600 0 0 {name=l50 lab=code5_b}
C {lab_pin.sym} 1440 600 0 1 {name=l51 lab=column7}
C {lab_pin.sym} 1400 570 0 1 {name=l52 lab=vdd}
C {lab_pin.sym} 1400 630 0 1 {name=l53 lab=vss}
T {the last column line is code5 itself} 1340 650 0 0 0.2 0.2 {}
T {row decode of code[4:3], row equal} 100 780 0 0 0.25 0.25 {}
C {pi_nor2.sym} 200 900 0 0 {name=xrow[3:0]}
C {lab_pin.sym} 160 890 0 0 {name=l54 lab=code4_b,code4_b,code4,code4}
C {lab_pin.sym} 160 910 0 0 {name=l55 lab=code3_b,code3,code3_b,code3}
C {lab_pin.sym} 240 900 0 1 {name=l56 lab=row_equal3,row_equal2,row_equal1,row_equal0}
C {lab_pin.sym} 200 870 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 200 930 0 1 {name=l58 lab=vss}
T {rows wholly on: below the code in even quadrants, above it in odd ones} 100 1080 0 0 0.25 0.25 {}
C {pi_nor2.sym} 200 1200 0 0 {name=xabove0}
C {lab_pin.sym} 160 1190 0 0 {name=l59 lab=code5}
C {lab_pin.sym} 160 1210 0 0 {name=l60 lab=row_equal0}
C {lab_pin.sym} 240 1200 0 1 {name=l61 lab=row_above0}
C {lab_pin.sym} 200 1170 0 1 {name=l62 lab=vdd}
C {lab_pin.sym} 200 1230 0 1 {name=l63 lab=vss}
C {pi_mux.sym} 500 1200 0 0 {name=xabove1}
C {lab_pin.sym} 460 1170 0 0 {name=l64 lab=code4}
C {lab_pin.sym} 460 1190 0 0 {name=l65 lab=row_equal0}
C {lab_pin.sym} 460 1210 0 0 {name=l66 lab=code5}
C {lab_pin.sym} 460 1230 0 0 {name=l67 lab=code5_b}
C {lab_pin.sym} 540 1200 0 1 {name=l68 lab=row_above1}
C {lab_pin.sym} 500 1150 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} 500 1250 0 1 {name=l70 lab=vss}
C {pi_mux.sym} 800 1200 0 0 {name=xabove2}
C {lab_pin.sym} 760 1170 0 0 {name=l71 lab=row_equal3}
C {lab_pin.sym} 760 1190 0 0 {name=l72 lab=code4_b}
C {lab_pin.sym} 760 1210 0 0 {name=l73 lab=code5}
C {lab_pin.sym} 760 1230 0 0 {name=l74 lab=code5_b}
C {lab_pin.sym} 840 1200 0 1 {name=l75 lab=row_above2}
C {lab_pin.sym} 800 1150 0 1 {name=l76 lab=vdd}
C {lab_pin.sym} 800 1250 0 1 {name=l77 lab=vss}
C {pi_nor2.sym} 1100 1200 0 0 {name=xabove3}
C {lab_pin.sym} 1060 1190 0 0 {name=l78 lab=code5_b}
C {lab_pin.sym} 1060 1210 0 0 {name=l79 lab=row_equal3}
C {lab_pin.sym} 1140 1200 0 1 {name=l80 lab=row_above3}
C {lab_pin.sym} 1100 1170 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 1100 1230 0 1 {name=l82 lab=vss}
T {wire load, 0.15 fF on every local net; the outputs' longer lines are loaded in phase_interp} 100 1380 0 0 0.25 0.25 {}
C {capa.sym} 200 1500 0 0 {name=Clt_b[6:0] value="'0.15f*wscale'" m=1}
C {lab_pin.sym} 200 1470 0 1 {name=l83 lab=column_lt_b6,column_lt_b5,column_lt_b4,column_lt_b3,column_lt_b2,column_lt_b1,column_lt_b0}
C {lab_pin.sym} 200 1530 0 1 {name=l84 lab=vss}
C {capa.sym} 400 1500 0 0 {name=Clt[6:0] value="'0.15f*wscale'" m=1}
C {lab_pin.sym} 400 1470 0 1 {name=l85 lab=column_lt6,column_lt5,column_lt4,column_lt3,column_lt2,column_lt1,column_lt0}
C {lab_pin.sym} 400 1530 0 1 {name=l86 lab=vss}
