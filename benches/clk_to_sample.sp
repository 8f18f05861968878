clock-to-sample delay testbench
* ------------------------------------------------------------------------------
* clk_to_sample.sp         slicer sampling instant behind the clock edge
* ------------------------------------------------------------------------------
.include header.spice
.include cells.spice

.param tstep   = 187.5p
.param tback   = 1n
.param before  = -20m
.param after   = 20m
.param cm      = 0.5
.param tapcode = 63

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
vslicer  vdd_slicer  0  {vdd}
vbuffer  vdd_buffer  0  {vdd}
vbench   vdd         0  {vdd}

* ------------------------------------------------------------------------------
* Clock, 6.25 GHz, through the clock buffer
* ------------------------------------------------------------------------------
* The source edge at 50% is at 27.5 ps, 187.5 ps and 347.5 ps. Only the later
* edges are measured, because the first one starts from the operating point
* and its sampling instant falls 2 ps later at ss. The edges take 15 ps from
* 20 to 80 %, as the lane's clocks do, because the buffer's delay follows them.
vclk     clk_src  0  pulse(0 {vdd} 15p 25p 25p 55p 160p)
rclk     clk_src  clk_in  50
xbuffer  clk_in ck ckb vdd_buffer 0  clk_buf
cck      ck   0  '10f*wscale'
cckb     ckb  0  '0.15f*wscale'

* ------------------------------------------------------------------------------
* Input step from the summer, 50 ohm per side
* ------------------------------------------------------------------------------
* The differential input moves from before to after in 20 ps, centred on tstep,
* and back at tback.
vinp  srcp  0  pwl(0 {cm+before/2} {tstep-10p} {cm+before/2} {tstep+10p} {cm+after/2}
+                  {tback-10p} {cm+after/2} {tback+10p} {cm+before/2})
vinn  srcn  0  pwl(0 {cm-before/2} {tstep-10p} {cm-before/2} {tstep+10p} {cm-after/2}
+                  {tback-10p} {cm-after/2} {tback+10p} {cm-before/2})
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
* q drives the other phase's summer taps on fbp and this phase's demux, qb the
* taps on fbn. The summer runs on its own bias block, as in the lane.
iref     0         iref      dc 50u
rref     iref      0         100k
cref     iref      0         0.2p
xbias    iref vbcg vbn_ctle vbn vbn_dac vdd 0  bias
cwcg     vbcg      0         '20f*wscale'
cwctle   vbn_ctle  0         '20f*wscale'
cwsum    vbn       0         '20f*wscale'
cwdac    vbn_dac   0         '20f*wscale'

vsummer  sum_src   0         0.45
rsinp    sum_src   sum_inp   50
rsinn    sum_src   sum_inn   50
csinp    sum_inp   0         '6f*wscale'
csinn    sum_inn   0         '6f*wscale'

* Full-scale tap code, a little heavier on q than the lane's codes 9 to 14
vtap5    tap5      0         {vdd*floor(tapcode/32)}
vtap4    tap4      0         {vdd*(floor(tapcode/16) - 2*floor(tapcode/32))}
vtap3    tap3      0         {vdd*(floor(tapcode/8)  - 2*floor(tapcode/16))}
vtap2    tap2      0         {vdd*(floor(tapcode/4)  - 2*floor(tapcode/8))}
vtap1    tap1      0         {vdd*(floor(tapcode/2)  - 2*floor(tapcode/4))}
vtap0    tap0      0         {vdd*(tapcode           - 2*floor(tapcode/2))}
vtapsign tap_sign  0         {vdd}

xsummer  sum_inp sum_inn sum_outp sum_outn q qb tap5 tap4 tap3 tap2 tap1 tap0 tap_sign vbn vdd 0  dfe_summer
csoutp   sum_outp  0         '3f*wscale'
csoutn   sum_outn  0         '3f*wscale'

* The demux clocks are held low, which leaves one first-level master open on q.
xdemux   q 0 0 demux3 demux2 demux1 demux0 vdd 0  demux_1to4

cqtap    q         0         '4f*wscale'
cqdemux  q         0         '3f*wscale'
cqbtap   qb        0         '4f*wscale'

.control
set num_threads=1

* ------------------------------------------------------------------------------
* Clock to q, 10 mV input
* ------------------------------------------------------------------------------
* At both ends of the summer's common-mode window, 0.47 V and 0.53 V. The input
* turns positive while the clock is low before the second edge and negative
* again before the third, so q rises once and falls once. The clock edge, duty
* and buffer power are taken from the first run.
let commons    = vector(2)
let commons[0] = 0.47
let commons[1] = 0.53
let rise       = vector(2)
let fall       = vector(2)
alterparam before = -10m
alterparam after  = 10m
alterparam tstep  = 130p
alterparam tback  = 290p
let end_index = 0
while end_index < 2
  let common = commons[end_index]
  alterparam cm = $&common
  reset
  tran 0.25p 490p 0 1p
  let half = vdd_slicer[0]/2
  let low  = vdd_slicer[0]*0.2
  let high = vdd_slicer[0]*0.8
  meas tran clk_to_q_rise_s trig v(clk_src) val=$&half td=170p rise=1 targ v(q) val=$&half td=170p rise=1 > /dev/null
  meas tran clk_to_q_fall_s trig v(clk_src) val=$&half td=330p rise=1 targ v(q) val=$&half td=330p fall=1 > /dev/null
  set value_rise = "$&clk_to_q_rise_s"
  set value_fall = "$&clk_to_q_fall_s"
  if end_index = 0
    meas tran ck_rise_s trig v(ck) val=$&low  td=170p rise=1 targ v(ck) val=$&high td=170p rise=1 > /dev/null
    meas tran ck_fall_s trig v(ck) val=$&high td=250p fall=1 targ v(ck) val=$&low  td=250p fall=1 > /dev/null
    meas tran ck_high_s trig v(ck) val=$&half td=170p rise=1 targ v(ck) val=$&half td=250p fall=1 > /dev/null
    meas tran buffer_a  avg i(vbuffer) from=170p to=330p > /dev/null
    let edge_rise_ps = ck_rise_s*1e12
    let edge_fall_ps = ck_fall_s*1e12
    let duty_pct     = ck_high_s/160e-12*100
    let buffer_uw    = -buffer_a*vdd_slicer[0]*1e6
    set clk_edge_rise = "$&edge_rise_ps"
    set clk_edge_fall = "$&edge_fall_ps"
    set clk_duty      = "$&duty_pct"
    set clk_power     = "$&buffer_uw"
  end
  destroy all
  let rise[end_index] = $value_rise
  let fall[end_index] = $value_fall
  let end_index = end_index + 1
end
let slow_low  = max(rise[0], fall[0])
let slow_high = max(rise[1], fall[1])
let slow_end  = 0
if slow_high > slow_low
  let slow_end = 1
end

* ------------------------------------------------------------------------------
* Sampling instant search
* ------------------------------------------------------------------------------
* At the end with the slower clock to q. A step before the sampling instant
* gives a positive decision at the second edge; the outputs are read 65 ps
* after it. 9 steps over 5 to 55 ps after the edge leave 0.1 ps.
let common = commons[slow_end]
alterparam cm     = $&common
alterparam before = -20m
alterparam after  = 20m
alterparam tback  = 1n
let early = 192.5e-12
let late  = 242.5e-12
let step  = 0
while step < 9
  let middle = (early + late)/2
  alterparam tstep = $&middle
  reset
  tran 0.5p 252.5p 0 1p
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
if early < 192.6e-12 | late > 242.4e-12
  echo "Error: sampling instant outside the search window"
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
let clk_to_q_rise_s     = vecmax(rise)
let clk_to_q_fall_s     = vecmax(fall)
let clk_to_q_rise_ps    = clk_to_q_rise_s*1e12
let clk_to_q_fall_ps    = clk_to_q_fall_s*1e12
let clk_to_q_ps         = max(slow_low, slow_high)*1e12
let clk_to_q_cm_low_ps  = slow_low*1e12
let clk_to_q_cm_high_ps = slow_high*1e12
let clk_to_sample_ps    = ((early + late)/2 - 187.5e-12)*1e12
let clk_to_sample_cm_v  = commons[slow_end]
let dfe_feedback_ps     = clk_to_q_ps - clk_to_sample_ps
echo "clk_to_q_rise_s = $&clk_to_q_rise_s"
echo "clk_to_q_fall_s = $&clk_to_q_fall_s"
echo "clk_to_q_ps = $&clk_to_q_ps"
echo "clk_to_q_rise_ps = $&clk_to_q_rise_ps"
echo "clk_to_q_fall_ps = $&clk_to_q_fall_ps"
echo "clk_to_q_cm_low_ps = $&clk_to_q_cm_low_ps"
echo "clk_to_q_cm_high_ps = $&clk_to_q_cm_high_ps"
echo "clk_to_sample_ps = $&clk_to_sample_ps"
echo "clk_to_sample_cm_v = $&clk_to_sample_cm_v"
echo "dfe_feedback_ps = $&dfe_feedback_ps"
echo "ck_rise_ps = $clk_edge_rise"
echo "ck_fall_ps = $clk_edge_fall"
echo "ck_duty_pct = $clk_duty"
echo "ck_buffer_power_uw = $clk_power"
quit
.endc
.end
