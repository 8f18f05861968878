dfe_summer testbench
* ------------------------------------------------------------------------------
* summer.sp                DFE summer gain, tap DAC and settling
* ------------------------------------------------------------------------------
.include header.spice
.include cells.spice

* Each slicer trim plate sits between its capacitor and an off switch. Without
* a shunt the matrix is singular there and some tap codes fail to converge.
.option rshunt=1e12

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
* The summer has its own supply source, so that its power excludes the loads
* and the bias.
vsummer  vdd_summer  0     {vdd}
vbench   vdd         0     {vdd}
vbias    vdd_bias    0     {vdd}

* ------------------------------------------------------------------------------
* Reference and bias
* ------------------------------------------------------------------------------
iref     0           iref  dc 50u
rref     iref        0     100k
cref     iref        0     0.2p
xbias    iref vbcg vbn_ctle vbn vbn_dac vdd_bias 0 bias

* bias line wires
cwcg     vbcg        0     '20f*wscale'
cwctle   vbn_ctle    0     '20f*wscale'
cwsum    vbn         0     '20f*wscale'
cwdac    vbn_dac     0     '20f*wscale'

* ------------------------------------------------------------------------------
* Input through both CTLE stages at code 0
* ------------------------------------------------------------------------------
* The source sits at the front end's output level, so the summer sees the CTLE's
* own output common mode.
vinp     srcp        0     dc 0.5 ac 0.5
vinn     srcn        0     dc 0.5 ac 0.5 180
rinp     srcp        fep   50
rinn     srcn        fen   50
xctle1   fep fen c1p c1n 0 0 0 0 vbn_ctle vdd 0 ctle_stage
cc1p     c1p         0     '2f*wscale'
cc1n     c1n         0     '2f*wscale'
xctle2   c1p c1n inp inn 0 0 0 0 vbn_ctle vdd 0 ctle_stage
cinp     inp         0     '6f*wscale'
cinn     inn         0     '6f*wscale'

* ------------------------------------------------------------------------------
* Feedback from the other phase's data latch
* ------------------------------------------------------------------------------
* The bench plays the other phase's slicer: set falls at 100 ps and reset at
* 415 ps. Reset is held low at the start, so the operating point has fbp low.
vset      set_src     0          pulse({vdd} 0 100p 15p 15p 50p 800p)
vreset    reset_src   0          pwl(0 0 40p 0 55p {vdd} 415p {vdd} 430p 0 480p 0 495p {vdd})
rset      set_src     set_in     50
rreset    reset_src   reset_in   50
xfeedback set_in reset_in fbp fbn vdd 0 sr_latch
cfbp      fbp         0          '4f*wscale'
cfbn      fbn         0          '4f*wscale'

* ------------------------------------------------------------------------------
* Tap code and sign
* ------------------------------------------------------------------------------
* The code bits follow vcode. Half a code is added before the floor, so each
* bit switches cleanly at whole codes.
vcode     code        0     dc 32
btap5     tap5        0     v = {vdd}*(floor((v(code) + 0.5)/32) - 2*floor((v(code) + 0.5)/64))
btap4     tap4        0     v = {vdd}*(floor((v(code) + 0.5)/16) - 2*floor((v(code) + 0.5)/32))
btap3     tap3        0     v = {vdd}*(floor((v(code) + 0.5)/8) - 2*floor((v(code) + 0.5)/16))
btap2     tap2        0     v = {vdd}*(floor((v(code) + 0.5)/4) - 2*floor((v(code) + 0.5)/8))
btap1     tap1        0     v = {vdd}*(floor((v(code) + 0.5)/2) - 2*floor((v(code) + 0.5)/4))
btap0     tap0        0     v = {vdd}*(floor(v(code) + 0.5) - 2*floor((v(code) + 0.5)/2))
vtapsign  tap_sign    0     dc {vdd}

* ------------------------------------------------------------------------------
* Summer
* ------------------------------------------------------------------------------
xsummer  inp inn outp outn fbp fbn tap5 tap4 tap3 tap2 tap1 tap0 tap_sign vbn vdd_summer 0  dfe_summer

* ------------------------------------------------------------------------------
* Slicers, latches and their clock buffer
* ------------------------------------------------------------------------------
* Rising clock edges come about 45 ps before each fbp edge, as in the DFE
* loop, so the kickback of each decision is over before the tap moves. The
* edges take 15 ps from 20 to 80 %, as the lane's clocks do.
vclk       clk_src   0      pulse(0 {vdd} 60p 25p 25p 55p 160p)
rclk       clk_src   clk_in 50
xbuffer    clk_in ck ckb vdd 0 clk_buf
cck        ck        0      '10f*wscale'
cckb       ckb       0      '0.15f*wscale'

coutp      outp      0      '3f*wscale'
coutn      outn      0      '3f*wscale'
xdata      outp outn ck sdp sdn 0 0 0 0 0 0 0 vdd 0 strongarm
csdp       sdp       0      '0.15f*wscale'
csdn       sdn       0      '0.15f*wscale'
xdlatch    sdn sdp qd qdb vdd 0 sr_latch
cqd        qd        0      '3f*wscale'
cqdb       qdb       0      '0.15f*wscale'
xerror     outp outn ck sep sen 0 0 0 0 0 0 0 vdd 0 strongarm
csep       sep       0      '0.15f*wscale'
csen       sen       0      '0.15f*wscale'
xelatch    sen sep qe qeb vdd 0 sr_latch
cqe        qe        0      '3f*wscale'
cqeb       qeb       0      '0.15f*wscale'

.nodeset v(xdlatch.s_b)=0 v(xdlatch.r_b)=0 v(qd)=0 v(qdb)={vdd}
.nodeset v(xelatch.s_b)=0 v(xelatch.r_b)=0 v(qe)=0 v(qeb)={vdd}

.control
set noaskquit

* ------------------------------------------------------------------------------
* Tap DAC sweep
* ------------------------------------------------------------------------------
* T is half the output change when fbp toggles, so that fbp high gives -T. The
* input is balanced and the cell symmetric, so fbp low alone gives +T.
set taplist = ( )
set powerlist = ( )
set cmlist = ( )
set taillist = ( )
set daclist = ( )
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63
  alter vcode dc = $code
  op
  let tap = (v(outp) - v(outn))*1000
  let power = -i(vsummer)*v(vdd)*1000
  let cm = (v(outp) + v(outn))/2

  * headroom, Vds less the saturation voltage: main tails, DAC units and their reference
  let tailp = v(xsummer.sp) - @n.xsummer.n3[vdssat]
  let tailn = v(xsummer.sn) - @n.xsummer.n4[vdssat]
  let tail = (tailp + tailn - abs(tailp - tailn))/2
  let dac = v(xsummer.dac_mirror) - v(xsummer.dac_reference) - @n.xsummer.n45[vdssat]
  let bit = v(xsummer.leg0) - @n.xsummer.n19[vdssat]
  let dac = (dac + bit - abs(dac - bit))/2
  let bit = v(xsummer.leg1) - @n.xsummer.n20[vdssat]
  let dac = (dac + bit - abs(dac - bit))/2
  let bit = v(xsummer.leg2) - @n.xsummer.n21[vdssat]
  let dac = (dac + bit - abs(dac - bit))/2
  let bit = v(xsummer.leg3) - @n.xsummer.n22[vdssat]
  let dac = (dac + bit - abs(dac - bit))/2
  let bit = v(xsummer.leg4) - @n.xsummer.n23[vdssat]
  let dac = (dac + bit - abs(dac - bit))/2
  let bit = v(xsummer.leg5) - @n.xsummer.n24[vdssat]
  let dac = (dac + bit - abs(dac - bit))/2

  set taplist = ( $taplist $&tap )
  set powerlist = ( $powerlist $&power )
  set cmlist = ( $cmlist $&cm )
  set taillist = ( $taillist $&tail )
  set daclist = ( $daclist $&dac )
end
let supply = v(vdd)
set vsupply = "$&supply"
alter vcode dc = 32

compose tapmv values $taplist
compose powermw values $powerlist
compose cmcode values $cmlist
compose tailcode values $taillist
compose daccode values $daclist
let lsb = (tapmv[63] - tapmv[0])/63
let step = tapmv[1,63] - tapmv[0,62]
let dnl = vecmax(abs(step/lsb - 1))
let code0 = tapmv[0]
let code8 = tapmv[8]
let code16 = tapmv[16]
let code32 = tapmv[32]
let code48 = tapmv[48]
let code63 = tapmv[63]
let powermax = vecmax(powermw)
let cmlow = vecmin(cmcode)
let cmhigh = vecmax(cmcode)
let cm = cmcode[32]
let tailmin = vecmin(tailcode)
let dacmin = vecmin(daccode)
set figure_tap_lsb_mv = "$&lsb"
set figure_tap_full_scale_mv = "$&code63"
set figure_tap_code0_mv = "$&code0"
set figure_tap_code8_mv = "$&code8"
set figure_tap_code16_mv = "$&code16"
set figure_tap_code32_mv = "$&code32"
set figure_tap_code48_mv = "$&code48"
set figure_tap_code63_mv = "$&code63"
set figure_tap_dnl_max_lsb = "$&dnl"
set figure_summer_power_mw = "$&powermax"
set figure_summer_out_cm_min_v = "$&cmlow"
set figure_summer_out_cm_max_v = "$&cmhigh"
set figure_summer_out_cm_v = "$&cm"
set figure_summer_tail_margin_v = "$&tailmin"
set figure_summer_dac_margin_v = "$&dacmin"

* ------------------------------------------------------------------------------
* Sign check, code 32 with tap_sign low
* ------------------------------------------------------------------------------
alter vtapsign dc = 0
op
let tapminus = (v(outp) - v(outn))*1000
set figure_tap_code32_sign0_mv = "$&tapminus"
alter vtapsign dc = $vsupply

* ------------------------------------------------------------------------------
* Main path gain and bandwidth, code 32
* ------------------------------------------------------------------------------
* Measure results go to /dev/null to keep the figure list clean. A failed
* measure still stops the run, because its missing vector is used next.
ac dec 20 1e7 1e12
let gain = db((v(outp) - v(outn))/(v(inp) - v(inn)))
meas ac gainlow find gain at=1e7 > /dev/null
set gainsmall = "$&gainlow"
let gaincut = gain - gainlow
meas ac cutoff when gaincut=-3 > /dev/null
let bw = cutoff/1e9
set figure_summer_gain_db = "$&gainlow"
set figure_summer_bw_ghz = "$&bw"

* ------------------------------------------------------------------------------
* Large-signal gain at +-150 mV
* ------------------------------------------------------------------------------
* The CTLE sits in front, so the swing is read at the summer's own input.
* log10 of a negative ratio stops the run, so an inverted main path is caught.
alter vinp dc = 0.656
alter vinn dc = 0.344
op
let swingpos = v(outp) - v(outn)
let inputpos = v(inp) - v(inn)
set outpos = "$&swingpos"
set inpos = "$&inputpos"

alter vinp dc = 0.344
alter vinn dc = 0.656
op
let ratio = ($outpos - (v(outp) - v(outn)))/($inpos - (v(inp) - v(inn)))
let compression = $gainsmall - 20*log10(ratio)
let span = $inpos - (v(inp) - v(inn))
set figure_summer_compression_db = "$&compression"
set figure_summer_compression_span_v = "$&span"
alter vinp dc = 0.5
alter vinn dc = 0.5

* ------------------------------------------------------------------------------
* Tap settling at code 32, both fbp edges
* ------------------------------------------------------------------------------
tran 1p 700p
let outdiff = v(outp) - v(outn)
let fbpnorm = v(fbp)/v(vdd)
meas tran low find outdiff at=95p > /dev/null
meas tran high find outdiff at=365p > /dev/null
meas tran final find outdiff at=685p > /dev/null
let risenorm = (outdiff - low)/(high - low)
let fallnorm = (outdiff - high)/(final - high)
meas tran riseedge when fbpnorm=0.5 rise=1 > /dev/null
meas tran risesettled when risenorm=0.9 rise=1 > /dev/null
meas tran falledge when fbpnorm=0.5 fall=1 > /dev/null
meas tran fallsettled when fallnorm=0.9 rise=1 from=410p > /dev/null
let riseps = (risesettled - riseedge)*1e12
let fallps = (fallsettled - falledge)*1e12
let settle = max(riseps, fallps)
set figure_tap_settle_ps = "$&settle"
set figure_tap_settle_fall_ps = "$&fallps"

* ------------------------------------------------------------------------------
* Kickback of both slicers on the summer output, code 0
* ------------------------------------------------------------------------------
* When the slicer clock rises, the input pairs of both slicers turn on and draw
* charge from the summer output in proportion to its level, so the output dips
* for a few picoseconds about the sampling instant. The dip is read as a
* fraction of the output just before the clock, at +-120 mV at the CTLE input,
* and timed from the source clock edge at 232.5 ps, as clk_to_sample is.
alter vcode dc = 0
alter vinp dc = 0.56
alter vinn dc = 0.44
tran 0.25p 330p
let outdiff = v(outp) - v(outn)
meas tran kickbase find outdiff at=232p > /dev/null
let kickfrac = (outdiff - kickbase)/kickbase
meas tran kickmin min kickfrac from=232p to=300p > /dev/null
meas tran kickminat min_at kickfrac from=232p to=300p > /dev/null
let onsetlevel = kickmin*0.1
let endlevel = kickmin*0.37
meas tran kickstart when kickfrac=$&onsetlevel fall=1 from=232p > /dev/null
meas tran kickstop when kickfrac=$&endlevel rise=1 from=$&kickminat > /dev/null
let kickdepth = -kickmin
let kickonset = (kickstart - 232.5e-12)*1e12
let kickpeak = (kickminat - 232.5e-12)*1e12
let kickend = (kickstop - 232.5e-12)*1e12
let kicklevel = abs(kickbase)*1000
set depth0 = "$&kickdepth"
set onset0 = "$&kickonset"
set peak0 = "$&kickpeak"
set end0 = "$&kickend"
set level0 = "$&kicklevel"

alter vinp dc = 0.44
alter vinn dc = 0.56
tran 0.25p 330p
let outdiff = v(outp) - v(outn)
meas tran kickbase find outdiff at=232p > /dev/null
let kickfrac = (outdiff - kickbase)/kickbase
meas tran kickmin min kickfrac from=232p to=300p > /dev/null
meas tran kickminat min_at kickfrac from=232p to=300p > /dev/null
let onsetlevel = kickmin*0.1
let endlevel = kickmin*0.37
meas tran kickstart when kickfrac=$&onsetlevel fall=1 from=232p > /dev/null
meas tran kickstop when kickfrac=$&endlevel rise=1 from=$&kickminat > /dev/null
let kickdepth = -kickmin
let kickonset = (kickstart - 232.5e-12)*1e12
let kickpeak = (kickminat - 232.5e-12)*1e12
let kickend = (kickstop - 232.5e-12)*1e12
let kicklevel = abs(kickbase)*1000
set depth1 = "$&kickdepth"
set onset1 = "$&kickonset"
set peak1 = "$&kickpeak"
set end1 = "$&kickend"
set level1 = "$&kicklevel"

let depth = ($depth0 + $depth1)/2
let onset = ($onset0 + $onset1)/2
let peak  = ($peak0 + $peak1)/2
let ended = ($end0 + $end1)/2
let level = ($level0 + $level1)/2
set figure_kick_depth = "$&depth"
set figure_kick_onset_ps = "$&onset"
set figure_kick_peak_ps = "$&peak"
set figure_kick_end_ps = "$&ended"
set figure_kick_level_mv = "$&level"
alter vinp dc = 0.5
alter vinn dc = 0.5

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
* Figures are printed together after the last analysis. Earlier echoes can be
* split across stdout and stderr output of the analyses and misread.
echo "summer_out_cm_v = $figure_summer_out_cm_v"
echo "tap_lsb_mv = $figure_tap_lsb_mv"
echo "tap_full_scale_mv = $figure_tap_full_scale_mv"
echo "tap_code0_mv = $figure_tap_code0_mv"
echo "tap_code8_mv = $figure_tap_code8_mv"
echo "tap_code16_mv = $figure_tap_code16_mv"
echo "tap_code32_mv = $figure_tap_code32_mv"
echo "tap_code48_mv = $figure_tap_code48_mv"
echo "tap_code63_mv = $figure_tap_code63_mv"
echo "tap_dnl_max_lsb = $figure_tap_dnl_max_lsb"
echo "summer_power_mw = $figure_summer_power_mw"
echo "summer_out_cm_min_v = $figure_summer_out_cm_min_v"
echo "summer_out_cm_max_v = $figure_summer_out_cm_max_v"
echo "tap_code32_sign0_mv = $figure_tap_code32_sign0_mv"
echo "summer_gain_db = $figure_summer_gain_db"
echo "summer_bw_ghz = $figure_summer_bw_ghz"
echo "summer_compression_db = $figure_summer_compression_db"
echo "tap_settle_ps = $figure_tap_settle_ps"
echo "tap_settle_fall_ps = $figure_tap_settle_fall_ps"
echo "summer_tail_margin_v = $figure_summer_tail_margin_v"
echo "summer_dac_margin_v = $figure_summer_dac_margin_v"
echo "summer_compression_span_v = $figure_summer_compression_span_v"
echo "kick_depth = $figure_kick_depth"
echo "kick_onset_ps = $figure_kick_onset_ps"
echo "kick_peak_ps = $figure_kick_peak_ps"
echo "kick_end_ps = $figure_kick_end_ps"
echo "kick_level_mv = $figure_kick_level_mv"
quit
.endc
.end
