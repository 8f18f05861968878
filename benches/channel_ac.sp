Wickfin channel, insertion loss and far-end crosstalk at 6.25 GHz
* ------------------------------------------------------------------------------
* channel_ac.sp            channel loss and crosstalk, ngspice AC
* ------------------------------------------------------------------------------
.include header.spice
.include $ROOT/spice/channel.sp

* ------------------------------------------------------------------------------
* Victim driven
* ------------------------------------------------------------------------------
vvp  v_sp  0 dc 0 ac 1
vvn  v_sn  0 dc 0 ac 1 180
rvp  v_sp  v_vp   50
rvn  v_sn  v_vn   50
rva1p v_a1p 0     50
rva1n v_a1n 0     50
rva2p v_a2p 0     50
rva2n v_a2n 0     50
rvrp v_rp  0      50
rvrn v_rn  0      50
xv   v_vp v_vn v_rp v_rn v_a1p v_a1n v_a2p v_a2n channel

* ------------------------------------------------------------------------------
* Aggressor 1 driven
* ------------------------------------------------------------------------------
va1p a_sp  0 dc 0 ac 1
va1n a_sn  0 dc 0 ac 1 180
ra1p a_sp  a_a1p  50
ra1n a_sn  a_a1n  50
ravp a_vp  0      50
ravn a_vn  0      50
ra2p a_a2p 0      50
ra2n a_a2n 0      50
rarp a_rp  0      50
rarn a_rn  0      50
xa1  a_vp a_vn a_rp a_rn a_a1p a_a1n a_a2p a_a2n channel

* ------------------------------------------------------------------------------
* Aggressor 2 driven
* ------------------------------------------------------------------------------
vb2p b_sp  0 dc 0 ac 1
vb2n b_sn  0 dc 0 ac 1 180
rb2p b_sp  b_a2p  50
rb2n b_sn  b_a2n  50
rbvp b_vp  0      50
rbvn b_vn  0      50
rb1p b_a1p 0      50
rb1n b_a1n 0      50
rbrp b_rp  0      50
rbrn b_rn  0      50
xa2  b_vp b_vn b_rp b_rn b_a1p b_a1n b_a2p b_a2n channel

* 62.5 MHz steps put a point exactly on 6.25 GHz
.ac lin 320 62.5meg 20g

.control
set num_threads=1
run

* The sources give 2 V open circuit differentially, so one unit of incident
* wave, and the far-end differential voltage is S21 or FEXT directly.
let s21   = db(v(v_rp) - v(v_rn))
let fext1 = db(v(a_rp) - v(a_rn))
let fext2 = db(v(b_rp) - v(b_rn))
meas ac s21_db   find s21   at=6.25e9
meas ac fext1_db find fext1 at=6.25e9
meas ac fext2_db find fext2 at=6.25e9

let channel_loss_db  = -s21_db
let channel_fext1_db = fext1_db
let channel_fext2_db = fext2_db
let channel_fext_db  = fext1_db
if fext2_db < fext1_db
  let channel_fext_db = fext2_db
end
echo "channel_loss_db = $&channel_loss_db"
echo "channel_fext_db = $&channel_fext_db"
echo "channel_fext1_db = $&channel_fext1_db"
echo "channel_fext2_db = $&channel_fext2_db"
quit
.endc
.end
