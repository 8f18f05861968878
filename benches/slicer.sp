strongarm and sr_latch testbench
* ------------------------------------------------------------------------------
* slicer.sp                slicer decision time, trim and power
* ------------------------------------------------------------------------------
.include header.spice
.include cells.spice

.param code    = 0
.param swing   = 10m
.param vofs    = 0
.param cm      = 0.5
.param tapcode = 63
.param ucode   = {code < 0 ? code + 128 : code}

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
vslicer  vdd_slicer  0  {vdd}
vbench   vdd         0  {vdd}

* ------------------------------------------------------------------------------
* Clock, 6.25 GHz
* ------------------------------------------------------------------------------
vclk  clk_src  0  pulse(0 {vdd} 20p 15p 15p 65p 160p)
rclk  clk_src  clk  50

* ------------------------------------------------------------------------------
* Input from the summer, 50 ohm per side
* ------------------------------------------------------------------------------
* The sign alternates every cycle from negative, changing while the clock is low.
vinp  srcp  0  pwl(0    {cm+vofs/2-swing/2}  130p {cm+vofs/2-swing/2}  150p {cm+vofs/2+swing/2}
+                  290p {cm+vofs/2+swing/2}  310p {cm+vofs/2-swing/2}  450p {cm+vofs/2-swing/2}
+                  470p {cm+vofs/2+swing/2})
vinn  srcn  0  pwl(0    {cm-vofs/2+swing/2}  130p {cm-vofs/2+swing/2}  150p {cm-vofs/2-swing/2}
+                  290p {cm-vofs/2-swing/2}  310p {cm-vofs/2+swing/2}  450p {cm-vofs/2+swing/2}
+                  470p {cm-vofs/2-swing/2})
rinp  srcp  inp  50
rinn  srcn  inn  50
cinp  inp   0  '3f*wscale'
cinn  inn   0  '3f*wscale'

* ------------------------------------------------------------------------------
* Trim code, two's complement
* ------------------------------------------------------------------------------
vtrim6  trim6  0  {vdd*floor(ucode/64)}
vtrim5  trim5  0  {vdd*(floor(ucode/32) - 2*floor(ucode/64))}
vtrim4  trim4  0  {vdd*(floor(ucode/16) - 2*floor(ucode/32))}
vtrim3  trim3  0  {vdd*(floor(ucode/8)  - 2*floor(ucode/16))}
vtrim2  trim2  0  {vdd*(floor(ucode/4)  - 2*floor(ucode/8))}
vtrim1  trim1  0  {vdd*(floor(ucode/2)  - 2*floor(ucode/4))}
vtrim0  trim0  0  {vdd*(ucode          - 2*floor(ucode/2))}

* ------------------------------------------------------------------------------
* Slicer and latch
* ------------------------------------------------------------------------------
xslicer  inp inn clk outp outn trim6 trim5 trim4 trim3 trim2 trim1 trim0 vdd_slicer 0  strongarm
xlatch   outn outp q qb vdd_slicer 0  sr_latch
coutp    outp  0  '0.15f*wscale'
coutn    outn  0  '0.15f*wscale'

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
* Decision and latch delay, power
* ------------------------------------------------------------------------------
* Both ends of the summer's output common-mode window, 0.47 V and 0.53 V. The
* slower end and polarity are reported, with each end beside.
let commons         = vector(2)
let commons[0]      = 0.47
let commons[1]      = 0.53
let clk_to_outn     = vector(2)
let clk_to_outp     = vector(2)
let outn_to_q       = vector(2)
let outp_to_q       = vector(2)
let current         = vector(2)
let index = 0
while index < 2
  let common = commons[index]
  alterparam cm = $&common
  reset
  tran 0.25p 520p 0 1p
  let half = vdd_slicer[0]/2
  meas tran clk_to_outn_s     trig v(clk)  val=$&half td=170p rise=1 targ v(outn) val=$&half td=170p fall=1 > /dev/null
  meas tran clk_to_outp_s     trig v(clk)  val=$&half td=330p rise=1 targ v(outp) val=$&half td=330p fall=1 > /dev/null
  meas tran outn_to_q_s       trig v(outn) val=$&half td=170p fall=1 targ v(q)    val=$&half td=170p rise=1 > /dev/null
  meas tran outp_to_q_s       trig v(outp) val=$&half td=330p fall=1 targ v(q)    val=$&half td=330p fall=1 > /dev/null
  meas tran slicer_current_a  avg  i(vslicer) from=187.5p to=507.5p > /dev/null
  set value_outn    = "$&clk_to_outn_s"
  set value_outp    = "$&clk_to_outp_s"
  set value_q_rise  = "$&outn_to_q_s"
  set value_q_fall  = "$&outp_to_q_s"
  set value_current = "$&slicer_current_a"
  let supply_v      = vdd_slicer[0]
  set supply        = "$&supply_v"
  destroy all
  let clk_to_outn[index] = $value_outn
  let clk_to_outp[index] = $value_outp
  let outn_to_q[index]   = $value_q_rise
  let outp_to_q[index]   = $value_q_fall
  let current[index]     = $value_current
  let index = index + 1
end

let decision_pos_ps     = vecmax(clk_to_outn)*1e12
let decision_neg_ps     = vecmax(clk_to_outp)*1e12
let decision_ps         = max(decision_pos_ps, decision_neg_ps)
let decision_cm_low_ps  = max(clk_to_outn[0], clk_to_outp[0])*1e12
let decision_cm_high_ps = max(clk_to_outn[1], clk_to_outp[1])*1e12
let latch_rise_ps       = vecmax(outn_to_q)*1e12
let latch_fall_ps       = vecmax(outp_to_q)*1e12
let latch_ps            = max(latch_rise_ps, latch_fall_ps)
let slicer_power_uw     = -vecmin(current)*$supply*1e6
let clk_to_outn_s       = vecmax(clk_to_outn)
let clk_to_outp_s       = vecmax(clk_to_outp)
let outn_to_q_s         = vecmax(outn_to_q)
let outp_to_q_s         = vecmax(outp_to_q)
let slicer_current_a    = vecmin(current)

* ------------------------------------------------------------------------------
* Trim threshold search
* ------------------------------------------------------------------------------
* The output difference 30 ps after the clock edge is still linear in a static
* input near the threshold, so each threshold is found by the secant method
* from a guess, to 0.02 mV. Codes 63 and -64 are guessed from the first three.
alterparam swing = 0
let codes      = vector(5)
let codes[0]   = 0
let codes[1]   = 16
let codes[2]   = -16
let codes[3]   = 63
let codes[4]   = -64
let thresholds = vector(10)
let end_index = 0
while end_index < 2
  let common = commons[end_index]
  alterparam cm = $&common
  let index = 0
  while index < 5
    let value = codes[index]
    alterparam code = $&value
    let guess = 0
    if index > 0
      let guess = thresholds[5*end_index]
    end
    if index > 0 & index < 3
      let guess = guess + codes[index]*1.5e-3
    end
    if index > 2
      let slope = (thresholds[5*end_index + 1] - thresholds[5*end_index + 2])/32
      let guess = guess + codes[index]*slope
    end
    let below = guess - 2e-3
    let above = guess + 2e-3
    let trial = below
    let runs  = 0
    let done  = 0
    let halving = 0
    while done eq 0
      alterparam vofs = $&trial
      reset
      tran 0.5p 57.5p 0 1p
      let last       = length(time) - 1
      let difference = v(outp)[last] - v(outn)[last]
      set value_difference = "$&difference"
      destroy all
      let result = $value_difference
      if halving = 0
        if runs = 0
          let low_difference = result
          let trial = above
        else
          if runs = 1
            let high_difference = result
          else
            let below = above
            let low_difference = high_difference
            let above = trial
            let high_difference = result
          end
          let trial = above - high_difference*(above - below)/(high_difference - low_difference)
          if abs(trial - above) < 0.02e-3
            let done = 1
          end
        end
      else
        if halving = 1
          let low_difference = result
          let trial = above
        end
        if halving = 2
          let high_difference = result
          if low_difference*high_difference > 0
            echo "Error: no trim threshold found at code $&value"
            let done = 1
          end
        end
        if halving > 2
          if result*low_difference > 0
            let below = trial
          else
            let above = trial
          end
        end
        let halving = halving + 1
        if halving > 2
          let trial = (below + above)/2
        end
        if halving > 17
          let done = 1
        end
      end
      let runs = runs + 1

      * Where the output already regenerates 30 ps after the clock (ff with
      * doubled wires) or the trim acts the wrong way, the secant can wander,
      * so the search falls back to halving +-160 mV about the code-0
      * threshold, 15 steps to 0.01 mV.
      if runs > 8 & done eq 0 & halving = 0
        let halving = 1
        let centre = 0
        if index > 0
          let centre = thresholds[5*end_index]
        end
        let below = centre - 160e-3
        let above = centre + 160e-3
        let trial = below
      end
    end
    let thresholds[5*end_index + index] = trial
    let index = index + 1
  end
  let end_index = end_index + 1
end

* The model takes the set from the end with the larger trim step.
let zero_low        = thresholds[0]*1e3
let zero_high       = thresholds[5]*1e3
let lsb_low         = (thresholds[1] - thresholds[2])/32*1e3
let lsb_high        = (thresholds[6] - thresholds[7])/32*1e3
let range_pos_low   = thresholds[3]*1e3
let range_pos_high  = thresholds[8]*1e3
let range_neg_low   = thresholds[4]*1e3
let range_neg_high  = thresholds[9]*1e3
let trim_cm_v         = commons[0]
let trim_zero_mv      = zero_low
let trim_lsb_mv       = lsb_low
let trim_range_pos_mv = range_pos_low
let trim_range_neg_mv = range_neg_low
if abs(lsb_high) > abs(lsb_low)
  let trim_cm_v         = commons[1]
  let trim_zero_mv      = zero_high
  let trim_lsb_mv       = lsb_high
  let trim_range_pos_mv = range_pos_high
  let trim_range_neg_mv = range_neg_high
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
echo "clk_to_outn_s = $&clk_to_outn_s"
echo "clk_to_outp_s = $&clk_to_outp_s"
echo "outn_to_q_s = $&outn_to_q_s"
echo "outp_to_q_s = $&outp_to_q_s"
echo "slicer_current_a = $&slicer_current_a"
echo "decision_ps = $&decision_ps"
echo "decision_pos_ps = $&decision_pos_ps"
echo "decision_neg_ps = $&decision_neg_ps"
echo "decision_cm_low_ps = $&decision_cm_low_ps"
echo "decision_cm_high_ps = $&decision_cm_high_ps"
echo "latch_ps = $&latch_ps"
echo "latch_rise_ps = $&latch_rise_ps"
echo "latch_fall_ps = $&latch_fall_ps"
echo "slicer_power_uw = $&slicer_power_uw"
echo "trim_cm_v = $&trim_cm_v"
echo "trim_zero_mv = $&trim_zero_mv"
echo "trim_lsb_mv = $&trim_lsb_mv"
echo "trim_range_pos_mv = $&trim_range_pos_mv"
echo "trim_range_neg_mv = $&trim_range_neg_mv"
let trim_cm_low_v  = commons[0]
let trim_cm_high_v = commons[1]
echo "trim_cm_low_v = $&trim_cm_low_v"
echo "trim_cm_high_v = $&trim_cm_high_v"
echo "trim_zero_cm_low_mv = $&zero_low"
echo "trim_zero_cm_high_mv = $&zero_high"
echo "trim_lsb_cm_low_mv = $&lsb_low"
echo "trim_lsb_cm_high_mv = $&lsb_high"
echo "trim_range_pos_cm_low_mv = $&range_pos_low"
echo "trim_range_pos_cm_high_mv = $&range_pos_high"
echo "trim_range_neg_cm_low_mv = $&range_neg_low"
echo "trim_range_neg_cm_high_mv = $&range_neg_high"
quit
.endc
.end
