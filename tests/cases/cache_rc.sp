* Deck-cache case: tests/test_spice.py runs it through spice.run with a cache folder
* ------------------------------------------------------------------------------
* cache_rc.sp              RC step through two levels of included files
* ------------------------------------------------------------------------------
.include header.spice
.include cache_load.spice

v1 in 0 pwl(0 0 10p {vdd})
r1 in out 1k

.tran 0.5p 50p 0 0.5p

.control
run
meas tran vend find v(out) at=40p
write cache_rc.raw v(in) v(out)
echo "vend_again = $&vend" > cache_rc.txt
quit
.endc

.end
