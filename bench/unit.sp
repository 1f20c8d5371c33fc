* ------------------------------------------------------------------------------
* unit.sp -- transconductor unit: Gmu, g, Cout and headroom
* ------------------------------------------------------------------------------
.include bench/vocm.inc
.include netlist/gm_unit.sp
.include netlist/bias.sp

* supplies and bias; vcp from an injector replica stands in for the loop
vdd   vdd  0 {vdd}
vvocm vocm 0 {vocm}
xbias vbn vbp vcas vocm 0 vdd 0 bias
icp   vcp  0   3u
xrc   vcp  vcp vdd vdd sg13_lv_pmos w=3u l=2u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u
ven   en   0   {vdd}

* G1 unit, outputs held at vocm, input driven
vip   ip   vocm dc 0 ac 0.5
vin   in   vocm dc 0 ac 0.5 180
xa    ap an ip in en vbn vbp vcp vcas vdd 0 gm_unit
vap   ap   vocm 0
van   an   vocm 0

* G1 unit, input quiet, outputs driven
vbp1  bp   vocm dc 0 ac 0.5
vbn1  bn   vocm dc 0 ac 0.5 180
xb    bp bn vocm vocm en vbn vbp vcp vcas vdd 0 gm_unit

* enabled G2 unit, gates on its outputs
vcp1  cp   vocm dc 0 ac 0.5
vcn1  cn   vocm dc 0 ac 0.5 180
xc    cp cn cn cp en vbn vbp vcp vcas vdd 0 gm_unit

* idle G2 unit, gates on its outputs
vdp1  dp   vocm dc 0 ac 0.5
vdn1  dn   vocm dc 0 ac 0.5 180
xd    dp dn dn dp 0 vbn vbp vcp vcas vdd 0 gm_unit

.control
save all
+ @n.xa.xmt1.nsg13_lv_nmos[vdss] @n.xa.xmt1.nsg13_lv_nmos[ids] @n.xa.xm1.nsg13_lv_nmos[vdss]
+ @n.xa.xm3.nsg13_lv_nmos[vdss]  @n.xa.xm5.nsg13_lv_pmos[vdss]

* headroom at vocm, output margins at the 50 mV signal peak
op
let itail_ua     = @n.xa.xmt1.nsg13_lv_nmos[ids] * 1e6
let vgs_pair     = v(ip) - v(xa.sp)
let tail_margin  = v(xa.sp) - @n.xa.xmt1.nsg13_lv_nmos[vdss]
let pair_margin  = v(xa.dn) - v(xa.sp) - @n.xa.xm1.nsg13_lv_nmos[vdss] - 0.05
let casc_margin  = v(an) - 0.05 - v(xa.dn) - @n.xa.xm3.nsg13_lv_nmos[vdss]
let load_margin  = v(vdd) - v(ap) - 0.05 - abs(@n.xa.xm5.nsg13_lv_pmos[vdss])
let imbalance_ua = (i(vap) + i(van)) / 2 * 1e6
echo "itail_ua = $&itail_ua"
echo "vgs_pair = $&vgs_pair"
echo "tail_margin = $&tail_margin"
echo "pair_margin = $&pair_margin"
echo "casc_margin = $&casc_margin"
echo "load_margin = $&load_margin"
echo "imbalance_ua = $&imbalance_ua"

* transconductance, output conductance and capacitance
ac lin 1 100k 100k
let gmu    = abs(i(vap) - i(van))
let gout   = real(-i(vbp1) / 0.5)
let gmu_us = gmu * 1e6
let g_us   = gout * 1e6
let g_over_gmu_pct = 100 * gout / gmu
echo "gmu_us = $&gmu_us"
echo "g_us = $&g_us"
echo "g_over_gmu_pct = $&g_over_gmu_pct"
let g_idle_us = real(-i(vdp1) / 0.5) * 1e6
echo "g_idle_us = $&g_idle_us"
ac lin 1 10Meg 10Meg
let w = 2 * pi * 10e6
let cout_ff      = imag(-i(vbp1) / 0.5) / w * 1e15
let cout_g2_ff   = imag(-i(vcp1) / 0.5) / w * 1e15
let cout_idle_ff = imag(-i(vdp1) / 0.5) / w * 1e15
let cout_7_1_ff  = 7 * cout_ff + cout_g2_ff + 6 * cout_idle_ff
echo "cout_ff = $&cout_ff"
echo "cout_g2_ff = $&cout_g2_ff"
echo "cout_idle_ff = $&cout_idle_ff"
echo "cout_7_1_ff = $&cout_7_1_ff"

* common-mode window: tail saturated at the bottom, load saturated at the peak on top
dc vvocm 0.4 1.1 2m
let tail_m = v(xa.sp) - @n.xa.xmt1.nsg13_lv_nmos[vdss]
let load_m = v(vdd) - v(ap) - 0.05 - abs(@n.xa.xm5.nsg13_lv_pmos[vdss])
meas dc window_lo_v when tail_m=0 rise=1
meas dc window_hi_v when load_m=0 fall=1
let window_mid_v = (window_lo_v + window_hi_v) / 2
let window_mv    = (window_hi_v - window_lo_v) * 1e3
echo "window_mid_v = $&window_mid_v"
echo "window_mv = $&window_mv"
.endc
.end
