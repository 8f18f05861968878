Wickfin demux capture bench
* ------------------------------------------------------------------------------
* demux.sp                 clock path and demux capture margins
* ------------------------------------------------------------------------------
.include header.spice
.include cells.spice

* ==============================================================================
* One clocking slice
* ==============================================================================
* ck0 and ck180 of clk_div are the slicer clocks of the two phases. The error
* demuxes of the slice are stood in for by their clock pin loads.
.subckt clocking src0 src180 data0_in data1_in rst_in vdd_buf vdd_div vdd_demux vdd vss
+ data0_0 data0_1 data0_2 data0_3 data1_0 data1_1 data1_2 data1_3 clk_word

* clock sources, 50 ohm
rsrc0        src0      ckin0     50
rsrc180      src180    ckin180   50

* clock buffers and their slicer loads
xbuf0        ckin0     ck0       ckb0      vdd_buf   vss   clk_buf
xbuf180      ckin180   ck180     ckb180    vdd_buf   vss   clk_buf
xslicer0a    ck0       vdd       vss       slicer_clock_pin
xslicer0b    ck0       vdd       vss       slicer_clock_pin
xslicer180a  ck180     vdd       vss       slicer_clock_pin
xslicer180b  ck180     vdd       vss       slicer_clock_pin
cwire0       ck0       vss       '10f*wscale'
cwire180     ck180     vss       '10f*wscale'
cwireb0      ckb0      vss       '1f*wscale'
cwireb180    ckb180    vss       '1f*wscale'

* divider, reset through 1 kohm
rrst         rst_in    rst_n     1k
xdiv         ck0 ck180 rst_n ck2_0 ck2_180 ck4 clk_word vdd_div vss clk_div
cwire2_0     ck2_0     vss       '8f*wscale'
cwire2_180   ck2_180   vss       '8f*wscale'
cwire4       ck4       vss       '8f*wscale'
cwireword    clk_word  vss       '10f*wscale'
xerror2_0    ck2_0     vdd       vss       demux_ck2_pin
xerror2_180  ck2_180   vdd       vss       demux_ck2_pin
xerror4_0    ck4       vdd       vss       demux_ck4_pin
xerror4_180  ck4       vdd       vss       demux_ck4_pin

* latch stand-ins, 3 fF of wire to the demux
xlatch0      data0_in  d0        vdd       vss       latch_output
xlatch1      data1_in  d1        vdd       vss       latch_output
cwired0      d0        vss       '3f*wscale'
cwired1      d1        vss       '3f*wscale'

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
.ends

* ------------------------------------------------------------------------------
* Equal device loads
* ------------------------------------------------------------------------------
* StrongARM clock input, about 1 fF: tail and reset devices
.subckt slicer_clock_pin ck vdd vss
Ntail        vss       ck        vss       vss       nmos_lvt  l=20n nfin=12 nf=1
Nreset       vdd       ck        vdd       vdd       pmos_lvt  l=20n nfin=8  nf=1
.ends

* input inverters of the error demuxes
.subckt demux_ck2_pin ck vdd vss
Np           out       ck        vdd       vdd       pmos_lvt  l=20n nfin=4  nf=1
Nn           out       ck        vss       vss       nmos_lvt  l=20n nfin=3  nf=1
cout         out       vss       '0.15f*wscale'
.ends

.subckt demux_ck4_pin ck vdd vss
Np           out       ck        vdd       vdd       pmos_lvt  l=20n nfin=6  nf=1
Nn           out       ck        vss       vss       nmos_lvt  l=20n nfin=5  nf=1
cout         out       vss       '0.15f*wscale'
.ends

* SR latch output stage
.subckt latch_output in out vdd vss
Np           out       in        vdd       vdd       pmos_lvt  l=20n nfin=4  nf=1
Nn           out       in        vss       vss       nmos_lvt  l=20n nfin=3  nf=1
.ends

* ==============================================================================
* Sources
* ==============================================================================
vsupply      vdd       0         {vdd}
vbuf_a       vbuf_a    0         {vdd}
vdiv_a       vdiv_a    0         {vdd}
vdemux_a     vdemux_a  0         {vdd}

* 6.25 GHz clocks, 15 ps 20-80% edges, rising midpoints at 112.5 ps + 80 ps n
vck0         src0      0         pulse(0 {vdd} 100p 25p 25p 55p 160p)
vck180       src180    0         pulse(0 {vdd} 180p 25p 25p 55p 160p)

* Data: a one every 9 UI, so each 8 UI window holds at most one and the one
* walks through every position j over 9 beats whatever the beat boundary.
* Phase 0 carries the ones at even UI, phase 1 at odd UI, each every 1440 ps.
* The sources feed inverters, so they are low for a one. Edges are 35 ps after
* the clock midpoint of their phase.
vdata0       data0_in  0         pulse({vdd} 0 137.5p 20p 20p 140p 1440p)
vdata1       data1_in  0         pulse({vdd} 0 857.5p 20p 20p 140p 1440p)

* Reset released 80 ps after a ck0 rising edge, the second slice one ck0 cycle
* later, so the two slices cover both divider start phases.
vrst_a       rst_a     0         pwl(0 0 822.5p 0 842.5p {vdd})
vrst_b       rst_b     0         pwl(0 0 982.5p 0 1002.5p {vdd})

* ==============================================================================
* Slices
* ==============================================================================
xa src0 src180 data0_in data1_in rst_a vbuf_a vdiv_a vdemux_a vdd 0
+ a_data0_0 a_data0_1 a_data0_2 a_data0_3 a_data1_0 a_data1_1 a_data1_2 a_data1_3 a_clk_word
+ clocking
xb src0 src180 data0_in data1_in rst_b vdd vdd vdd vdd 0
+ b_data0_0 b_data0_1 b_data0_2 b_data0_3 b_data1_0 b_data1_1 b_data1_2 b_data1_3 b_clk_word
+ clocking

.tran 1p 9.6n 0 1p

.control
set num_threads=1
run

* ------------------------------------------------------------------------------
* Windows
* ------------------------------------------------------------------------------
let thr        = mean(v(vdd))/2
let v20        = mean(v(vdd))*0.2
let v80        = mean(v(vdd))*0.8
let margin_from = 2.0e-9
let margin_to   = 9.4e-9
let check_from  = 2.8e-9
let beats       = 10

* ------------------------------------------------------------------------------
* Clock buffer
* ------------------------------------------------------------------------------
meas tran ck_rise trig v(xa.ck0) val=$&v20 rise=14 targ v(xa.ck0) val=$&v80 rise=14
meas tran ck_fall trig v(xa.ck0) val=$&v80 fall=14 targ v(xa.ck0) val=$&v20 fall=14
meas tran ck_high trig v(xa.ck0) val=$&thr rise=14 targ v(xa.ck0) val=$&thr fall=14
meas tran ck_period trig v(xa.ck0) val=$&thr rise=14 targ v(xa.ck0) val=$&thr rise=15
meas tran ck_high180 trig v(xa.ck180) val=$&thr rise=14 targ v(xa.ck180) val=$&thr fall=14
meas tran ck_skew trig v(xa.ck0) val=$&thr rise=14 targ v(xa.ck180) val=$&thr rise=14
meas tran word_period trig v(a_clk_word) val=$&thr rise=4 targ v(a_clk_word) val=$&thr rise=5
let clk_edge_ps  = 1e12*ck_rise
if ck_fall > ck_rise
  let clk_edge_ps = 1e12*ck_fall
end
let duty0        = 100*ck_high/ck_period
let duty180      = 100*ck_high180/ck_period
let clk_duty_pct = duty0
if abs(duty180 - 50) > abs(duty0 - 50)
  let clk_duty_pct = duty180
end
let clk_skew_ps  = 1e12*(ck_skew - 80e-12)
let clk_word_period_ps = 1e12*word_period

* ------------------------------------------------------------------------------
* Power over eight clk_word beats
* ------------------------------------------------------------------------------
meas tran buf_current avg i(vbuf_a) from=4e-9 to=9.12e-9
meas tran div_current avg i(vdiv_a) from=4e-9 to=9.12e-9
meas tran demux_current avg i(vdemux_a) from=4e-9 to=9.12e-9
let vsup = mean(v(vdd))
let clkbuf_power_uw = -1e6*vsup*buf_current
let divider_power_uw = -1e6*vsup*div_current
let demux_power_uw = -1e6*vsup*demux_current
let div_power_uw = divider_power_uw + demux_power_uw

* ------------------------------------------------------------------------------
* Capture margins at every demux flop
* ------------------------------------------------------------------------------
* Each entry is one flop: data pin, clock pin (the local clock in phase with the
* demux clock) and the capturing edge of that clock.
set data_pins = ( d0 d0 xd0.first_fall_slave_b xd0.first_rise_slave_b xd0.first_align_slave_b xd0.second_early_slave_b xd0.second_late_slave_b xd0.first_align_slave_b xd0.first_rise_slave_b d1 d1 xd1.first_fall_slave_b xd1.first_rise_slave_b xd1.first_align_slave_b xd1.second_early_slave_b xd1.second_late_slave_b xd1.first_align_slave_b xd1.first_rise_slave_b )
set clock_pins = ( xd0.ck2_p xd0.ck2_p xd0.ck2_p xd0.ck4_p xd0.ck4_p xd0.ck4_p xd0.ck4_p xd0.ck4_p xd0.ck4_p xd1.ck2_p xd1.ck2_p xd1.ck2_p xd1.ck4_p xd1.ck4_p xd1.ck4_p xd1.ck4_p xd1.ck4_p xd1.ck4_p )
set clock_edges = ( rise fall rise rise rise fall fall fall fall rise fall rise rise rise fall fall fall fall )
set clock_falls = ( 0 1 0 0 0 1 1 1 1 0 1 0 0 0 1 1 1 1 )
let setup_worst = 1
let hold_worst = 1
foreach copy a b
  let flop = 1
  while flop <= 18
    set node = x{$copy}.$clock_pins[$&flop]
    set kind = $clock_edges[$&flop]
    let above = v($node) gt thr
    let points = length(above)
    let step = above[1,points-1] - above[0,points-2]
    let count = mean(step gt 0)*length(step)
    if $clock_falls[$&flop] = 1
      let count = mean(step lt 0)*length(step)
    end
    let clock = vector(count + 2)
    let clock[0] = -1
    let clock[count + 1] = 1
    let k = 1
    while k <= count
      meas tran edge trig at=0 targ v($node) val=$&thr $kind=$&k
      let clock[k] = edge
      let k = k + 1
    end

    set node = x{$copy}.$data_pins[$&flop]
    let above = v($node) gt thr
    let step = above[1,points-1] - above[0,points-2]
    let count = mean(abs(step))*length(step)
    let k = 1
    while k <= count
      meas tran edge trig at=0 targ v($node) val=$&thr cross=$&k
      if edge ge margin_from
        if edge le margin_to
          let ahead = clock - edge
          let setup = vecmin(ahead + 10*(ahead lt 0))
          let hold = vecmin(10*(ahead gt 0) - ahead)
          if setup lt setup_worst
            let setup_worst = setup
            set setup_flop = $node
          end
          if hold lt hold_worst
            let hold_worst = hold
            set hold_flop = $node
          end
        end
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
* Word bit j of a beat: data0[j/2] for even j, data1[(j-1)/2] for odd j. Each
* output is sampled on the clk_word rising edge from its crossing list, and
* the beat boundary is found as the pattern offset with the fewest errors.
set outputs = ( data0_0 data1_0 data0_1 data1_1 data0_2 data1_2 data0_3 data1_3 )
let map_errors = 0
let beats_checked = 0
let word_hold = 1
let word_setup = 1
foreach copy a b
  set node = {$copy}_clk_word
  let above = v($node) gt thr
  let points = length(above)
  let step = above[1,points-1] - above[0,points-2]
  let count = mean(step gt 0)*length(step)
  let word = vector(count + 2)
  let word[0] = -1
  let word[count + 1] = 1
  let k = 1
  while k <= count
    meas tran edge trig at=0 targ v($node) val=$&thr rise=$&k
    let word[k] = edge
    let k = k + 1
  end
  let first = mean(word lt check_from)*length(word)
  let observed = vector(8*beats)

  let j = 1
  while j <= 8
    set node = {$copy}_$outputs[$&j]
    let above = v($node) gt thr
    let start = above[0]
    let step = above[1,points-1] - above[0,points-2]
    let count = mean(abs(step))*length(step)
    let change = vector(count + 2)
    let change[0] = -1
    let change[count + 1] = 1
    let k = 1
    while k <= count
      meas tran edge trig at=0 targ v($node) val=$&thr cross=$&k
      let change[k] = edge
      if edge ge check_from
        let after = edge - word
        let since = vecmin(after + 10*(after lt 0))
        let until = vecmin(10*(after gt 0) - after)
        if since lt word_hold
          let word_hold = since
        end
        if until lt word_setup
          let word_setup = until
        end
      end
      let k = k + 1
    end
    let beat = 0
    while beat < beats
      let sample = word[first + beat]
      let flips = mean(change lt sample)*length(change) - 1
      let observed[8*beat + j - 1] = (start + flips) % 2
      let beat = beat + 1
    end
    let j = j + 1
  end

  let position = vector(8*beats)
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
  let beats_checked = beats_checked + beats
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
