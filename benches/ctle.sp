Wickfin CTLE bench
* ------------------------------------------------------------------------------
* ctle.sp                  two cascaded CTLE stages over every code
* ------------------------------------------------------------------------------
.include header.spice
.include cells.spice

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
* One source per block, so the CTLE power leaves out the bias and the loads.
vctle   vdd       0      {vdd}
vbias   vdd_bias  0      {vdd}
vsum    vdd_sum   0      {vdd}

* ------------------------------------------------------------------------------
* Reference and bias
* ------------------------------------------------------------------------------
iref    0         iref   dc 50u
rref    iref      0      100k
cref    iref      0      0.2p
xbias   iref vbcg vbn vbn_sum vbn_dac vdd_bias 0 bias

* bias line wires
cwcg    vbcg      0      '20f*wscale'
cwctle  vbn       0      '20f*wscale'
cwsum   vbn_sum   0      '20f*wscale'
cwdac   vbn_dac   0      '20f*wscale'

* ------------------------------------------------------------------------------
* Differential source, 50 ohm per side, at the front end's output level
* ------------------------------------------------------------------------------
vcm     cm       0      0.50
vsigp   drvp     cm     dc 0 ac 0.5
esign   drvn     cm     drvp cm -1
rsrcp   drvp     inp    50
rsrcn   drvn     inn    50

* ------------------------------------------------------------------------------
* Codes, set by the control loop
* ------------------------------------------------------------------------------
vcode3  code3    0      0
vcode2  code2    0      0
vcode1  code1    0      0
vcode0  code0    0      0

* ------------------------------------------------------------------------------
* CTLE1, wire, CTLE2
* ------------------------------------------------------------------------------
xctle1  inp  inn  midp midn code3 code2 code1 code0 vbn vdd 0 ctle_stage
cmidp   midp     0      '2f*wscale'
cmidn   midn     0      '2f*wscale'
xctle2  midp midn outp outn code3 code2 code1 code0 vbn vdd 0 ctle_stage

* ------------------------------------------------------------------------------
* Load: wire and the summers of both phases, tap code 32
* ------------------------------------------------------------------------------
coutp   outp     0      '6f*wscale'
coutn   outn     0      '6f*wscale'

vtaphi  tap_high 0      {vdd}
vfbp    fbp      0      {vdd}
vfbn    fbn      0      0
xsum0   outp outn sum0p sum0n fbp fbn tap_high 0 0 0 0 0 tap_high vbn_sum vdd_sum 0 dfe_summer
xsum1   outp outn sum1p sum1n fbn fbp tap_high 0 0 0 0 0 tap_high vbn_sum vdd_sum 0 dfe_summer
csum0p  sum0p    0      '3f*wscale'
csum0n  sum0n    0      '3f*wscale'
csum1p  sum1p    0      '3f*wscale'
csum1n  sum1n    0      '3f*wscale'

* Output pole probes, AC zero except in the pole runs
iprobe1p 0        midp   dc 0 ac 0
iprobe1n 0        midn   dc 0 ac 0
iprobe2p 0        outp   dc 0 ac 0
iprobe2n 0        outn   dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames

* ------------------------------------------------------------------------------
* Operating point at code 0
* ------------------------------------------------------------------------------
op
let supply = v(vdd)
set supply = "$&supply"
let mid_cm = (v(midp) + v(midn)) / 2
let out_cm = (v(outp) + v(outn)) / 2
let vbn_level = v(vbn)
let power = -i(vctle) * v(vdd) * 1000
echo "ctle_mid_cm_v = $&mid_cm"
echo "ctle_out_cm_v = $&out_cm"
echo "ctle_vbn_v = $&vbn_level"
echo "ctle_power_mw = $&power"

* tail headroom, Vds less the saturation voltage, the lesser side of each stage
let tail1p = v(xctle1.sp) - @n.xctle1.n3[vdssat]
let tail1n = v(xctle1.sn) - @n.xctle1.n4[vdssat]
let tail2p = v(xctle2.sp) - @n.xctle2.n3[vdssat]
let tail2n = v(xctle2.sn) - @n.xctle2.n4[vdssat]
let tail1 = (tail1p + tail1n - abs(tail1p - tail1n)) / 2
let tail2 = (tail2p + tail2n - abs(tail2p - tail2n)) / 2
echo "ctle1_tail_margin_v = $&tail1"
echo "ctle2_tail_margin_v = $&tail2"

* ------------------------------------------------------------------------------
* AC sweep of every code
* ------------------------------------------------------------------------------
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let level3 = floor($code / 8) * $supply
  let level2 = (floor($code / 4) % 2) * $supply
  let level1 = (floor($code / 2) % 2) * $supply
  let level0 = ($code % 2) * $supply
  alter vcode3 dc = $&level3
  alter vcode2 dc = $&level2
  alter vcode1 dc = $&level1
  alter vcode0 dc = $&level0
  ac dec 20 10meg 40g

  let h = (v(outp) - v(outn)) / (v(inp) - v(inn))
  let h_real = real(h)
  let h_imag = imag(h)
  wrdata ctle_code{$code}.txt h_real h_imag

  meas ac gain_low  find vdb(h) at=10e6
  meas ac gain_high find vdb(h) at=6.25e9
  let boost = gain_high - gain_low
  echo "ctle_boost_code{$code}_db = $&boost"
  echo "ctle_dc_gain_code{$code}_db = $&gain_low"
end

* ------------------------------------------------------------------------------
* Top code: totals, each stage, peak
* ------------------------------------------------------------------------------
echo "ctle_boost_db = $&boost"
echo "ctle_dc_gain_db = $&gain_low"

* Stage figures are the lower of CTLE1 (loaded by CTLE2) and CTLE2 (loaded by the summers).
let h1 = (v(midp) - v(midn)) / (v(inp) - v(inn))
let h2 = (v(outp) - v(outn)) / (v(midp) - v(midn))
meas ac first_low   find vdb(h1) at=10e6
meas ac first_high  find vdb(h1) at=6.25e9
meas ac second_low  find vdb(h2) at=10e6
meas ac second_high find vdb(h2) at=6.25e9
let boost_first = first_high - first_low
let boost_second = second_high - second_low
let boost_stage = boost_first
if boost_second < boost_first
  let boost_stage = boost_second
end
echo "ctle_boost_first_db = $&boost_first"
echo "ctle_boost_second_db = $&boost_second"
echo "ctle_boost_stage_db = $&boost_stage"

* The peak is the geometric mean of the two 0.1 dB points around the maximum.
meas ac gain_peak max vdb(h)
let peak_edge = gain_peak - 0.1
meas ac peak_rise when vdb(h)=peak_edge rise=1
meas ac peak_fall when vdb(h)=peak_edge fall=last
let peak_ghz = sqrt(peak_rise * peak_fall) / 1e9
echo "ctle_peak_ghz = $&peak_ghz"

* ------------------------------------------------------------------------------
* Output poles at the top code, by current into each stage output
* ------------------------------------------------------------------------------
alter vsigp acmag = 0
alter iprobe1p acmag = 0.5
alter iprobe1n acmag = -0.5
ac dec 40 10meg 100g
let z1 = v(midp) - v(midn)
meas ac z1_low find vdb(z1) at=10e6
let z1_edge = z1_low - 3
meas ac pole_first when vdb(z1)=z1_edge
let pole_first = pole_first / 1e9
echo "ctle_pole_first_ghz = $&pole_first"

alter iprobe1p acmag = 0
alter iprobe1n acmag = 0
alter iprobe2p acmag = 0.5
alter iprobe2n acmag = -0.5
ac dec 40 10meg 100g
let z2 = v(outp) - v(outn)
meas ac z2_low find vdb(z2) at=10e6
let z2_edge = z2_low - 3
meas ac pole_second when vdb(z2)=z2_edge
let pole_second = pole_second / 1e9
echo "ctle_pole_second_ghz = $&pole_second"

* ------------------------------------------------------------------------------
* Compression of both stages at +-150 mV, top code
* ------------------------------------------------------------------------------
dc vsigp -0.075 0.075 0.0025
let vin = v(inp) - v(inn)
let vout = v(outp) - v(outn)
let slope = deriv(vout) / deriv(vin)
meas dc slope_zero find slope at=0
meas dc out_high   find vout at=0.075
meas dc out_low    find vout at=-0.075
meas dc in_high    find vin at=0.075
meas dc in_low     find vin at=-0.075
let compression = 100 * (1 - (out_high - out_low) / (in_high - in_low) / slope_zero)
echo "ctle_compression_pct = $&compression"

quit
.endc
.end
