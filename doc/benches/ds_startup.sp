* ------------------------------------------------------------------------------
* ds_startup.sp -- supply current and output common mode after the supply ramp
* ------------------------------------------------------------------------------
.include bench/fixture.inc

* 1 us supply ramp with pd low, code 7/1
vdd   vdd  0 pwl(0 0 1u {vdd})
vsp   sigp 0 {vocm}
vsn   sign 0 {vocm}
va0   pa0  0 pwl(0 0 1u {vdd})
va1   pa1  0 pwl(0 0 1u {vdd})
va2   pa2  0 pwl(0 0 1u {vdd})
vb0   pb0  0 pwl(0 0 1u {vdd})
vb1   pb1  0 0
vb2   pb2  0 0
vpd   ppd  0 0

* output common-mode error in mV
bcm   cmv 0 v = ((v(outp) + v(outn)) / 2 - v(vocm)) * 1e3

.option method=gear reltol=1e-4

.control
save cmv vdd#branch
set wr_singlescale
set wr_vecnames
tran 20n 10u

let supply_ua = -vdd#branch * 1e6
wrdata startup.txt supply_ua cmv

* final levels, and the last time outside 15 mV
meas tran idd_ua      avg supply_ua from=9u to=10u
meas tran cm_error_mv avg cmv       from=9u to=10u
let cm_abs = abs(cmv)
meas tran t_cm when cm_abs=15 cross=last
let cm_settle_us = t_cm * 1e6
echo "cm_settle_us = $&cm_settle_us"
.endc
.end
