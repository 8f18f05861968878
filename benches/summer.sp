dfe_summer testbench
* ------------------------------------------------------------------------------
* summer.sp                DFE summer gain, tap DAC and settling
* ------------------------------------------------------------------------------
.include header.spice
.include cells.spice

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
* Input from CTLE2
* ------------------------------------------------------------------------------
vinp     srcp        0     dc 0.45 ac 0.5
vinn     srcn        0     dc 0.45 ac 0.5 180
rinp     srcp        inp   50
rinn     srcn        inn   50
cinp     inp         0     '6f*wscale'
cinn     inn         0     '6f*wscale'

* ------------------------------------------------------------------------------
* Feedback from the other phase's data latch
* ------------------------------------------------------------------------------
* Each source drives the complement of its net through one inverter, so a
* high vfbp_bar gives a low fbp.
vfbp_bar  fbp_src     0          dc {vdd}  pulse({vdd} 0 100p 15p 15p 300p 800p)
vfbn_bar  fbn_src     0          dc 0      pulse(0 {vdd} 100p 15p 15p 300p 800p)
rfbp      fbp_src     fbp_gate   50
rfbn      fbn_src     fbn_gate   50
Nfbp_up   fbp         fbp_gate   vdd   vdd   pmos_lvt l=20n nfin=8 nf=1
Nfbp_dn   fbp         fbp_gate   0     0     nmos_lvt l=20n nfin=6 nf=1
Nfbn_up   fbn         fbn_gate   vdd   vdd   pmos_lvt l=20n nfin=8 nf=1
Nfbn_dn   fbn         fbn_gate   0     0     nmos_lvt l=20n nfin=6 nf=1
cfbp      fbp         0          '4f*wscale'
cfbn      fbn         0          '4f*wscale'

* ------------------------------------------------------------------------------
* Tap code 32 and sign
* ------------------------------------------------------------------------------
vtap5     tap5        0     dc {vdd}
vtap4     tap4        0     dc 0
vtap3     tap3        0     dc 0
vtap2     tap2        0     dc 0
vtap1     tap1        0     dc 0
vtap0     tap0        0     dc 0
vtapsign  tap_sign    0     dc {vdd}

* ------------------------------------------------------------------------------
* Summer
* ------------------------------------------------------------------------------
xsummer  inp inn outp outn fbp fbn tap5 tap4 tap3 tap2 tap1 tap0 tap_sign vbn vdd_summer 0  dfe_summer

* ------------------------------------------------------------------------------
* Slicer load
* ------------------------------------------------------------------------------
* Two StrongARM input pairs of 16 fins, as in the slicer, with tails held by
* current sinks.
Nslicer1p  vdd    outp   tail1  0  nmos_lvt l=20n nfin=16 nf=1
Nslicer1n  vdd    outn   tail1  0  nmos_lvt l=20n nfin=16 nf=1
Nslicer2p  vdd    outp   tail2  0  nmos_lvt l=20n nfin=16 nf=1
Nslicer2n  vdd    outn   tail2  0  nmos_lvt l=20n nfin=16 nf=1
itail1     tail1  0      50u
itail2     tail2  0      50u
coutp      outp   0      '3f*wscale'
coutn      outn   0      '3f*wscale'

.control
set noaskquit

* ------------------------------------------------------------------------------
* Operating point
* ------------------------------------------------------------------------------
op
let supply = v(vdd)
set vsupply = "$&supply"
let cm = (v(outp) + v(outn))/2
set figure_summer_out_cm_v = "$&cm"

* ------------------------------------------------------------------------------
* Tap DAC sweep
* ------------------------------------------------------------------------------
* T is half the output change when fbp toggles, so that fbp high gives -T.
set taplist = ( )
set powerlist = ( )
set cmlist = ( )
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63
  let level5 = (floor($code/32) - 2*floor($code/64))*$vsupply
  let level4 = (floor($code/16) - 2*floor($code/32))*$vsupply
  let level3 = (floor($code/8) - 2*floor($code/16))*$vsupply
  let level2 = (floor($code/4) - 2*floor($code/8))*$vsupply
  let level1 = (floor($code/2) - 2*floor($code/4))*$vsupply
  let level0 = ($code - 2*floor($code/2))*$vsupply
  alter vtap5 dc = $&level5
  alter vtap4 dc = $&level4
  alter vtap3 dc = $&level3
  alter vtap2 dc = $&level2
  alter vtap1 dc = $&level1
  alter vtap0 dc = $&level0

  alter vfbp_bar dc = 0
  alter vfbn_bar dc = $vsupply
  op
  let high = v(outp) - v(outn)
  set fbhigh = "$&high"

  alter vfbp_bar dc = $vsupply
  alter vfbn_bar dc = 0
  op
  let tap = (v(outp) - v(outn) - $fbhigh)*500
  let power = -i(vsummer)*v(vdd)*1000
  let cm = (v(outp) + v(outn))/2
  set taplist = ( $taplist $&tap )
  set powerlist = ( $powerlist $&power )
  set cmlist = ( $cmlist $&cm )
end

compose tapmv values $taplist
compose powermw values $powerlist
compose cmcode values $cmlist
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

* ------------------------------------------------------------------------------
* Sign check, code 32 with tap_sign low
* ------------------------------------------------------------------------------
alter vtap5 dc = $vsupply
alter vtap4 dc = 0
alter vtap3 dc = 0
alter vtap2 dc = 0
alter vtap1 dc = 0
alter vtap0 dc = 0
alter vtapsign dc = 0

alter vfbp_bar dc = 0
alter vfbn_bar dc = $vsupply
op
let high = v(outp) - v(outn)
set fbhigh = "$&high"

alter vfbp_bar dc = $vsupply
alter vfbn_bar dc = 0
op
let tapminus = (v(outp) - v(outn) - $fbhigh)*500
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
* log10 of a negative ratio stops the run, so an inverted main path is caught.
alter vinp dc = 0.525
alter vinn dc = 0.375
op
let swingpos = v(outp) - v(outn)
set outpos = "$&swingpos"

alter vinp dc = 0.375
alter vinn dc = 0.525
op
let ratio = ($outpos - (v(outp) - v(outn)))/0.3
let compression = $gainsmall - 20*log10(ratio)
set figure_summer_compression_db = "$&compression"
alter vinp dc = 0.45
alter vinn dc = 0.45

* ------------------------------------------------------------------------------
* Tap settling at code 32, both fbp edges
* ------------------------------------------------------------------------------
tran 0.2p 700p
let outdiff = v(outp) - v(outn)
let fbpnorm = v(fbp)/v(vdd)
meas tran low find outdiff at=95p > /dev/null
meas tran high find outdiff at=400p > /dev/null
meas tran final find outdiff at=700p > /dev/null
let risenorm = (outdiff - low)/(high - low)
let fallnorm = (outdiff - high)/(final - high)
meas tran riseedge when fbpnorm=0.5 rise=1 > /dev/null
meas tran risesettled when risenorm=0.9 rise=1 > /dev/null
meas tran falledge when fbpnorm=0.5 fall=1 > /dev/null
meas tran fallsettled when fallnorm=0.9 rise=1 from=400p > /dev/null
let riseps = (risesettled - riseedge)*1e12
let fallps = (fallsettled - falledge)*1e12
let settle = max(riseps, fallps)
set figure_tap_settle_ps = "$&settle"
set figure_tap_settle_fall_ps = "$&fallps"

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
quit
.endc
.end
