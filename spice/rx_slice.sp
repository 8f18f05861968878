* ------------------------------------------------------------------------------
* rx_slice.sp              Wickfin receiver slice
* ------------------------------------------------------------------------------

.subckt rx_slice inp inn ck0 ck180 iref rst_n
+ vga_code4 vga_code3 vga_code2 vga_code1 vga_code0
+ ctle_code3 ctle_code2 ctle_code1 ctle_code0
+ tap5 tap4 tap3 tap2 tap1 tap0 tap_sign
+ trim_d0_6 trim_d0_5 trim_d0_4 trim_d0_3 trim_d0_2 trim_d0_1 trim_d0_0
+ trim_d1_6 trim_d1_5 trim_d1_4 trim_d1_3 trim_d1_2 trim_d1_1 trim_d1_0
+ trim_e0_6 trim_e0_5 trim_e0_4 trim_e0_3 trim_e0_2 trim_e0_1 trim_e0_0
+ trim_e1_6 trim_e1_5 trim_e1_4 trim_e1_3 trim_e1_2 trim_e1_1 trim_e1_0
+ data0_3 data0_2 data0_1 data0_0 data1_3 data1_2 data1_1 data1_0
+ err0_3 err0_2 err0_1 err0_0 err1_3 err1_2 err1_1 err1_0
+ clk_word vdd vss

* bias
xbias iref vbcg vbn_ctle vbn_sum vbn_dac vdd vss bias
cvbcg    vbcg     vss '20f*wscale'
cvbnctle vbn_ctle vss '20f*wscale'
cvbnsum  vbn_sum  vss '20f*wscale'
cvbndac  vbn_dac  vss '20f*wscale'

* termination and gain
xdac vga_code4 vga_code3 vga_code2 vga_code1 vga_code0 vgp vgn vbn_dac vdd vss gain_dac
cvgp vgp vss '0.15f*wscale'
cvgn vgn vss '0.15f*wscale'
cinp inp vss '10f*wscale'
cinn inn vss '10f*wscale'
xfe inp inn fep fen vgp vgn vbcg vdd vss rx_term_vga
cfep fep vss '2f*wscale'
cfen fen vss '2f*wscale'

* equaliser
xctle1 fep fen c1p c1n ctle_code3 ctle_code2 ctle_code1 ctle_code0 vbn_ctle vdd vss ctle_stage
cc1p c1p vss '2f*wscale'
cc1n c1n vss '2f*wscale'
xctle2 c1p c1n c2p c2n ctle_code3 ctle_code2 ctle_code1 ctle_code0 vbn_ctle vdd vss ctle_stage
cc2p c2p vss '6f*wscale'
cc2n c2n vss '6f*wscale'

* clock buffers, shared by each phase's slicers and the divider
xckb0 ck0   cks0 cksb0 vdd vss clk_buf
xckb1 ck180 cks1 cksb1 vdd vss clk_buf
ccks0  cks0  vss '10f*wscale'
ccks1  cks1  vss '10f*wscale'
ccksb0 cksb0 vss '0.15f*wscale'
ccksb1 cksb1 vss '0.15f*wscale'

* clock division
xdiv cks0 cks1 rst_n ck2_0 ck2_180 ck4 clk_word vdd vss clk_div
cck2a ck2_0   vss '8f*wscale'
cck2b ck2_180 vss '8f*wscale'
cck4  ck4     vss '8f*wscale'
cword clk_word vss '10f*wscale'

* phases
xph0 c2p c2n cks0 q1 q1b q0 q0b tap5 tap4 tap3 tap2 tap1 tap0 tap_sign vbn_sum
+ trim_d0_6 trim_d0_5 trim_d0_4 trim_d0_3 trim_d0_2 trim_d0_1 trim_d0_0
+ trim_e0_6 trim_e0_5 trim_e0_4 trim_e0_3 trim_e0_2 trim_e0_1 trim_e0_0
+ ck2_0 ck4 data0_3 data0_2 data0_1 data0_0 err0_3 err0_2 err0_1 err0_0 vdd vss rx_phase
xph1 c2p c2n cks1 q0 q0b q1 q1b tap5 tap4 tap3 tap2 tap1 tap0 tap_sign vbn_sum
+ trim_d1_6 trim_d1_5 trim_d1_4 trim_d1_3 trim_d1_2 trim_d1_1 trim_d1_0
+ trim_e1_6 trim_e1_5 trim_e1_4 trim_e1_3 trim_e1_2 trim_e1_1 trim_e1_0
+ ck2_180 ck4 data1_3 data1_2 data1_1 data1_0 err1_3 err1_2 err1_1 err1_0 vdd vss rx_phase

* cross-coupled tap lines
cq0  q0  vss '4f*wscale'
cq0b q0b vss '4f*wscale'
cq1  q1  vss '4f*wscale'
cq1b q1b vss '4f*wscale'
.ends rx_slice
