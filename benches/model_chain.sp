Wickfin receiver chain for the link model
* ------------------------------------------------------------------------------
* model_chain.sp           block transfers, noise and DC curves
* ------------------------------------------------------------------------------
.include header.spice
.include cells.spice

* KLU gives wrong .noise results, so this deck runs on the Sparse solver.
.option sparse

* ------------------------------------------------------------------------------
* One phase with its tap held at code 0 and its slicers in reset
* ------------------------------------------------------------------------------
* The slicer clocks are held low, the reset state in which the slicers load the
* summer while its output settles before each sampling edge.
.subckt held_phase inp inn sump sumn vbn vdd vss
xsum  inp inn sump sumn vdd vss vss vss vss vss vss vss vdd vbn vdd vss  dfe_summer
csump sump  vss  '3f*wscale'
csumn sumn  vss  '3f*wscale'
xsd   sump sumn vss sdp sdn vss vss vss vss vss vss vss vdd vss  strongarm
csdp  sdp   vss  '0.15f*wscale'
csdn  sdn   vss  '0.15f*wscale'
xse   sump sumn vss sep sen vss vss vss vss vss vss vss vdd vss  strongarm
csep  sep   vss  '0.15f*wscale'
csen  sen   vss  '0.15f*wscale'
.ends held_phase

* ------------------------------------------------------------------------------
* Supply, reference and bias
* ------------------------------------------------------------------------------
vdd       vdd       0         {vdd}
iiref     0         iref      dc 50u
rirefsrc  iref      0         100k
cirefsrc  iref      0         0.2p
xbias     iref vbcg vbn_ctle vbn_sum vbn_dac vdd 0  bias
cvbcg     vbcg      0         '20f*wscale'
cvbnctle  vbn_ctle  0         '20f*wscale'
cvbnsum   vbn_sum   0         '20f*wscale'
cvbndac   vbn_dac   0         '20f*wscale'

* ------------------------------------------------------------------------------
* Codes, set by the control block
* ------------------------------------------------------------------------------
vvga4     vga4      0         {vdd}
vvga3     vga3      0         {vdd}
vvga2     vga2      0         {vdd}
vvga1     vga1      0         {vdd}
vvga0     vga0      0         {vdd}
vctle3    ctle3     0         {vdd}
vctle2    ctle2     0         {vdd}
vctle1    ctle1     0         {vdd}
vctle0    ctle0     0         {vdd}

* ------------------------------------------------------------------------------
* Pad source, 50 ohm per leg
* ------------------------------------------------------------------------------
* vcm is moved to the pads' own level before the sweeps, so no common-mode
* current flows in the source resistors. The sense sources carry the pad current.
vcm       cm        0         0
vsrcp     srcp      cm        dc 0 ac 0.5
esrcn     srcn      cm        srcp cm -1
rsrcp     srcp      senp      50
rsrcn     srcn      senn      50
vsenp     senp      inp       0
vsenn     senn      inn       0
cpadp     inp       0         '200f*cscale'
cpadn     inn       0         '200f*cscale'
cinp      inp       0         '10f*wscale'
cinn      inn       0         '10f*wscale'

* ------------------------------------------------------------------------------
* Chain: gain DAC, front end, CTLE1, CTLE2, both phases
* ------------------------------------------------------------------------------
xdac      vga4 vga3 vga2 vga1 vga0 vgp vgn vbn_dac vdd 0  gain_dac
cvgp      vgp       0         '0.15f*wscale'
cvgn      vgn       0         '0.15f*wscale'
xfe       inp inn fep fen vgp vgn vbcg vdd 0  rx_term_vga
cfep      fep       0         '2f*wscale'
cfen      fen       0         '2f*wscale'
xctle1    fep fen c1p c1n ctle3 ctle2 ctle1 ctle0 vbn_ctle vdd 0  ctle_stage
cc1p      c1p       0         '2f*wscale'
cc1n      c1n       0         '2f*wscale'
xctle2    c1p c1n c2p c2n ctle3 ctle2 ctle1 ctle0 vbn_ctle vdd 0  ctle_stage
cc2p      c2p       0         '6f*wscale'
cc2n      c2n       0         '6f*wscale'
xph0      c2p c2n s0p s0n vbn_sum vdd 0  held_phase
xph1      c2p c2n s1p s1n vbn_sum vdd 0  held_phase

.control
set noaskquit

* The bench runs this deck in parts, each with its own share of the codes.
set vga_codes = ( 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 )
set ctle_codes = ( 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 )
set write_levels = 1

* ------------------------------------------------------------------------------
* Common modes
* ------------------------------------------------------------------------------
* The pads settle at the termination's own level with the source open. The
* stage levels go to model_levels.spice for model_stages.sp, run next.
alter rsrcp = 1e12
alter rsrcn = 1e12
op
let padcm = (v(inp) + v(inn))/2
set padcm = "$&padcm"
alter vcm dc = $padcm
alter rsrcp = 50
alter rsrcn = 50
op
let supply = v(vdd)
set supply = "$&supply"
let fecm = (v(fep) + v(fen))/2
let c1cm = (v(c1p) + v(c1n))/2
let c2cm = (v(c2p) + v(c2n))/2
set fecm = "$&fecm"
set c1cm = "$&c1cm"
set c2cm = "$&c2cm"
if $write_levels = 1
  echo ".param frontend_cm = $fecm" > model_levels.spice
  echo ".param ctle1_cm = $c1cm" >> model_levels.spice
  echo ".param ctle2_cm = $c2cm" >> model_levels.spice
end
destroy all

* ------------------------------------------------------------------------------
* Every gain code, CTLE at code 15
* ------------------------------------------------------------------------------
* The AC grid is 500 linear points from 100 MHz to 50 GHz in 100 MHz steps, so
* it starts at its own spacing and serves an FFT directly. The noise spectra are
* flat to a few GHz and bend smoothly above, so 50 linear points serve them and
* the bench interpolates them onto the AC grid.
foreach code $vga_codes
  let level4 = floor($code/16)*$supply
  let level3 = (floor($code/8) - 2*floor($code/16))*$supply
  let level2 = (floor($code/4) - 2*floor($code/8))*$supply
  let level1 = (floor($code/2) - 2*floor($code/4))*$supply
  let level0 = ($code - 2*floor($code/2))*$supply
  alter vvga4 dc = $&level4
  alter vvga3 dc = $&level3
  alter vvga2 dc = $&level2
  alter vvga1 dc = $&level1
  alter vvga0 dc = $&level0

  ac lin 500 100meg 50g
  let pad  = v(inp) - v(inn)
  let ipad = (i(vsenp) - i(vsenn))/2
  let fe   = v(fep) - v(fen)
  write model_ac_vga{$code}.raw pad ipad fe
  destroy all

  noise v(fep,fen) vsrcp lin 50 100meg 50g
  setplot previous
  write model_noise_frontend{$code}.raw onoise_spectrum
  destroy all

  * The pads reach 0.42 V in the link model at any code, so a source of 0.58 V
  * a leg, from 0.51 V at the pads at ff to 0.63 V at ss, covers them with
  * margin. At 0.6 V the sweep at gain code 2 takes ten times the Newton
  * iterations at tt.
  dc vsrcp -0.58 0.58 0.02
  let vin  = v(inp) - v(inn)
  let vout = v(fep) - v(fen)
  write model_dc_frontend{$code}.raw vin vout
  destroy all
end

* ------------------------------------------------------------------------------
* Every CTLE code, gain code 31
* ------------------------------------------------------------------------------
* The gain code is set here, since a part may end its gain loop below code 31.
alter vvga4 dc = $supply
alter vvga3 dc = $supply
alter vvga2 dc = $supply
alter vvga1 dc = $supply
alter vvga0 dc = $supply
foreach code $ctle_codes
  let level3 = floor($code/8)*$supply
  let level2 = (floor($code/4) - 2*floor($code/8))*$supply
  let level1 = (floor($code/2) - 2*floor($code/4))*$supply
  let level0 = ($code - 2*floor($code/2))*$supply
  alter vctle3 dc = $&level3
  alter vctle2 dc = $&level2
  alter vctle1 dc = $&level1
  alter vctle0 dc = $&level0

  ac lin 500 100meg 50g
  let fe  = v(fep) - v(fen)
  let c1  = v(c1p) - v(c1n)
  let c2  = v(c2p) - v(c2n)
  let sum = v(s0p) - v(s0n)
  write model_ac_ctle{$code}.raw fe c1 c2 sum
  destroy all
end

echo "model_pad_cm_v = $padcm"
echo "model_frontend_cm_v = $fecm"
echo "model_ctle1_cm_v = $c1cm"
echo "model_ctle2_cm_v = $c2cm"
quit
.endc
.end
