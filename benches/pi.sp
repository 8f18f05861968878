phase interpolator testbench
* ------------------------------------------------------------------------------
* pi.sp                    interpolator in its slice loads, code from a file
* ------------------------------------------------------------------------------
.include header.spice
.include cells.spice

* codes.spice is written by pi.py. It holds the code sources d6 to d0 and the
* source of bank_clock, which is either a bench clock or the divider's clk_word.
.include codes.spice

* Each slicer trim plate sits between its capacitor and an off switch. Without
* a shunt the matrix is singular there and the transient can stop on a step.
.option rshunt=1e12

* With the bank on the word clock, the operating point at ss failed for codes
* 95 and 127 on the loop through the divider. Its reset holds clk_word low.
.nodeset v(clk_word)=0

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
vinterp  vdd_interp  0  {vdd}
vbank    vdd_bank    0  {vdd}
vbench   vdd         0  {vdd}

* ------------------------------------------------------------------------------
* Reference phases, 6.25 GHz, 15 ps edges (20-80 %), 50 ohm each
* ------------------------------------------------------------------------------
* The 50 % points of ckq0 are at 27.5 ps plus whole periods.
vq0      src0    0  pulse(0 {vdd} 15p  25p 25p 55p 160p)
vq90     src90   0  pulse(0 {vdd} 55p  25p 25p 55p 160p)
vq180    src180  0  pulse(0 {vdd} 95p  25p 25p 55p 160p)
vq270    src270  0  pulse(0 {vdd} 135p 25p 25p 55p 160p)
rq0      src0    ckq0    50
rq90     src90   ckq90   50
rq180    src180  ckq180  50
rq270    src270  ckq270  50
cq0      ckq0    0  '4f*wscale'
cq90     ckq90   0  '4f*wscale'
cq180    ckq180  0  '4f*wscale'
cq270    ckq270  0  '4f*wscale'

* ------------------------------------------------------------------------------
* Code retiming and interpolator
* ------------------------------------------------------------------------------
xbank    d6 d5 d4 d3 d2 d1 d0 bank_clock code6 code5 code4 code3 code2 code1 code0 select_i vdd_bank 0  pi_retime
ccode6   code6  0  '2f*wscale'
ccode5   code5  0  '2f*wscale'
ccode4   code4  0  '2f*wscale'
ccode3   code3  0  '2f*wscale'
ccode2   code2  0  '2f*wscale'
ccode1   code1  0  '2f*wscale'
ccode0   code0  0  '2f*wscale'
cselect  select_i  0  '2f*wscale'
cclock   bank_clock  0  '4f*wscale'

xinterp  ckq0 ckq90 ckq180 ckq270 code6 code5 code4 code3 code2 code1 code0 select_i ck0 ck180 vdd_interp 0  phase_interp
cck0     ck0    0  '4f*wscale'
cck180   ck180  0  '4f*wscale'

* ------------------------------------------------------------------------------
* Clock buffers, slicers and divider, wired as in rx_slice and rx_phase
* ------------------------------------------------------------------------------
xckb0    ck0   cks0 cksb0 vdd 0  clk_buf
xckb1    ck180 cks1 cksb1 vdd 0  clk_buf
ccks0    cks0   0  '10f*wscale'
ccks1    cks1   0  '10f*wscale'
ccksb0   cksb0  0  '0.15f*wscale'
ccksb1   cksb1  0  '0.15f*wscale'

* The divider starts from reset, released after the first 300 ps.
vreset   rst_n  0  pwl(0 0 300p 0 320p {vdd})
xdiv     cks0 cks1 rst_n ck2_0 ck2_180 ck4 clk_word vdd 0  clk_div
cck2a    ck2_0    0  '8f*wscale'
cck2b    ck2_180  0  '8f*wscale'
cck4     ck4      0  '8f*wscale'
cword    clk_word 0  '10f*wscale'

* Slicer inputs sit at the summer's common mode, 10 mV apart.
vsump    sump   0  0.505
vsumn    sumn   0  0.495
xsd0     sump sumn cks0 sdp0 sdn0 0 0 0 0 0 0 0 vdd 0  strongarm
xse0     sump sumn cks0 sep0 sen0 0 0 0 0 0 0 0 vdd 0  strongarm
xsd1     sump sumn cks1 sdp1 sdn1 0 0 0 0 0 0 0 vdd 0  strongarm
xse1     sump sumn cks1 sep1 sen1 0 0 0 0 0 0 0 vdd 0  strongarm
xld0     sdn0 sdp0 qd0 qdb0 vdd 0  sr_latch
xle0     sen0 sep0 qe0 qeb0 vdd 0  sr_latch
xld1     sdn1 sdp1 qd1 qdb1 vdd 0  sr_latch
xle1     sen1 sep1 qe1 qeb1 vdd 0  sr_latch
csdp0    sdp0  0  '0.15f*wscale'
csdn0    sdn0  0  '0.15f*wscale'
csep0    sep0  0  '0.15f*wscale'
csen0    sen0  0  '0.15f*wscale'
csdp1    sdp1  0  '0.15f*wscale'
csdn1    sdn1  0  '0.15f*wscale'
csep1    sep1  0  '0.15f*wscale'
csen1    sen1  0  '0.15f*wscale'
cqd0     qd0   0  '3f*wscale'
cqe0     qe0   0  '3f*wscale'
cqd1     qd1   0  '3f*wscale'
cqe1     qe1   0  '3f*wscale'

.control
set num_threads=1

* ------------------------------------------------------------------------------
* Transient and supply power
* ------------------------------------------------------------------------------
* pi.py sets both times, a whole number of reference periods apart. A 3 ps
* maximum step moved no code's phase by more than 0.05 ps against 1 ps.
set tfrom = 1e-9
set tstop = 2e-9
tran 0.25p $tstop 0 3p
meas tran interp_a avg i(vinterp) from=$tfrom to=$tstop
meas tran bank_a   avg i(vbank)   from=$tfrom to=$tstop
let interp_uw = -interp_a*vdd_interp[0]*1e6
let bank_uw   = -bank_a*vdd_bank[0]*1e6
echo "interp_power_uw = $&interp_uw"
echo "bank_power_uw = $&bank_uw"
let last = length(time) - 1
let end_s = time[last]
echo "end_s = $&end_s"
write pi.raw v(src0) v(cks0) v(cks1) v(bank_clock) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
quit
.endc
.end
