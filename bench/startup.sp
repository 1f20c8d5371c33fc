* ------------------------------------------------------------------------------
* startup.sp -- settling after a supply ramp and after shutdown release
* ------------------------------------------------------------------------------
.include bench/fixture.inc

* Settling is timed to fixed targets, so a reference stuck at zero current never
* settles: output common mode within 15 mV of vocm, and the tail current of a G1 unit
* within 15 % of its 25 uA design value, the spread of the reference over corners.
.param cm_band = 15m

* 7/1 through a 1 us supply ramp with pd low, shutdown at 10 us, 7/7 on release at 15 us
vdd   vdd  0 pwl(0 0 1u {vdd})
vsp   sigp 0 {vocm}
vsn   sign 0 {vocm}
va0   pa0  0 pwl(0 0 1u {vdd})
va1   pa1  0 pwl(0 0 1u {vdd})
va2   pa2  0 pwl(0 0 1u {vdd})
vb0   pb0  0 pwl(0 0 1u {vdd})
vb1   pb1  0 pwl(0 0 12u 0 12.01u {vdd})
vb2   pb2  0 pwl(0 0 12u 0 12.01u {vdd})
vpd   ppd  0 pwl(0 0 10u 0 10.01u {vdd} 15u {vdd} 15.01u 0)

* common-mode distance from its target, in units of the band
bcm   ecm 0 v = abs((v(outp) + v(outn)) / 2 - v(vocm)) / {cm_band}

.option method=gear reltol=1e-4
.tran 5n 25u

.control
save ecm @n.xdut.xcore.xg1.xu1.xmt1.nsg13_lv_nmos[ids]
run
let etl  = abs(@n.xdut.xcore.xg1.xu1.xmt1.nsg13_lv_nmos[ids] - 25u) / 3.75u
let eout = (v(ecm) + etl + abs(v(ecm) - etl)) / 2

* a window that ends outside the bands reads 1000 us; otherwise the last entry counts
meas tran end_ramp find eout at=10u
meas tran end_pd   find eout at=25u
let settle_ramp_us = 1e3
let settle_pd_us   = 1e3
if end_ramp < 1
  meas tran t_ramp when eout=1 cross=last from=0 to=10u
  let settle_ramp_us = t_ramp * 1e6
end
if end_pd < 1
  meas tran t_pd when eout=1 cross=last from=15u to=25u
  let settle_pd_us = (t_pd - 15u) * 1e6
end
echo "settle_ramp_us = $&settle_ramp_us"
echo "settle_pd_us = $&settle_pd_us"
let settle_us = max(settle_ramp_us, settle_pd_us)
echo "settle_us = $&settle_us"
.endc
.end
