* ------------------------------------------------------------------------------
* power.sp -- supply power at code 7/7, no signal
* ------------------------------------------------------------------------------
.include bench/fixture.inc

vdd   vdd  0 pwl(0 0 1u {vdd})
vsp   sigp 0 {vocm}
vsn   sign 0 {vocm}
va0   pa0  0 pwl(0 0 1u {vdd})
va1   pa1  0 pwl(0 0 1u {vdd})
va2   pa2  0 pwl(0 0 1u {vdd})
vb0   pb0  0 pwl(0 0 1u {vdd})
vb1   pb1  0 pwl(0 0 1u {vdd})
vb2   pb2  0 pwl(0 0 1u {vdd})
vpd   ppd  0 0

.option method=gear reltol=1e-4
.tran 5n 10u

.control
save vdd vdd#branch outp outn
run
let psup = -v(vdd) * vdd#branch
meas tran p_avg avg psup from=8u to=10u
meas tran idd_avg avg vdd#branch from=8u to=10u
let power_mw = p_avg * 1e3
let idd_ua = -idd_avg * 1e6
echo "power_mw = $&power_mw"
echo "idd_ua = $&idd_ua"
.endc
.end
