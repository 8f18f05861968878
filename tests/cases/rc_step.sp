* Raw-file case: tests/test_spice.py runs "ngspice -b rc_step.sp" on a copy in a temporary folder
* ------------------------------------------------------------------------------
* rc_step.sp               RC step written as binary and ASCII raw files
* ------------------------------------------------------------------------------
* The source ramps 0 to 0.7 V in 10 ps into 1 kohm and 10 fF (tau 10 ps).

v1 in  0   pwl(0 0 10p 0.7)
r1 in  out 1k
c1 out 0   10f

.tran 0.5p 50p 0 0.5p

.control
run
write rc_step.raw
set filetype=ascii
write rc_step_ascii.raw
quit
.endc

.end
