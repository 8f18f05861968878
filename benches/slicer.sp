strongarm and sr_latch testbench
* ------------------------------------------------------------------------------
* slicer.sp                slicer decision time, trim and power
* ------------------------------------------------------------------------------
.include header.spice
.include cells.spice

.param code   = 0
.param swing  = 10m
.param vofs   = 0
.param ucode  = {code < 0 ? code + 128 : code}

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
vinp  srcp  0  pwl(0    {0.5+vofs/2-swing/2}  130p {0.5+vofs/2-swing/2}  150p {0.5+vofs/2+swing/2}
+                  290p {0.5+vofs/2+swing/2}  310p {0.5+vofs/2-swing/2}  450p {0.5+vofs/2-swing/2}
+                  470p {0.5+vofs/2+swing/2})
vinn  srcn  0  pwl(0    {0.5-vofs/2+swing/2}  130p {0.5-vofs/2+swing/2}  150p {0.5-vofs/2-swing/2}
+                  290p {0.5-vofs/2-swing/2}  310p {0.5-vofs/2+swing/2}  450p {0.5-vofs/2+swing/2}
+                  470p {0.5-vofs/2-swing/2})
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
* Each output sees a demux input inverter, a tap pair and the wire to both.
Nq_p     q_demux   q   vdd  vdd  pmos_lvt l=20n nfin=2 nf=1
Nq_n     q_demux   q   0    0    nmos_lvt l=20n nfin=2 nf=1
Nq_tap1  tap_out   q   0    0    nmos_lvt l=20n nfin=8 nf=1
Nq_tap2  tap_out   q   0    0    nmos_lvt l=20n nfin=8 nf=1
cq       q         0   '4f*wscale'
Nqb_p    qb_demux  qb  vdd  vdd  pmos_lvt l=20n nfin=2 nf=1
Nqb_n    qb_demux  qb  0    0    nmos_lvt l=20n nfin=2 nf=1
Nqb_tap1 tap_out   qb  0    0    nmos_lvt l=20n nfin=8 nf=1
Nqb_tap2 tap_out   qb  0    0    nmos_lvt l=20n nfin=8 nf=1
cqb      qb        0   '4f*wscale'
vtap     tap_out   0   0.45

.control
set num_threads=1

* ------------------------------------------------------------------------------
* Decision and latch delay, power
* ------------------------------------------------------------------------------
tran 0.25p 520p 0 0.5p
let half = vdd_slicer[0]/2
meas tran clk_to_outn_s     trig v(clk)  val=$&half td=170p rise=1 targ v(outn) val=$&half td=170p fall=1
meas tran clk_to_outp_s     trig v(clk)  val=$&half td=330p rise=1 targ v(outp) val=$&half td=330p fall=1
meas tran outn_to_q_s       trig v(outn) val=$&half td=170p fall=1 targ v(q)    val=$&half td=170p rise=1
meas tran outp_to_q_s       trig v(outp) val=$&half td=330p fall=1 targ v(q)    val=$&half td=330p fall=1
meas tran slicer_current_a  avg  i(vslicer) from=187.5p to=507.5p
let decision_ps     = clk_to_outn_s*1e12
let decision_neg_ps = clk_to_outp_s*1e12
let latch_ps        = outp_to_q_s*1e12
if outn_to_q_s > outp_to_q_s
  let latch_ps = outn_to_q_s*1e12
end
let slicer_power_uw = -slicer_current_a*vdd_slicer[0]*1e6
echo "decision_ps = $&decision_ps"
echo "decision_neg_ps = $&decision_neg_ps"
echo "latch_ps = $&latch_ps"
echo "slicer_power_uw = $&slicer_power_uw"
destroy all

* ------------------------------------------------------------------------------
* Trim threshold search
* ------------------------------------------------------------------------------
* The first cycle of a static input is bisected, sampling the outputs 70 ps
* after the clock edge; 12 steps over +-200 mV leave 0.1 mV.
alterparam swing = 0
let codes      = vector(5)
let codes[0]   = 0
let codes[1]   = 16
let codes[2]   = -16
let codes[3]   = 63
let codes[4]   = -64
let thresholds = vector(5)
let index = 0
while index < 5
  let value = codes[index]
  alterparam code = $&value
  let low  = -0.2
  let high = 0.2
  let step = 0
  while step < 12
    let middle = (low + high)/2
    alterparam vofs = $&middle
    reset
    tran 0.25p 97.5p 0 0.5p
    let last     = length(time) - 1
    let decision = v(outp)[last] - v(outn)[last]
    if decision > 0
      let high = middle
    else
      let low = middle
    end
    destroy all
    let step = step + 1
  end
  let thresholds[index] = (low + high)/2
  let index = index + 1
end
let trim_zero_mv      = thresholds[0]*1e3
let trim_lsb_mv       = (thresholds[1] - thresholds[2])/32*1e3
let trim_range_pos_mv = thresholds[3]*1e3
let trim_range_neg_mv = thresholds[4]*1e3
echo "trim_zero_mv = $&trim_zero_mv"
echo "trim_lsb_mv = $&trim_lsb_mv"
echo "trim_range_pos_mv = $&trim_range_pos_mv"
echo "trim_range_neg_mv = $&trim_range_neg_mv"
quit
.endc
.end
