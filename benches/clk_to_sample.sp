clock-to-sample delay testbench
* ------------------------------------------------------------------------------
* clk_to_sample.sp         slicer sampling instant behind the clock edge
* ------------------------------------------------------------------------------
.include header.spice
.include cells.spice

.param tstep  = 187.5p
.param before = -20m
.param after  = 20m

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
vslicer  vdd_slicer  0  {vdd}
vbuffer  vdd_buffer  0  {vdd}
vbench   vdd         0  {vdd}

* ------------------------------------------------------------------------------
* Clock, 6.25 GHz, through the clock buffer
* ------------------------------------------------------------------------------
* The source edge at 50% is at 27.5 ps and 187.5 ps; the second one is measured,
* so the buffer starts from a settled state.
vclk     clk_src  0  pulse(0 {vdd} 20p 15p 15p 65p 160p)
rclk     clk_src  clk_in  50
xbuffer  clk_in ck ckb vdd_buffer 0  clk_buf
cck      ck   0  '10f*wscale'
cckb     ckb  0  '0.15f*wscale'

* ------------------------------------------------------------------------------
* Input step from the summer, 50 ohm per side
* ------------------------------------------------------------------------------
* The differential input moves from before to after in 20 ps, centred on tstep.
vinp  srcp  0  pwl(0 {0.5+before/2} {tstep-10p} {0.5+before/2} {tstep+10p} {0.5+after/2})
vinn  srcn  0  pwl(0 {0.5-before/2} {tstep-10p} {0.5-before/2} {tstep+10p} {0.5-after/2})
rinp  srcp  inp  50
rinn  srcn  inn  50
cinp  inp   0  '3f*wscale'
cinn  inn   0  '3f*wscale'

* ------------------------------------------------------------------------------
* Data slicer under test and the error slicer beside it
* ------------------------------------------------------------------------------
xdata      inp inn ck outp outn 0 0 0 0 0 0 0 vdd_slicer 0  strongarm
xdlatch    outn outp q qb vdd_slicer 0  sr_latch
coutp      outp  0  '0.15f*wscale'
coutn      outn  0  '0.15f*wscale'
xerror     inp inn ck eoutp eoutn 0 0 0 0 0 0 0 vdd_slicer 0  strongarm
xelatch    eoutn eoutp eq eqb vdd_slicer 0  sr_latch
ceoutp     eoutp  0  '0.15f*wscale'
ceoutn     eoutn  0  '0.15f*wscale'
ceq        eq     0  '4f*wscale'
ceqb       eqb    0  '4f*wscale'

* ------------------------------------------------------------------------------
* Latch loads
* ------------------------------------------------------------------------------
Nq_p     q_demux   q   vdd  vdd  pmos_lvt l=20n nfin=2 nf=1
Nq_n     q_demux   q   0    0    nmos_lvt l=20n nfin=2 nf=1
Nq_tap1  tap_out   q   0    0    nmos_lvt l=20n nfin=8 nf=1
Nq_tap2  tap_out   q   0    0    nmos_lvt l=20n nfin=8 nf=1
cq       q         0   '4f*wscale'
Nqb_p    qb_demux  qb  vdd  vdd  pmos_lvt l=20n nfin=2 nf=1
Nqb_n    qb_demux  qb  0    0    nmos_lvt l=20n nfin=2 nf=1
Nqb_tap1 tap_out   qb  0    0    nmos_lvt l=20n nfin=8 nf=1
Nqb_tap2 tap_out   qb  0    0    nmos_lvt l=20n nfin=8 nf=1
cqb      qb        0   '4f*wscale'
vtap     tap_out   0   0.45

.control
set num_threads=1

* ------------------------------------------------------------------------------
* Clock to q, 10 mV input
* ------------------------------------------------------------------------------
* The input turns positive while the clock is low before the second edge and
* negative again before the third, so q rises once and falls once. The rise is
* kept in a variable because destroy clears the first run's vectors.
alterparam before = -10m
alterparam after  = 10m
alterparam tstep  = 130p
reset
tran 0.25p 330p 0 0.5p
let half = vdd_slicer[0]/2
meas tran clk_to_q_rise_s trig v(clk_src) val=$&half td=170p rise=1 targ v(q) val=$&half td=170p rise=1
set rise_s = "$&clk_to_q_rise_s"
destroy all
alterparam before = 10m
alterparam after  = -10m
alterparam tstep  = 290p
reset
tran 0.25p 490p 0 0.5p
let half = vdd_slicer[0]/2
meas tran clk_to_q_fall_s trig v(clk_src) val=$&half td=330p rise=1 targ v(q) val=$&half td=330p fall=1
let clk_to_q_rise = $rise_s
let clk_to_q_ps   = clk_to_q_fall_s*1e12
if clk_to_q_rise > clk_to_q_fall_s
  let clk_to_q_ps = clk_to_q_rise*1e12
end
echo "clk_to_q_ps = $&clk_to_q_ps"
destroy all

* ------------------------------------------------------------------------------
* Sampling instant search
* ------------------------------------------------------------------------------
* A step before the sampling instant gives a positive decision at the second
* edge; the outputs are read 65 ps after it. 12 steps over 100 ps leave 0.03 ps.
alterparam before = -20m
alterparam after  = 20m
let early = 127.5e-12
let late  = 227.5e-12
let step  = 0
while step < 12
  let middle = (early + late)/2
  alterparam tstep = $&middle
  reset
  tran 0.25p 252.5p 0 0.5p
  let last     = length(time) - 1
  let decision = v(outp)[last] - v(outn)[last]
  if decision > 0
    let early = middle
  else
    let late = middle
  end
  destroy all
  let step = step + 1
end
let clk_to_sample_ps = ((early + late)/2 - 187.5e-12)*1e12
echo "clk_to_sample_ps = $&clk_to_sample_ps"
quit
.endc
.end
