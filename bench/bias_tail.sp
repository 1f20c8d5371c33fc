* ------------------------------------------------------------------------------
* bias_tail.sp -- unit tail current on the bias's vbn
* ------------------------------------------------------------------------------
.include bench/vocm.inc
.include netlist/bias.sp

.option method=gear reltol=1e-4

* supply ramp, pd low, line loads of 28 units
vdd    vdd  0 pwl(0 0 1u {vdd})
vpd    pd   0 0
vocm   vocm 0 {vocm}
xdut   vbn vbp vcas vocm pd vdd 0 bias
cloadn vbn  0   1.4p
cloadp vbp  vdd 10.36p
cloadc vcas 0   0.28p

* ------------------------------------------------------------------------------
* half of a unit: tail, pair at vocm, bleeder, cascode with its drain at vocm
* ------------------------------------------------------------------------------
* The pair's source sets the tail's VDS exactly as in a unit. The tail current is
* taken in a 0 V source under the tail's source.
xtail  tail   vbn  tsense 0   sg13_lv_nmos w=18u l=1u    ng=4 as=4.77p ad=4.32p ps=20.12u pd=1.92u
vsense tsense 0    0
xpair  pair   vocm tail   0   sg13_lv_nmos w=6u  l=0.13u ng=2 as=1.74p ad=1.44p ps=13.2u  pd=0.96u
xbleed pair   vbp  vdd    vdd sg13_lv_pmos w=6u  l=2u    ng=2 as=1.74p ad=1.44p ps=13.16u pd=0.96u
xcasc  out    vcas pair   0   sg13_lv_nmos w=16u l=1u    ng=4 as=4.24p ad=3.84p ps=18.1u  pd=1.92u
vout   out    0    {vocm}

.save v(vbn) v(tail) i(vsense)

.control
tran 5n 10u 0 10n
if time[length(time)-1] lt 9.99e-6
  echo "Error: transient stopped early"
  quit 1
end

* A failed measure keeps the value above, so each is checked before it is used.
let itail_a = -1
let itail_b = -1
let vds = -1
let vbn_b = -1
meas tran itail_a avg i(vsense) from=8u to=9u
meas tran itail_b avg i(vsense) from=9u to=10u
meas tran vds     avg v(tail)   from=9u to=10u
meas tran vbn_b   avg v(vbn)    from=9u to=10u

* The current must have settled: the two halves of the window within 0.2 %.
if itail_a > 0 & itail_b > 0 & vds > 0 & vbn_b > 0
  if abs(itail_b - itail_a) < 2e-3 * itail_b
    let itail_ua = itail_b * 1e6
    echo "itail_ua = $&itail_ua"
    echo "tail_vds = $&vds"
    echo "vbn = $&vbn_b"
  else
    echo "Error: tail current still moving at the end of the run"
  end
else
  echo "Error: no tail current"
end
.endc
.end
