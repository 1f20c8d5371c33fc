* ------------------------------------------------------------------------------
* startup.sp -- settling after a supply ramp and after shutdown release
* ------------------------------------------------------------------------------
.include bench/fixture.inc

* The output common mode must settle within 15 mV of vocm, and the supply current
* to its own level at the end of the window, within 10 % of its design value. The
* tail current follows the resistor corner, so that level is 16 % low to 19 % high
* against the design value at the corners the ranges allow. A window whose final
* current is more than 30 % off the design value never settles, so a reference stuck
* at zero or at half current fails. The design value carries the tails of the enabled
* units, 50 uA each, and 85 uA of the bias and cmfb as built.

* code bits of the run, set from the control block
.param bit_a1 = 0 bit_a2 = 0 bit_b1 = 0 bit_b2 = 0

* design supply current, per enabled unit and for the bias and cmfb, at tt
.param idd_unit = 57.5u idd_fixed = 88u
.csparam idd_unit = {idd_unit}
.csparam idd_fixed = {idd_fixed}

* 1 us supply ramp with pd low, shutdown at 10 us, release at 15 us
vdd   vdd  0 pwl(0 0 1u {vdd})
vsp   sigp 0 {vocm}
vsn   sign 0 {vocm}
va0   pa0  0 pwl(0 0 1u {vdd})
va1   pa1  0 pwl(0 0 1u {vdd * bit_a1})
va2   pa2  0 pwl(0 0 1u {vdd * bit_a2})
vb0   pb0  0 pwl(0 0 1u {vdd})
vb1   pb1  0 pwl(0 0 1u {vdd * bit_b1})
vb2   pb2  0 pwl(0 0 1u {vdd * bit_b2})
vpd   ppd  0 pwl(0 0 10u 0 10.01u {vdd} 15u {vdd} 15.01u 0)

* output common-mode error in mV
bcm   cmv 0 v = ((v(outp) + v(outn)) / 2 - v(vocm)) * 1e3

.option method=gear reltol=1e-4

.control
save cmv vdd#branch
set cm_band   = 15
set idd_band  = 0.1
set idd_range = 0.3
set settle_worst = 0

foreach code 11 71 77
  let av = floor($code / 10)
  let bv = $code % 10
  set a = "$&av"
  set b = "$&bv"
  let bits = floor(av / 2) % 2
  alterparam bit_a1 = $&bits
  let bits = floor(av / 4)
  alterparam bit_a2 = $&bits
  let bits = floor(bv / 2) % 2
  alterparam bit_b1 = $&bits
  let bits = floor(bv / 4)
  alterparam bit_b2 = $&bits
  let target = (av + bv) * idd_unit + idd_fixed
  set target = "$&target"
  reset

  * At slow and 7/7 a 20 ns step stalls at the pd release edge (timestep too small
  * at inp), so the step is held to 10 ns there.
  if $code = 77
    tran 20n 25u 0 10n
  else
    tran 20n 25u
  end

  * final supply current of each window, before shutdown and at the end
  meas tran idd_ramp avg vdd#branch from=9u to=10u
  meas tran idd_end  avg vdd#branch from=24u to=25u
  meas tran cm_end   avg v(cmv) from=24u to=25u

  * distances from the final levels in units of their bands, then the worse of the two
  let ecm       = abs(v(cmv)) / $cm_band
  let ecur_ramp = abs(vdd#branch - idd_ramp) / ($idd_band * $target)
  let ecur_pd   = abs(vdd#branch - idd_end) / ($idd_band * $target)
  let eout_ramp = (ecm + ecur_ramp + abs(ecm - ecur_ramp)) / 2
  let eout_pd   = (ecm + ecur_pd + abs(ecm - ecur_pd)) / 2

  * a window that ends outside the bands, or at a current far from its design value,
  * reads 1000 us; otherwise the last entry counts
  meas tran end_ramp find eout_ramp at=10u
  meas tran end_pd   find eout_pd at=25u
  let off_ramp = abs(-idd_ramp / $target - 1) / $idd_range
  let off_pd   = abs(-idd_end / $target - 1) / $idd_range
  let settle_ramp_us = 1e3
  let settle_pd_us   = 1e3
  if end_ramp < 1 and off_ramp < 1
    meas tran t_ramp when eout_ramp=1 cross=last from=0 to=10u
    let settle_ramp_us = t_ramp * 1e6
  end
  if end_pd < 1 and off_pd < 1
    meas tran t_pd when eout_pd=1 cross=last from=15u to=25u
    let settle_pd_us = (t_pd - 15u) * 1e6
  end
  let idd_ua = -idd_end * 1e6
  echo "settle_ramp_us_{$a}_{$b} = $&settle_ramp_us"
  echo "settle_pd_us_{$a}_{$b} = $&settle_pd_us"
  echo "idd_ua_{$a}_{$b} = $&idd_ua"
  echo "cm_error_mv_{$a}_{$b} = $&cm_end"
  let worst = $settle_worst
  if settle_ramp_us > worst
    let worst = settle_ramp_us
  end
  if settle_pd_us > worst
    let worst = settle_pd_us
  end
  set settle_worst = "$&worst"
  destroy $curplot
end

echo "settle_us = $settle_worst"
.endc
.end
