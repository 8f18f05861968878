* ------------------------------------------------------------------------------
* rx_phase.sp              one clock phase: summer, slicers, latches, demux
* ------------------------------------------------------------------------------
* fbp/fbn come from the other phase's data latch; qd/qdb go to it. ck is the
* buffered phase clock from rx_slice, shared with clk_div.

.subckt rx_phase inp inn ck fbp fbn qd qdb
+ tap5 tap4 tap3 tap2 tap1 tap0 tap_sign vbn
+ trim_d6 trim_d5 trim_d4 trim_d3 trim_d2 trim_d1 trim_d0
+ trim_e6 trim_e5 trim_e4 trim_e3 trim_e2 trim_e1 trim_e0
+ ck2 ck4 data3 data2 data1 data0 err3 err2 err1 err0 vdd vss

* summer
xsum inp inn sump sumn fbp fbn tap5 tap4 tap3 tap2 tap1 tap0 tap_sign vbn vdd vss dfe_summer
csump sump vss '3f*wscale'
csumn sumn vss '3f*wscale'

* data slicer and latch
xsd sump sumn ck sdp sdn trim_d6 trim_d5 trim_d4 trim_d3 trim_d2 trim_d1 trim_d0 vdd vss strongarm
csdp sdp vss '0.15f*wscale'
csdn sdn vss '0.15f*wscale'
xld sdn sdp qd qdb vdd vss sr_latch
cqd  qd  vss '3f*wscale'
cqdb qdb vss '0.15f*wscale'

* error slicer and latch
xse sump sumn ck sep sen trim_e6 trim_e5 trim_e4 trim_e3 trim_e2 trim_e1 trim_e0 vdd vss strongarm
csep sep vss '0.15f*wscale'
csen sen vss '0.15f*wscale'
xle sen sep qe qeb vdd vss sr_latch
cqe  qe  vss '3f*wscale'
cqeb qeb vss '0.15f*wscale'

* demultiplexers
xdd qd ck2 ck4 data3 data2 data1 data0 vdd vss demux_1to4
xde qe ck2 ck4 err3 err2 err1 err0 vdd vss demux_1to4
.ends rx_phase
