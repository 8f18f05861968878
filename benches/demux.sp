Wickfin demux capture bench
* ------------------------------------------------------------------------------
* demux.sp                 clock path and demux capture margins
* ------------------------------------------------------------------------------
.include header.spice
.include cells.spice
.option klu

* ==============================================================================
* One clocking slice
* ==============================================================================
* clk_div takes its ck0 and ck180 from the slicer clock nets. Each data latch
* drives its own demux and the other phase's summer tap pair, as in the lane.
.subckt clocking src0 src180 inp0 inn0 inp1 inn1 rst_in vdd_buf vdd_div vdd_demux vdd vss
+ data0_0 data0_1 data0_2 data0_3 data1_0 data1_1 data1_2 data1_3 clk_word

* clock sources, 50 ohm
rsrc0        src0      ckin0     50
rsrc180      src180    ckin180   50

* clock buffers and wire
xbuf0        ckin0     ck0       ckb0      vdd_buf   vss   clk_buf
xbuf180      ckin180   ck180     ckb180    vdd_buf   vss   clk_buf
cwire0       ck0       vss       '10f*wscale'
cwire180     ck180     vss       '10f*wscale'
cwireb0      ckb0      vss       '1f*wscale'
cwireb180    ckb180    vss       '1f*wscale'

* summer outputs, 50 ohm and 3 fF of wire
rinp0        inp0      sp0       50
rinn0        inn0      sn0       50
rinp1        inp1      sp1       50
rinn1        inn1      sn1       50
csp0         sp0       vss       '3f*wscale'
csn0         sn0       vss       '3f*wscale'
csp1         sp1       vss       '3f*wscale'
csn1         sn1       vss       '3f*wscale'

* data slicers and latches, trim code 0
xslicer0     sp0 sn0 ck0   outp0 outn0 vss vss vss vss vss vss vss vdd vss strongarm
xslicer1     sp1 sn1 ck180 outp1 outn1 vss vss vss vss vss vss vss vdd vss strongarm
coutp0       outp0     vss       '0.15f*wscale'
coutn0       outn0     vss       '0.15f*wscale'
coutp1       outp1     vss       '0.15f*wscale'
coutn1       outn1     vss       '0.15f*wscale'
xlatch0      outn0 outp0 d0 db0 vdd vss sr_latch
xlatch1      outn1 outp1 d1 db1 vdd vss sr_latch

* error slicers, latches and demuxes on the same inputs, trim code 0
xerror0      sp0 sn0 ck0   eoutp0 eoutn0 vss vss vss vss vss vss vss vdd vss strongarm
xerror1      sp1 sn1 ck180 eoutp1 eoutn1 vss vss vss vss vss vss vss vdd vss strongarm
ceoutp0      eoutp0    vss       '0.15f*wscale'
ceoutn0      eoutn0    vss       '0.15f*wscale'
ceoutp1      eoutp1    vss       '0.15f*wscale'
ceoutn1      eoutn1    vss       '0.15f*wscale'
xelatch0     eoutn0 eoutp0 e0 eb0 vdd vss sr_latch
xelatch1     eoutn1 eoutp1 e1 eb1 vdd vss sr_latch
cwiree0      e0        vss       '3f*wscale'
cwireeb0     eb0       vss       '0.15f*wscale'
cwiree1      e1        vss       '3f*wscale'
cwireeb1     eb1       vss       '0.15f*wscale'
xe0          e0 ck2_0   ck4 err0_3 err0_2 err0_1 err0_0 vdd_demux vss demux_1to4
xe1          e1 ck2_180 ck4 err1_3 err1_2 err1_1 err1_0 vdd_demux vss demux_1to4

* latch loads, demux wire and the other phase's summer at tap code 8
cwired0      d0        vss       '3f*wscale'
cwired1      d1        vss       '3f*wscale'
ctap0        d0        vss       '4f*wscale'
ctapb0       db0       vss       '4f*wscale'
ctap1        d1        vss       '4f*wscale'
ctapb1       db1       vss       '4f*wscale'
iref         vss       iref      dc 50u
rref         iref      vss       100k
cref         iref      vss       0.2p
xbias        iref vbcg vbn_ctle vbn_sum vbn_dac vdd vss bias
cvbnsum      vbn_sum   vss       '20f*wscale'
vsumcm       sumcm     vss       0.46
xsum1        sumcm sumcm s1p s1n d0 db0 vss vss vdd vss vss vss vss vbn_sum vdd vss dfe_summer
xsum0        sumcm sumcm s0p s0n d1 db1 vss vss vdd vss vss vss vss vbn_sum vdd vss dfe_summer
cs1p         s1p       vss       '3f*wscale'
cs1n         s1n       vss       '3f*wscale'
cs0p         s0p       vss       '3f*wscale'
cs0n         s0n       vss       '3f*wscale'

* divider, reset through 1 kohm
rrst         rst_in    rst_n     1k
xdiv         ck0 ck180 rst_n ck2_0 ck2_180 ck4 clk_word vdd_div vss clk_div
cwire2_0     ck2_0     vss       '8f*wscale'
cwire2_180   ck2_180   vss       '8f*wscale'
cwire4       ck4       vss       '8f*wscale'
cwireword    clk_word  vss       '10f*wscale'

* demuxes
xd0          d0 ck2_0   ck4 data0_3 data0_2 data0_1 data0_0 vdd_demux vss demux_1to4
xd1          d1 ck2_180 ck4 data1_3 data1_2 data1_1 data1_0 vdd_demux vss demux_1to4
cq00         data0_0   vss       '10f*wscale'
cq01         data0_1   vss       '10f*wscale'
cq02         data0_2   vss       '10f*wscale'
cq03         data0_3   vss       '10f*wscale'
cq10         data1_0   vss       '10f*wscale'
cq11         data1_1   vss       '10f*wscale'
cq12         data1_2   vss       '10f*wscale'
cq13         data1_3   vss       '10f*wscale'
ce00         err0_0    vss       '10f*wscale'
ce01         err0_1    vss       '10f*wscale'
ce02         err0_2    vss       '10f*wscale'
ce03         err0_3    vss       '10f*wscale'
ce10         err1_0    vss       '10f*wscale'
ce11         err1_1    vss       '10f*wscale'
ce12         err1_2    vss       '10f*wscale'
ce13         err1_3    vss       '10f*wscale'
.ends

* ==============================================================================
* Sources
* ==============================================================================
vsupply      vdd       0         {vdd}
vbuf_a       vbuf_a    0         {vdd}
vdiv_a       vdiv_a    0         {vdd}
vdemux_a     vdemux_a  0         {vdd}

* 6.25 GHz clocks, 15 ps 20-80% edges, rising midpoints at 112.5 ps + 160 ps n
vck0         src0      0         pulse(0 {vdd} 100p 25p 25p 55p 160p)
vck180       src180    0         pulse(0 {vdd} 180p 25p 25p 55p 160p)

* The pattern has a one every 9 UI, so any 8 UI window holds at most one and
* the one walks through every position j over 9 beats whatever the beat
* boundary. Phase 0 carries the ones at even UI and phase 1 those at odd UI,
* each every 1440 ps. Input edges fall midway between samples.

* The bench runs this deck twice, at start phases 0 and 1. Start phase 0
* takes +-10 mV into phase 0 and +-200 mV into phase 1, start phase 1 the
* reverse, so each phase and each divider start phase sees the slowest and
* fastest latch output.
.param start_phase = 0
.param swing0 = {0.005 + 0.095*start_phase}
.param swing1 = {0.1 - 0.095*start_phase}
vstart       start     0         {start_phase}

* summer inputs about 0.5 V
vinp0        inp0      0         pulse({0.5 - swing0} {0.5 + swing0} 38.5p 20p 20p 140p 1440p)
vinn0        inn0      0         pulse({0.5 + swing0} {0.5 - swing0} 38.5p 20p 20p 140p 1440p)
vinp1        inp1      0         pulse({0.5 - swing1} {0.5 + swing1} 758.5p 20p 20p 140p 1440p)
vinn1        inn1      0         pulse({0.5 + swing1} {0.5 - swing1} 758.5p 20p 20p 140p 1440p)

* Reset released 80 ps after the first ck0 rising edge, one ck0 cycle later at
* start phase 1.
vrst         rst       0         pwl(0 0 {182.5p + 160p*start_phase} 0 {202.5p + 160p*start_phase} {vdd})

* ==============================================================================
* Slice
* ==============================================================================
xa src0 src180 inp0 inn0 inp1 inn1 rst vbuf_a vdiv_a vdemux_a vdd 0
+ a_data0_0 a_data0_1 a_data0_2 a_data0_3 a_data1_0 a_data1_1 a_data1_2 a_data1_3 a_clk_word
+ clocking

* A 2 ps maximum step moves the margins by under 1 ps against a 1 ps step and
* halves the run time. The run ends 140 ps after the ninth beat of start phase
* 1, the last one the map reads.
.tran 2p 7.3n 0 2p

.control
set num_threads=1
run

* ------------------------------------------------------------------------------
* Windows
* ------------------------------------------------------------------------------
* Crossing times are interpolated between time points with vector arithmetic.
* meas is not used, so that no scratch result is read as a figure. Interpolated
* times are multiplied by their crossing mask before any min or max, because a
* flat interval gives a huge value.
let vsup        = mean(v(vdd))
let thr         = vsup/2
let low         = 0.2*vsup
let high        = 0.8*vsup
let margin_from = 1.28e-9
let margin_to   = 7.2e-9
let check_from  = 1.68e-9
let beats       = 9
let points      = length(time)
let t0          = time[0,points-2]
let t1          = time[1,points-1]
let dt          = t1 - t0
let run_end     = time[points-1]

* ------------------------------------------------------------------------------
* Clock buffer, ten ck0 cycles
* ------------------------------------------------------------------------------
let wave = v(xa.ck0)
let w0 = wave[0,points-2]
let w1 = wave[1,points-1]
let slope = w1 - w0 + (w1 eq w0)
let at = t0 + (thr - w0)*dt/slope
let up = (w0 lt thr)*(w1 ge thr)
let down = (w0 ge thr)*(w1 lt thr)
let first = vecmin(at*up + 10*(1 - up) + 10*(at lt check_from))
let inside = (at gt first - 1e-12)*(at lt first + 1.599e-9)
let cycles = mean(up*inside)*length(up)
let rise_sum = mean(at*up*inside)*length(up)
let fall_sum = mean(at*down*inside)*length(up)
let last = vecmax(at*up*inside)
let period = (last - first)/(cycles - 1)
let duty0 = 100*(fall_sum - rise_sum)/cycles/period

let at = t0 + (low - w0)*dt/slope
let inside = (at gt first - 40e-12)*(at lt first + 1.56e-9)
let low_up = mean(at*(w0 lt low)*(w1 ge low)*inside)*length(up)
let low_down = mean(at*(w0 ge low)*(w1 lt low)*inside)*length(up)
let at = t0 + (high - w0)*dt/slope
let inside = (at gt first - 40e-12)*(at lt first + 1.56e-9)
let high_up = mean(at*(w0 lt high)*(w1 ge high)*inside)*length(up)
let high_down = mean(at*(w0 ge high)*(w1 lt high)*inside)*length(up)
let clk_edge_ps = 1e12*(high_up - low_up)/cycles
if low_down - high_down > high_up - low_up
  let clk_edge_ps = 1e12*(low_down - high_down)/cycles
end

let wave = v(xa.ck180)
let w0 = wave[0,points-2]
let w1 = wave[1,points-1]
let at = t0 + (thr - w0)*dt/(w1 - w0 + (w1 eq w0))
let up = (w0 lt thr)*(w1 ge thr)
let down = (w0 ge thr)*(w1 lt thr)
let inside = (at gt first + 40e-12)*(at lt first + 1.64e-9)
let rise_sum180 = mean(at*up*inside)*length(up)
let fall_sum180 = mean(at*down*inside)*length(up)
let duty180 = 100*(fall_sum180 - rise_sum180)/cycles/period
let clk_skew_ps = 1e12*((rise_sum180 - rise_sum)/cycles - 80e-12)
let clk_duty_pct = duty0
if abs(duty180 - 50) > abs(duty0 - 50)
  let clk_duty_pct = duty180
end

* latch delay after ck, small inputs in phase 0 at start phase 0
set small_latch = xa.d0
set large_latch = xa.d1
let large_lag = 80e-12
let small_lag = 0
if v(start)[0] > 0.5
  set small_latch = xa.d1
  set large_latch = xa.d0
  let large_lag = 0
  let small_lag = 80e-12
end
let wave = v($small_latch)
let w0 = wave[0,points-2]
let w1 = wave[1,points-1]
let at = t0 + (thr - w0)*dt/(w1 - w0 + (w1 eq w0))
let hit = (w0 lt thr)*(w1 ge thr) + (w0 ge thr)*(w1 lt thr)
let data_edge = vecmin(at*hit + 10*(1 - hit) + 10*(at lt check_from)) - small_lag
let latch_small_ps = 1e12*(data_edge - first - 160e-12*floor((data_edge - first)/160e-12))
let wave = v($large_latch)
let w0 = wave[0,points-2]
let w1 = wave[1,points-1]
let at = t0 + (thr - w0)*dt/(w1 - w0 + (w1 eq w0))
let hit = (w0 lt thr)*(w1 ge thr) + (w0 ge thr)*(w1 lt thr)
let data_edge = vecmin(at*hit + 10*(1 - hit) + 10*(at lt check_from)) - large_lag
let latch_large_ps = 1e12*(data_edge - first - 160e-12*floor((data_edge - first)/160e-12))

* ------------------------------------------------------------------------------
* clk_word period and power over eight beats
* ------------------------------------------------------------------------------
let wave = v(a_clk_word)
let w0 = wave[0,points-2]
let w1 = wave[1,points-1]
let at = t0 + (thr - w0)*dt/(w1 - w0 + (w1 eq w0))
let up = (w0 lt thr)*(w1 ge thr)
let inside = (at ge check_from)*(at le check_from + 8*640e-12 + 20e-12)
let word_first = vecmin(at*up*inside + 10*(1 - up*inside))
let word_last = vecmax(at*up*inside)
let clk_word_period_ps = 1e12*(word_last - word_first)/(mean(up*inside)*length(up) - 1)

let window = (time ge word_first)*(time le word_first + 8*640e-12)
let charge = integ(-i(vbuf_a)*window)
let clkbuf_power_uw = 1e6*vsup*charge[points-1]/(8*640e-12)
let charge = integ(-i(vdiv_a)*window)
let divider_power_uw = 1e6*vsup*charge[points-1]/(8*640e-12)
let charge = integ(-i(vdemux_a)*window)
let demux_power_uw = 1e6*vsup*charge[points-1]/(8*640e-12)
let div_power_uw = divider_power_uw + demux_power_uw

* ------------------------------------------------------------------------------
* Capture margins at every demux flop
* ------------------------------------------------------------------------------
* One entry per flop, with its data pin, its clock pin and whether it captures
* on the falling edge. The first level takes ck2 itself as its true clock, the
* others the local ck4 in phase with ck4.
set data_pins = ( d0 d0 xd0.first_fall_slave_b xd0.first_rise_slave_b xd0.first_align_slave_b xd0.second_early_slave_b xd0.second_late_slave_b xd0.first_align_slave_b xd0.first_rise_slave_b d1 d1 xd1.first_fall_slave_b xd1.first_rise_slave_b xd1.first_align_slave_b xd1.second_early_slave_b xd1.second_late_slave_b xd1.first_align_slave_b xd1.first_rise_slave_b )
set clock_pins = ( ck2_0 ck2_0 ck2_0 xd0.ck4_p xd0.ck4_p xd0.ck4_p xd0.ck4_p xd0.ck4_p xd0.ck4_p ck2_180 ck2_180 ck2_180 xd1.ck4_p xd1.ck4_p xd1.ck4_p xd1.ck4_p xd1.ck4_p xd1.ck4_p )
set clock_falls = ( 0 1 0 0 0 1 1 1 1 0 1 0 0 0 1 1 1 1 )
let setup_worst = 1
let hold_worst = 1
foreach copy a
  let flop = 1
  while flop <= 18
    set node = x{$copy}.$clock_pins[$&flop]
    let falling = $clock_falls[$&flop]
    let wave = v($node)
    let w0 = wave[0,points-2]
    let w1 = wave[1,points-1]
    let clock_at = t0 + (thr - w0)*dt/(w1 - w0 + (w1 eq w0))
    let clock_hit = (1 - falling)*(w0 lt thr)*(w1 ge thr) + falling*(w0 ge thr)*(w1 lt thr)

    set node = x{$copy}.$data_pins[$&flop]
    let wave = v($node)
    let w0 = wave[0,points-2]
    let w1 = wave[1,points-1]
    let at = t0 + (thr - w0)*dt/(w1 - w0 + (w1 eq w0))
    let hit = ((w0 lt thr)*(w1 ge thr) + (w0 ge thr)*(w1 lt thr))*(at ge margin_from)*(at le margin_to)
    let count = mean(hit)*length(hit)
    let edge = 0
    let k = 1
    while k <= count
      let edge = vecmin(at*hit + 10*(1 - hit) + 10*(at le edge))
      let setup = vecmin(clock_at*clock_hit + 10*(1 - clock_hit) + 10*(clock_at le edge)) - edge
      let hold = edge - vecmax(clock_at*clock_hit - 10*(1 - clock_hit) - 10*(clock_at ge edge))
      if setup lt setup_worst
        let setup_worst = setup
        set setup_flop = $node
      end
      if hold lt hold_worst
        let hold_worst = hold
        set hold_flop = $node
      end
      let k = k + 1
    end
    let flop = flop + 1
  end
end
let setup_margin_ps = 1e12*setup_worst
let hold_margin_ps = 1e12*hold_worst

* ------------------------------------------------------------------------------
* Bit map against the UI table
* ------------------------------------------------------------------------------
* Word bit j of a beat is data0[j/2] for even j and data1[(j-1)/2] for odd j.
* Each output is read at the clk_word rising edge, and the beat boundary is the
* pattern offset with the fewest errors. Only beats whose clk_word edge falls
* inside the run are counted as checked.
set outputs = ( data0_0 data1_0 data0_1 data1_1 data0_2 data1_2 data0_3 data1_3 )
let map_errors = 0
let beats_checked = 0
let word_hold = 1
let word_setup = 1
let sample = vector(beats)
let observed = vector(8*beats)
let position = vector(8*beats)
foreach copy a
  set node = {$copy}_clk_word
  let wave = v($node)
  let w0 = wave[0,points-2]
  let w1 = wave[1,points-1]
  let word_at = t0 + (thr - w0)*dt/(w1 - w0 + (w1 eq w0))
  let word_hit = (w0 lt thr)*(w1 ge thr)
  let edge = check_from
  let beat = 0
  let sampled = 0
  while beat < beats
    let edge = vecmin(word_at*word_hit + 10*(1 - word_hit) + 10*(word_at le edge))
    let sample[beat] = edge
    if edge lt run_end
      let sampled = sampled + 1
    end
    let beat = beat + 1
  end

  let j = 1
  while j <= 8
    set node = {$copy}_$outputs[$&j]
    let wave = v($node)
    let w0 = wave[0,points-2]
    let w1 = wave[1,points-1]
    let at = t0 + (thr - w0)*dt/(w1 - w0 + (w1 eq w0))
    let hit = (w0 lt thr)*(w1 ge thr) + (w0 ge thr)*(w1 lt thr)
    let start = wave[0] gt thr
    let beat = 0
    while beat < beats
      let flips = mean(hit*(at lt sample[beat]))*length(hit)
      let observed[8*beat + j - 1] = (start + flips) % 2
      let beat = beat + 1
    end

    let hit = hit*(at ge check_from)
    let count = mean(hit)*length(hit)
    let edge = 0
    let k = 1
    while k <= count
      let edge = vecmin(at*hit + 10*(1 - hit) + 10*(at le edge))
      let since = edge - vecmax(word_at*word_hit - 10*(1 - word_hit) - 10*(word_at ge edge))
      let until = vecmin(word_at*word_hit + 10*(1 - word_hit) + 10*(word_at le edge)) - edge
      if since lt word_hold
        let word_hold = since
      end
      if until lt word_setup
        let word_setup = until
      end
      let k = k + 1
    end
    let j = j + 1
  end

  let best = 8*beats
  let offset = 0
  while offset < 72
    let expected = ((position + offset) % 9) eq 0
    let errors = mean(abs(observed - expected))*length(observed)
    if errors lt best
      let best = errors
    end
    let offset = offset + 1
  end
  let map_errors = map_errors + best
  let beats_checked = beats_checked + sampled
end
let word_hold_ps = 1e12*word_hold
let word_setup_ps = 1e12*word_setup

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
echo "worst setup at $setup_flop, worst hold at $hold_flop"
echo "map_errors = $&map_errors"
echo "beats_checked = $&beats_checked"
echo "setup_margin_ps = $&setup_margin_ps"
echo "hold_margin_ps = $&hold_margin_ps"
echo "word_hold_ps = $&word_hold_ps"
echo "word_setup_ps = $&word_setup_ps"
echo "latch_small_ps = $&latch_small_ps"
echo "latch_large_ps = $&latch_large_ps"
echo "clk_edge_ps = $&clk_edge_ps"
echo "clk_duty_pct = $&clk_duty_pct"
echo "clk_skew_ps = $&clk_skew_ps"
echo "clk_word_period_ps = $&clk_word_period_ps"
echo "div_power_uw = $&div_power_uw"
echo "divider_power_uw = $&divider_power_uw"
echo "demux_power_uw = $&demux_power_uw"
echo "clkbuf_power_uw = $&clkbuf_power_uw"
quit
.endc
.end
