* ------------------------------------------------------------------------------
* behavioural.sp           behavioural view of the Wickfin leaves
* ------------------------------------------------------------------------------
* Same names and ports as the transistor leaves. Used only to prove the lane
* bench, its bit comparison and eye measurement; never in a signed-off run.

.func on(x) {0.5 * (1 + tanh(x / 0.01))}

.subckt bias iref vbcg vbn_ctle vbn_sum vbn_dac vdd vss
riref iref vss 7k
vcg  vbcg     vss 0.5
vct  vbn_ctle vss 0.35
vsu  vbn_sum  vss 0.35
vda  vbn_dac  vss 0.35
.ends bias

.subckt gain_dac code4 code3 code2 code1 code0 vgp vgn vbn vdd vss
bgain g vss v = (16*on(v(code4)-0.35) + 8*on(v(code3)-0.35) + 4*on(v(code2)-0.35) + 2*on(v(code1)-0.35) + on(v(code0)-0.35)) / 31
bvgp vgp vss v = 0.35 + 0.35*v(g)
bvgn vgn vss v = 0.35 - 0.35*v(g)
.ends gain_dac

.subckt rx_term_vga inp inn outp outn vgp vgn vbcg vdd vss
* pad to tap, and the tap's own resistance with the common gate in parallel
rsp inp tapp 30
rsn inn tapn 30
rtp tapp vss 20
rtn tapn vss 20
bdiff x vss v = 0.75 / 0.4 * (v(vgp) - v(vgn)) / 0.7 * (v(tapp) - v(tapn))
bop op vss v = 0.45 + v(x) / 2
bon on vss v = 0.45 - v(x) / 2
rop op outp 100
ron on outn 100
cop outp vss 80f
con outn vss 80f
.ends rx_term_vga

.subckt ctle_stage inp inn outp outn code3 code2 code1 code0 vbn vdd vss
bin a vss v = v(inp) - v(inn)
cz a b 100f
rz b vss 265
bcode k vss v = (8*on(v(code3)-0.35) + 4*on(v(code2)-0.35) + 2*on(v(code1)-0.35) + on(v(code0)-0.35)) / 15
bx x vss v = 0.6 * (v(a) + 1.8 * v(k) * v(b))
bop op vss v = 0.45 + v(x) / 2
bon on vss v = 0.45 - v(x) / 2
rop op outp 100
ron on outn 100
cop outp vss 80f
con outn vss 80f
.ends ctle_stage

.subckt dfe_summer inp inn outp outn fbp fbn tap5 tap4 tap3 tap2 tap1 tap0 tap_sign vbn vdd vss
btap t vss v = 0.002 * (32*on(v(tap5)-0.35) + 16*on(v(tap4)-0.35) + 8*on(v(tap3)-0.35) + 4*on(v(tap2)-0.35) + 2*on(v(tap1)-0.35) + on(v(tap0)-0.35))
bsign s vss v = 2*on(v(tap_sign)-0.35) - 1
bfb f vss v = tanh((v(fbp) - v(fbn)) / 0.05)
bx x vss v = v(inp) - v(inn) - v(s) * v(t) * v(f)
bop op vss v = 0.5 + v(x) / 2
bon on vss v = 0.5 - v(x) / 2
rop op outp 100
ron on outn 100
cop outp vss 60f
con outn vss 60f
.ends dfe_summer

.subckt strongarm inp inn clk outp outn trim6 trim5 trim4 trim3 trim2 trim1 trim0 vdd vss
* track while the clock is low, hold from its rising edge
btrack vss h i = on(0.35 - v(clk)) * (v(inp) - v(inn) - v(h)) * 0.05
ch h vss 1f
bthr thr vss v = 0.002 * (-64*on(v(trim6)-0.35) + 32*on(v(trim5)-0.35) + 16*on(v(trim4)-0.35) + 8*on(v(trim3)-0.35) + 4*on(v(trim2)-0.35) + 2*on(v(trim1)-0.35) + on(v(trim0)-0.35))
bop op vss v = v(vdd) * (1 - on(v(clk) - 0.35) * on(v(thr) - v(h)))
bon on vss v = v(vdd) * (1 - on(v(clk) - 0.35) * on(v(h) - v(thr)))
rop op outp 1k
ron on outn 1k
cop outp vss 8f
con outn vss 8f
.ends strongarm

.subckt sr_latch s r q qb vdd vss
bq  a vss v = v(vdd) * (1 - on(v(s) - 0.35) * on(v(qb) - 0.35))
bqb b vss v = v(vdd) * (1 - on(v(r) - 0.35) * on(v(q) - 0.35))
rq  a q  1k
rqb b qb 1k
cq  q  vss 5f
cqb qb vss 5f
.ends sr_latch

.subckt clk_buf ckin ck ckb vdd vss
bck  a vss v = v(vdd) * on(v(ckin) - 0.35)
bckb b vss v = v(vdd) * on(0.35 - v(ckin))
rck  a ck  1k
rckb b ckb 1k
cck  ck  vss 8f
cckb ckb vss 8f
.ends clk_buf

.model behave_adc adc_bridge(in_low=0.34 in_high=0.36 rise_delay=1p fall_delay=1p)
.model behave_dac dac_bridge(out_low=0 out_high=0.7 out_undef=0.35 t_rise=10p t_fall=10p)
.model behave_dff d_dff(clk_delay=10p set_delay=10p reset_delay=10p)
.model behave_inv d_inverter(rise_delay=1p fall_delay=1p)

.subckt clk_div ck0 ck180 rst_n ck2_0 ck2_180 ck4 clk_word vdd vss
aadc [ck0 ck180 rst_n] [d0 d180 drstn] behave_adc
ainv drstn drst behave_inv
aff2 ck2b d0 NULL drst ck2 ck2b behave_dff
aff4 ck4b ck2 NULL drst ck4 ck4b behave_dff
aret ck2 d180 NULL drst ck2r ck2rb behave_dff
adac [ck2r ck2 ck4 ck4] [ck2_0 ck2_180 ck4 clk_word] behave_dac
.ends clk_div

.subckt demux_1to4 d ck2 ck4 q3 q2 q1 q0 vdd vss
aadc [d ck2 ck4] [dd dck2 dck4] behave_adc
ainv2 dck2 dck2b behave_inv
ainv4 dck4 dck4b behave_inv
afa dd dck2  NULL NULL a  ab  behave_dff
afb dd dck2b NULL NULL b  bb  behave_dff
afar a dck4  NULL NULL ar arb behave_dff
afaf a dck4b NULL NULL af afb behave_dff
afbr b dck4  NULL NULL br brb behave_dff
afbf b dck4b NULL NULL bf bfb behave_dff
ar1 ar dck4 NULL NULL o0 o0b behave_dff
ar2 br dck4 NULL NULL o1 o1b behave_dff
ar3 af dck4 NULL NULL o2 o2b behave_dff
ar4 bf dck4 NULL NULL o3 o3b behave_dff
adac [o3 o2 o1 o0] [q3 q2 q1 q0] behave_dac
.ends demux_1to4
