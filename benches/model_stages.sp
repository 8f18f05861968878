Wickfin receiver stages with quiet inputs for the link model
* ------------------------------------------------------------------------------
* model_stages.sp          CTLE and summer noise and DC curves
* ------------------------------------------------------------------------------
.include header.spice
.include cells.spice
.include model_levels.spice

* KLU gives wrong .noise results, so this deck runs on the Sparse solver.
.option sparse

* ------------------------------------------------------------------------------
* One phase with its tap held at code 0 and its slicers in reset
* ------------------------------------------------------------------------------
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
* CTLE code, set by the control block
* ------------------------------------------------------------------------------
vctle3    ctle3     0         {vdd}
vctle2    ctle2     0         {vdd}
vctle1    ctle1     0         {vdd}
vctle0    ctle0     0         {vdd}

* ------------------------------------------------------------------------------
* Quiet inputs
* ------------------------------------------------------------------------------
* Each stage is driven from ideal sources at the common mode that model_chain.sp
* found in the chain, and loaded as in the chain, so its output noise is its
* own. vstage moves every stage's differential input at once in the DC sweep.
vstage    stage     0         dc 0 ac 1
vq1cm     q1cm      0         {frontend_cm}
eq1p      q1p       q1cm      stage 0  0.5
eq1n      q1n       q1cm      stage 0 -0.5
vq2cm     q2cm      0         {ctle1_cm}
eq2p      q2p       q2cm      stage 0  0.5
eq2n      q2n       q2cm      stage 0 -0.5
vq3cm     q3cm      0         {ctle2_cm}
eq3p      q3p       q3cm      stage 0  0.5
eq3n      q3n       q3cm      stage 0 -0.5

* ------------------------------------------------------------------------------
* CTLE1, loaded by CTLE2 and both phases
* ------------------------------------------------------------------------------
xq1ctle1  q1p q1n q1c1p q1c1n ctle3 ctle2 ctle1 ctle0 vbn_ctle vdd 0  ctle_stage
cq1c1p    q1c1p     0         '2f*wscale'
cq1c1n    q1c1n     0         '2f*wscale'
xq1ctle2  q1c1p q1c1n q1c2p q1c2n ctle3 ctle2 ctle1 ctle0 vbn_ctle vdd 0  ctle_stage
cq1c2p    q1c2p     0         '6f*wscale'
cq1c2n    q1c2n     0         '6f*wscale'
xq1ph0    q1c2p q1c2n q1s0p q1s0n vbn_sum vdd 0  held_phase
xq1ph1    q1c2p q1c2n q1s1p q1s1n vbn_sum vdd 0  held_phase

* ------------------------------------------------------------------------------
* CTLE2, loaded by both phases
* ------------------------------------------------------------------------------
xq2ctle2  q2p q2n q2c2p q2c2n ctle3 ctle2 ctle1 ctle0 vbn_ctle vdd 0  ctle_stage
cq2c2p    q2c2p     0         '6f*wscale'
cq2c2n    q2c2n     0         '6f*wscale'
xq2ph0    q2c2p q2c2n q2s0p q2s0n vbn_sum vdd 0  held_phase
xq2ph1    q2c2p q2c2n q2s1p q2s1n vbn_sum vdd 0  held_phase

* ------------------------------------------------------------------------------
* Summer of phase 0, loaded by its slicers
* ------------------------------------------------------------------------------
xq3ph0    q3p q3n q3s0p q3s0n vbn_sum vdd 0  held_phase

.control
set noaskquit

* The bench runs this deck in parts, each with its own share of the codes.
set ctle_codes = ( 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 )
set summer_runs = 1
op
let supply = v(vdd)
set supply = "$&supply"
destroy all

* ------------------------------------------------------------------------------
* Every CTLE code
* ------------------------------------------------------------------------------
* Same noise grid as model_chain.sp: 50 points from 100 MHz to 50 GHz.
foreach code $ctle_codes
  let level3 = floor($code/8)*$supply
  let level2 = (floor($code/4) - 2*floor($code/8))*$supply
  let level1 = (floor($code/2) - 2*floor($code/4))*$supply
  let level0 = ($code - 2*floor($code/2))*$supply
  alter vctle3 dc = $&level3
  alter vctle2 dc = $&level2
  alter vctle1 dc = $&level1
  alter vctle0 dc = $&level0

  noise v(q1c1p,q1c1n) vstage lin 50 100meg 50g
  setplot previous
  write model_noise_ctle1_{$code}.raw onoise_spectrum
  destroy all

  noise v(q2c2p,q2c2n) vstage lin 50 100meg 50g
  setplot previous
  write model_noise_ctle2_{$code}.raw onoise_spectrum
  destroy all
end

* ------------------------------------------------------------------------------
* Summer noise and stage curves, CTLE code 15
* ------------------------------------------------------------------------------
* At DC the CTLE code only switches capacitors, so one curve serves every code.
if $summer_runs = 1
  alter vctle3 dc = $supply
  alter vctle2 dc = $supply
  alter vctle1 dc = $supply
  alter vctle0 dc = $supply
  noise v(q3s0p,q3s0n) vstage lin 50 100meg 50g
  setplot previous
  write model_noise_summer.raw onoise_spectrum
  destroy all

  * No stage input passes 0.33 V in the link model, even at gain code 31.
  dc vstage -0.4 0.4 0.01
  let ctle1_in   = v(q1p) - v(q1n)
  let ctle1_out  = v(q1c1p) - v(q1c1n)
  let ctle2_in   = v(q2p) - v(q2n)
  let ctle2_out  = v(q2c2p) - v(q2c2n)
  let summer_in  = v(q3p) - v(q3n)
  let summer_out = v(q3s0p) - v(q3s0n)
  write model_dc_stages.raw ctle1_in ctle1_out ctle2_in ctle2_out summer_in summer_out
end
quit
.endc
.end
