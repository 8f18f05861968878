Wickfin front-end testbench
* ------------------------------------------------------------------------------
* frontend.sp              termination, VGA, gain DAC and bias testbench
* ------------------------------------------------------------------------------
.include header.spice
.include cells.spice

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
* One source per block, so the power splits by block.
vterm  vdd_term  0  {vdd}
vdac   vdd_dac   0  {vdd}
vbias  vdd_bias  0  {vdd}
vload  vdd_load  0  {vdd}

* ------------------------------------------------------------------------------
* Reference and bias
* ------------------------------------------------------------------------------
iref   0     iref  dc 50u
rref   iref  0     100k
cref   iref  0     0.2p
xbias  iref vbcg vbn_ctle vbn_sum vbn_dac vdd_bias 0 bias

* bias line wires
cwcg    vbcg      0  {20f*wscale}
cwctle  vbn_ctle  0  {20f*wscale}
cwsum   vbn_sum   0  {20f*wscale}
cwdac   vbn_dac   0  {20f*wscale}

* unit diode for the gain DAC's vbn line, fed the ideal PTAT-over-R current
* The current is scaled by v(vdd_load)/vdd, so it ramps with the independent
* sources when ngspice steps them to find an operating point.
bunit   vdd_load  unit  i = 21u*(temper + 273.15)/298.15/rscale*v(vdd_load)/vdd
Nunit   unit  unit  0  0  nmos_lvt  l=20n  nfin=2  nf=1
+ adej=1836e-18  asej=1836e-18  pdej=176e-9  psej=176e-9

* ------------------------------------------------------------------------------
* Gain code and DAC
* ------------------------------------------------------------------------------
* The PWL halves stay flat until the code-step run writes them.
vcode4  code4  0  dc 0  pwl(0 0  1 0)
vcode3  code3  0  dc 0  pwl(0 0  1 0)
vcode2  code2  0  dc 0  pwl(0 0  1 0)
vcode1  code1  0  dc 0  pwl(0 0  1 0)
vcode0  code0  0  dc 0  pwl(0 0  1 0)
xdac code4 code3 code2 code1 code0 vgp vgn vbn_dac vdd_dac 0 gain_dac

* ------------------------------------------------------------------------------
* Pads, driver and front end
* ------------------------------------------------------------------------------
cpadp  inp  0  {200f*cscale}
cpadn  inn  0  {200f*cscale}
cwinp  inp  0  {10f*wscale}
cwinn  inn  0  {10f*wscale}

* differential test current
iac    inn  inp  dc 0 ac 1

* The driver resistors stay open for the code sweep and drop to 50 ohm for the
* seven-bit runs, so the impedance sweep sees only the pads and the block.
* The 0.4 V steps behind 50 ohm put about 0.2 V per leg on the pads.
vdrvp  drvp  0  pwl(0 0  100p 0  130p  0.4  690p  0.4  720p -0.4  1280p -0.4  1310p 0)
vdrvn  drvn  0  pwl(0 0  100p 0  130p -0.4  690p -0.4  720p  0.4  1280p  0.4  1310p 0)
rdrvp  drvp  cplp  1e12
rdrvn  drvn  cpln  1e12
ccplp  cplp  inp   100n
ccpln  cpln  inn   100n

xterm inp inn outp outn vgp vgn vbcg vdd_term 0 rx_term_vga

* ------------------------------------------------------------------------------
* Load: CTLE1 and CTLE2 at the top code
* ------------------------------------------------------------------------------
cwoutp  outp  0  {2f*wscale}
cwoutn  outn  0  {2f*wscale}
xctle1  outp outn midp midn vdd_load vdd_load vdd_load vdd_load vbn_ctle vdd_load 0 ctle_stage
cwmidp  midp  0  {2f*wscale}
cwmidn  midn  0  {2f*wscale}
xctle2  midp midn ctlep ctlen vdd_load vdd_load vdd_load vdd_load vbn_ctle vdd_load 0 ctle_stage
cwctlep ctlep 0  {6f*wscale}
cwctlen ctlen 0  {6f*wscale}

.control
set num_threads=1
save all @n.xterm.n1[ids] @n.xterm.n2[ids]
+ @n.xterm.n1[vdssat] @n.xterm.n2[vdssat] @n.xterm.n3[vdssat] @n.xterm.n4[vdssat]
+ @n.xterm.n5[vdssat] @n.xterm.n6[vdssat] @n.xterm.n9[vdssat] @n.xterm.n10[vdssat]

* ------------------------------------------------------------------------------
* Operating point
* ------------------------------------------------------------------------------
* Results are kept in the const plot, because each step destroys its own plot.
setplot const
let supply     = 0
let headroom   = 0
let tap_dc     = 0
let out_cm     = 0
let p_term     = 0
let p_bias     = 0
let vbn_error  = 0
let gain_db    = vector(32)
let rin        = vector(32)
let rl_db      = vector(32)
let p_dac      = vector(32)
let ratio_lo   = 10
let ratio_hi   = 0
let comp       = vector(2)
let margin_cg  = 1
let margin_q   = 1
let margin_b   = 1
let cg_dc      = 0
let quad_dc    = 0
let pad_step   = 0
let inverted   = 0
let gate_p     = vector(32)
let gate_n     = vector(32)
let cg_drain   = 0
let rep_drain  = 0
let rin_large  = vector(6)
let settle     = vector(2)
let gate_settle = vector(2)

op
let const.supply   = v(vdd_term)
let const.headroom = v(vdd_term) - v(vbcg)
let const.tap_dc   = v(xterm.tapp)
let const.out_cm   = (v(outp) + v(outn))/2
let const.p_term   = -i(vterm)*v(vdd_term)*1e3
let const.p_bias   = -i(vbias)*v(vdd_term)*1e3
* vbn_ctle and vbn_sum track the load resistors and are checked in ctle.sp and summer.sp
let const.vbn_error = 1e3*abs(v(vbn_dac) - v(unit))
destroy all
setplot const

* ------------------------------------------------------------------------------
* Code sweep
* ------------------------------------------------------------------------------
* Point 20 of a 20-point-per-decade sweep from 10 MHz falls on 100 MHz.
option keepopinfo
let code = 0
while code < 32
  let bit = 0
  while bit < 5
    let level = supply*(floor(code/2^bit) - 2*floor(code/2^(bit + 1)))
    alter vcode{$&bit} dc = $&level
    let bit = bit + 1
  end

  ac dec 20 10e6 6.25e9
  let zdiff = v(inp) - v(inn)
  let ratio = (v(outp) - v(outn))/zdiff
  let gamma = (zdiff - 100)/(zdiff + 100)
  let const.rin[const.code]     = real(zdiff[20])
  let const.gain_db[const.code] = db(ratio[20])
  let const.rl_db[const.code]   = maximum(db(gamma))
  * code 0 is the balanced mute, with no sign to check
  if const.code > 0
    if real(ratio[20]) < 0
      let const.inverted = const.inverted + 1
    end
  end

  * the AC run's own operating point, kept in the plot before it
  setplot previous
  let const.p_dac[const.code]  = -i(vdac)*v(vdd_dac)*1e3
  let const.gate_p[const.code] = v(vgp)
  let const.gate_n[const.code] = v(vgn)
  destroy all
  setplot const
  let code = code + 1
end

* ------------------------------------------------------------------------------
* Gain law and input resistance
* ------------------------------------------------------------------------------
* The dB-linear span is the run of rising steps of at most 1 dB that ends at
* code 31. Code 0 is the mute and never joins it. The gain range and the
* input resistance spread are both taken over the span.
let low_code = 31
let code = 30
while code > 0
  let next = code + 1
  let step = gain_db[next] - gain_db[code]
  if low_code = next
    if step > 0
      if step <= 1
        let low_code = code
      end
    end
  end
  let code = code - 1
end

* largest step in the span, or the top step when there is no span
let step_max = gain_db[31] - gain_db[30]
if low_code < 31
  let step_max = 0
  let code = low_code
  while code < 31
    let next = code + 1
    let step = gain_db[next] - gain_db[code]
    let step_max = (step_max + step + abs(step_max - step))/2
    let code = code + 1
  end
end
let gain_top   = gain_db[31]
let gain_range = gain_db[31] - gain_db[low_code]

let rin_lo  = rin[low_code]
let rin_hi  = rin[low_code]
let rin_sum = 0
let code = low_code
while code < 32
  let rin_lo  = (rin_lo + rin[code] - abs(rin_lo - rin[code]))/2
  let rin_hi  = (rin_hi + rin[code] + abs(rin_hi - rin[code]))/2
  let rin_sum = rin_sum + rin[code]
  let code = code + 1
end
let rin_var   = (rin_hi - rin_lo)/(rin_sum/(32 - low_code))*100
let rin_min   = minimum(rin)
let rin_max   = maximum(rin)
let rl_low    = rl_db[low_code]
let rl_top    = rl_db[31]
let p_dac_max = maximum(p_dac)
let p_total   = p_term + p_bias + p_dac_max

* staging code, the one nearest 4 dB below the top gain, where adaptation is
* expected to hold the VGA at ss
let stage_code = 31
let code = 1
while code < 31
  if abs(gain_db[code] - gain_top + 4) < abs(gain_db[stage_code] - gain_top + 4)
    let stage_code = code
  end
  let code = code + 1
end

* ------------------------------------------------------------------------------
* Input resistance at signal level
* ------------------------------------------------------------------------------
* The test current is swept at DC, where the coupling capacitors are open, and
* each chord runs from the rest point to 0.4 V either way. Codes are the low end
* of the span, the staging code and the top code. The sweep's middle point is
* the rest point.
let rest_code = vector(3)
let rest_code[0] = low_code
let rest_code[1] = stage_code
let rest_code[2] = 31
let point = 0
while point < 3
  let code = rest_code[point]
  let bit = 0
  while bit < 5
    let level = supply*(floor(code/2^bit) - 2*floor(code/2^(bit + 1)))
    alter vcode{$&bit} dc = $&level
    let bit = bit + 1
  end

  dc iac -8m 8m 0.1m
  let pin_diff = v(inp) - v(inn)
  let rest     = pin_diff[80]
  * drain voltages at rest, at the staging code
  if const.point = 1
    let const.cg_drain  = (v(xterm.dp)[80] + v(xterm.dn)[80])/2
    let const.rep_drain = v(xbias.cg_drain)[80]
  end
  let above    = rest + 0.4
  let below    = rest - 0.4
  meas dc current_above when pin_diff=$&above
  meas dc current_below when pin_diff=$&below
  let const.rin_large[2*const.point]     = 0.4/current_above
  let const.rin_large[2*const.point + 1] = -0.4/current_below
  destroy all
  setplot const
  let point = point + 1
end
let rin_large_min = minimum(rin_large)
let rin_large_max = maximum(rin_large)

* ------------------------------------------------------------------------------
* Seven-bit runs
* ------------------------------------------------------------------------------
* Run 0 is at code 31 and run 1 at the staging code.
alter rdrvp = 50
alter rdrvn = 50
let run = 0
while run < 2
  let code = 31 - run*(31 - stage_code)
  let bit = 0
  while bit < 5
    let level = supply*(floor(code/2^bit) - 2*floor(code/2^(bit + 1)))
    alter vcode{$&bit} dc = $&level
    alter @vcode{$&bit}[pwl] = [ 0 $&level 1 $&level ]
    let bit = bit + 1
  end
  let gain_ac = 10^(gain_db[code]/20)

  tran 0.5p 1500p 0 1p

  * common-gate current against its bias
  let ids_cgp = @n.xterm.n1[ids]
  let ids_cgn = @n.xterm.n2[ids]
  let bias_cg = ids_cgp[0]
  let low     = (vecmin(ids_cgp) + vecmin(ids_cgn) - abs(vecmin(ids_cgp) - vecmin(ids_cgn)))/2/bias_cg
  let high    = (vecmax(ids_cgp) + vecmax(ids_cgn) + abs(vecmax(ids_cgp) - vecmax(ids_cgn)))/2/bias_cg
  let const.ratio_lo = (const.ratio_lo + low - abs(const.ratio_lo - low))/2
  let const.ratio_hi = (const.ratio_hi + high + abs(const.ratio_hi - high))/2

  * saturation margin, vds less vdssat
  let m1  = vecmin(v(xterm.dp) - v(xterm.tapp) - @n.xterm.n1[vdssat])
  let m2  = vecmin(v(xterm.dn) - v(xterm.tapn) - @n.xterm.n2[vdssat])
  let m3  = vecmin(v(outp) - v(xterm.dp) - @n.xterm.n3[vdssat])
  let m4  = vecmin(v(outn) - v(xterm.dp) - @n.xterm.n4[vdssat])
  let m5  = vecmin(v(outn) - v(xterm.dn) - @n.xterm.n5[vdssat])
  let m6  = vecmin(v(outp) - v(xterm.dn) - @n.xterm.n6[vdssat])
  let m12 = (m1 + m2 - abs(m1 - m2))/2
  let m34 = (m3 + m4 - abs(m3 - m4))/2
  let m56 = (m5 + m6 - abs(m5 - m6))/2
  let m36 = (m34 + m56 - abs(m34 - m56))/2
  let const.margin_cg = (const.margin_cg + m12 - abs(const.margin_cg - m12))/2
  let const.margin_q  = (const.margin_q + m36 - abs(const.margin_q - m36))/2

  * bleed sources, PMOS
  let m9  = vecmin(v(vdd_term) - v(xterm.dp) - abs(@n.xterm.n9[vdssat]))
  let m10 = vecmin(v(vdd_term) - v(xterm.dn) - abs(@n.xterm.n10[vdssat]))
  let m910 = (m9 + m10 - abs(m9 - m10))/2
  let const.margin_b  = (const.margin_b + m910 - abs(const.margin_b - m910))/2
  if const.run = 0
    let const.cg_dc   = v(xterm.dp)[0] - v(xterm.tapp)[0] - @n.xterm.n1[vdssat][0]
    let const.quad_dc = v(outp)[0] - v(xterm.dp)[0] - @n.xterm.n3[vdssat][0]
  end

  * settled gain against the AC gain
  * On the 0.5 ps grid, points 1200 to 1360 span 600 to 680 ps and points
  * 2320 to 2480 span 1160 to 1240 ps, the ends of the two holds.
  let pad_diff = v(inp) - v(inn)
  let out_diff = v(outp) - v(outn)
  linearize pad_diff out_diff
  let pad_pos  = mean(pad_diff[1200,1360])
  let out_pos  = mean(out_diff[1200,1360])
  let pad_neg  = mean(pad_diff[2320,2480])
  let out_neg  = mean(out_diff[2320,2480])
  let comp_pos = abs(1 - (out_pos/pad_pos)/const.gain_ac)*100
  let comp_neg = abs(1 - (out_neg/pad_neg)/const.gain_ac)*100
  let const.comp[const.run] = (comp_pos + comp_neg + abs(comp_pos - comp_neg))/2
  if const.run = 0
    let const.pad_step = pad_pos/2
  end

  destroy all
  setplot const
  let run = run + 1
end

let comp_top   = comp[0]
let comp_stage = comp[1]
let comp_worst = (comp_top + comp_stage + abs(comp_top - comp_stage))/2

* ------------------------------------------------------------------------------
* Gain-code step
* ------------------------------------------------------------------------------
* Code 16 steps to code 26 at 0.5 ns and back at 8.5 ns, with 20 ps edges.
* Both codes are fixed, so a gain law gone wrong cannot shrink the step. Each
* settling time is measured against the operating points of the code sweep,
* to 10 % of the step in the differential gate voltage, for the difference and
* for each gate.
alter rdrvp = 1e12
alter rdrvn = 1e12
let from_code = 16
let to_code   = 26
let t_up      = 0.5n
let t_down    = 8.5n
let edge      = 20p
let bit = 0
while bit < 5
  let level_from = supply*(floor(from_code/2^bit) - 2*floor(from_code/2^(bit + 1)))
  let level_to   = supply*(floor(to_code/2^bit) - 2*floor(to_code/2^(bit + 1)))
  let t_up_end   = t_up + edge
  let t_down_end = t_down + edge
  alter @vcode{$&bit}[pwl] = [ 0 $&level_from $&t_up $&level_from $&t_up_end $&level_to $&t_down $&level_to $&t_down_end $&level_from ]
  let bit = bit + 1
end

tran 10p 16.5n 0 20p

let diff_from = gate_p[from_code] - gate_n[from_code]
let diff_to   = gate_p[to_code] - gate_n[to_code]
let step_size = abs(diff_to - diff_from)
let tolerance = 0.1*step_size
let gate_diff = v(vgp) - v(vgn)
let up_window   = (time ge t_up)*(time lt t_down)
let down_window = (time ge t_down)
let off_up    = (abs(gate_diff - diff_to) gt tolerance)*up_window
let off_down  = (abs(gate_diff - diff_from) gt tolerance)*down_window
let const.settle[0] = vecmax(off_up*time) - t_up
let const.settle[1] = vecmax(off_down*time) - t_down

* each gate on its own, to the same tolerance
let off_gates_up   = ((abs(v(vgp) - gate_p[to_code]) gt tolerance) + (abs(v(vgn) - gate_n[to_code]) gt tolerance)) gt 0
let off_gates_down = ((abs(v(vgp) - gate_p[from_code]) gt tolerance) + (abs(v(vgn) - gate_n[from_code]) gt tolerance)) gt 0
let const.gate_settle[0] = vecmax(off_gates_up*up_window*time) - t_up
let const.gate_settle[1] = vecmax(off_gates_down*down_window*time) - t_down
destroy all
setplot const

let gain_settle = (settle[0] + settle[1] + abs(settle[0] - settle[1]))/2
* A step still outside the band at the end of its window has not settled.
let settle_window = t_down - t_up - 1n
let gates_settle = (gate_settle[0] + gate_settle[1] + abs(gate_settle[0] - gate_settle[1]))/2
let gain_settle_ns  = gain_settle*1e9
let gates_settle_ns = gates_settle*1e9
let unsettled = (settle[0] gt settle_window) + (settle[1] gt settle_window) + (gates_settle gt settle_window)

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
* Every figure is printed after the last analysis, because ngspice progress
* messages on stderr can split a stdout line while analyses are still running.
if inverted > 0
  echo "error: front end inverts at $&inverted codes"
end
* A span of code 31 alone holds no step, so there is no gain range or resistance
* spread to judge. The run fails here rather than passing on zeros.
if low_code > 30
  echo "error: no step of at most 1 dB ends at code 31, so the gain law has no span"
end
if unsettled > 0
  echo "error: the gain-code step has not settled within its window"
end
if step_size < 1m
  echo "error: codes 16 and 26 differ by under 1 mV at the quad gates, too little to time a step"
end
echo "vbcg_headroom_v = $&headroom"
echo "tap_dc_v = $&tap_dc"
echo "out_cm_v = $&out_cm"
echo "vbn_error_mv = $&vbn_error"
let code = 0
while code < 32
  let gain_now = gain_db[code]
  echo "gain_code{$&code}_db = $&gain_now"
  let code = code + 1
end
echo "gain_top_db = $&gain_top"
echo "range_code_low = $&low_code"
echo "gain_step_max_db = $&step_max"
echo "gain_law_range_db = $&gain_range"
echo "gain_range_db = $&gain_range"
echo "rin_min_ohm = $&rin_min"
echo "rin_max_ohm = $&rin_max"
if low_code < 31
  echo "rin_var_pct = $&rin_var"
end
echo "rl_min_gain_db = $&rl_low"
echo "rl_max_gain_db = $&rl_top"
echo "power_term_mw = $&p_term"
echo "power_bias_mw = $&p_bias"
echo "power_dac_mw = $&p_dac_max"
echo "power_mw = $&p_total"
echo "stage_code = $&stage_code"
echo "cg_current_ratio_min = $&ratio_lo"
echo "cg_current_ratio_max = $&ratio_hi"
echo "pad_step_v = $&pad_step"
echo "compression_top_pct = $&comp_top"
echo "compression_stage_pct = $&comp_stage"
echo "compression_pct = $&comp_worst"
echo "sat_margin_cg_dc_v = $&cg_dc"
echo "sat_margin_quad_dc_v = $&quad_dc"
echo "sat_margin_cg_run_v = $&margin_cg"
echo "sat_margin_quad_run_v = $&margin_q"
echo "sat_margin_bleed_run_v = $&margin_b"
echo "rin_large_min_ohm = $&rin_large_min"
echo "rin_large_max_ohm = $&rin_large_max"
echo "cg_drain_v = $&cg_drain"
echo "replica_drain_v = $&rep_drain"
echo "gain_settle_ns = $&gain_settle_ns"
echo "gate_settle_ns = $&gates_settle_ns"
quit
.endc
.end
