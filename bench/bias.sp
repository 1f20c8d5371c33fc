* ------------------------------------------------------------------------------
* bias.sp -- bias lines, start-up, shutdown and recovery
* ------------------------------------------------------------------------------
.include bench/vocm.inc
.include netlist/bias.sp

.option method=gear reltol=1e-4

* ------------------------------------------------------------------------------
* supplies and stimulus
* ------------------------------------------------------------------------------
vdd   vdd  0 pwl(0 0 1u {vdd})
vpd   pd   0 pwl(0 0 8u 0 8.01u {vdd} 10u {vdd} 10.01u 0)
vocm  vocm 0 {vocm}

xdut vbn vbp vcas vocm pd vdd 0 bias

* ------------------------------------------------------------------------------
* line loads (28 units)
* ------------------------------------------------------------------------------
cloadn vbn  0   1.4p
cloadp vbp  vdd 10.36p
cloadc vcas 0   0.28p

* ------------------------------------------------------------------------------
* tail probe and unit half stack with its drain at vocm
* ------------------------------------------------------------------------------
* The stack has no bleeder, so its cascode carries the whole tail current; the unit
* bench gives the margins of the unit itself.
xtail  taildrain vbn 0 0 sg13_lv_nmos w=8u l=1u ng=2 as=2.32p ad=1.16p ps=17.16u pd=0.58u
vtail  taildrain 0 0.3
xstail stacktail  vbn  0         0 sg13_lv_nmos w=8u l=1u   ng=2 as=2.32p ad=1.16p ps=17.16u pd=0.58u
xspair stackpair  vocm stacktail 0 sg13_lv_nmos w=6u l=0.5u ng=2 as=1.74p ad=1.44p ps=13.2u pd=0.96u
xscasc stackout   vcas stackpair 0 sg13_lv_nmos w=8u l=1u   ng=2 as=2.32p ad=1.16p ps=17.16u pd=0.58u
vstack stackout 0 {vocm}

* ------------------------------------------------------------------------------
* four-unit group switched onto the lines at 18 us
* ------------------------------------------------------------------------------
.model groupswitch sw vt=0.5 vh=0.05 ron=10 roff=1e12
vgroup   connect   0 pwl(0 0 18u 0 18.001u 1)
vprechg  precharge 0 pwl(0 1 17.99u 1 17.991u 0)
cgroupn  groupn 0   0.4p
cgroupp  groupp vdd 2.96p
cgroupc  groupc 0   80f
sgroupn  vbn  groupn connect   0 groupswitch
sgroupp  vbp  groupp connect   0 groupswitch
sgroupc  vcas groupc connect   0 groupswitch
sprechn  groupn 0   precharge 0 groupswitch
sprechp  groupp vdd precharge 0 groupswitch
sprechc  groupc 0   precharge 0 groupswitch

.save v(vbn) v(vbp) v(vcas) v(vocm) v(vdd) i(vdd) i(vtail) i(vocm)
.save @n.xdut.xmsu.nsg13_lv_pmos[ids] @n.xdut.xmboost.nsg13_lv_pmos[ids] @n.xdut.xmbsink.nsg13_lv_nmos[ids] v(xdut.boost)
.save @n.xdut.xcn.nsg13_lv_nmos[cgg] @n.xdut.xcp.nsg13_lv_pmos[cgg] @n.xdut.xcc.nsg13_lv_nmos[cgg]
.save @n.xstail.nsg13_lv_nmos[vds] @n.xstail.nsg13_lv_nmos[vdss]
.save @n.xspair.nsg13_lv_nmos[vds] @n.xspair.nsg13_lv_nmos[vdss]
.save @n.xscasc.nsg13_lv_nmos[vds] @n.xscasc.nsg13_lv_nmos[vdss]

.control
tran 2n 22u 0 10n
if time[length(time)-1] lt 21.9e-6
  echo "error: transient stopped early"
  quit 1
end

* final state (end of run) is the target for every settling figure
let itail = -i(vtail)
meas tran vbn_end   avg v(vbn)  from=21.5u to=22u
meas tran vbp_end   avg v(vbp)  from=21.5u to=22u
meas tran vcas_end  avg v(vcas) from=21.5u to=22u
meas tran itail_end avg itail   from=21.5u to=22u

* settled after the supply ramp
meas tran vbn_a     avg v(vbn)  from=7.5u to=8u
meas tran vbp_a     avg v(vbp)  from=7.5u to=8u
meas tran vcas_a    avg v(vcas) from=7.5u to=8u
meas tran itail_a   avg itail   from=7.5u to=8u
meas tran vocm_a    avg v(vocm) from=7.5u to=8u
let idd = -i(vdd)
meas tran idd_a     avg idd     from=7.5u to=8u
let istart = @n.xdut.xmsu.nsg13_lv_pmos[ids]
meas tran istart_a  avg istart  from=7.5u to=8u
let ivocm = i(vocm)
meas tran ivocm_a   avg ivocm   from=7.5u to=8u
meas tran pairvds   avg @n.xspair.nsg13_lv_nmos[vds]  from=7.5u to=8u
meas tran pairvdsat avg @n.xspair.nsg13_lv_nmos[vdss] from=7.5u to=8u
meas tran cascvds   avg @n.xscasc.nsg13_lv_nmos[vds]  from=7.5u to=8u
meas tran cascvdsat avg @n.xscasc.nsg13_lv_nmos[vdss] from=7.5u to=8u
meas tran tailvds   avg @n.xstail.nsg13_lv_nmos[vds]  from=7.5u to=8u

meas tran capn avg @n.xdut.xcn.nsg13_lv_nmos[cgg] from=7.5u to=8u
meas tran capp avg @n.xdut.xcp.nsg13_lv_pmos[cgg] from=7.5u to=8u
meas tran capc avg @n.xdut.xcc.nsg13_lv_nmos[cgg] from=7.5u to=8u

* shutdown state
meas tran vbn_off   avg v(vbn)  from=9.5u to=10u
meas tran vbp_off   avg v(vbp)  from=9.5u to=10u
meas tran vcas_off  avg v(vcas) from=9.5u to=10u
meas tran idd_off   avg idd     from=9.5u to=10u
meas tran itail_off avg itail   from=9.5u to=10u

* last time outside the band, per window
let outside = (abs(v(vbn)-vbn_end) gt 0.01*vbn_end) + (abs(v(vbp)-vbp_end) gt 0.01*vbp_end) + (abs(v(vcas)-vcas_end) gt 0.01*vcas_end) + (abs(itail-itail_end) gt 0.02*itail_end)
let flag = outside gt 0
let last_ramp = vecmax(time * flag * (time lt 8u))
let last_pd   = vecmax(time * flag * (time gt 10u) * (time lt 18u))
let last_cs   = vecmax(time * flag * (time gt 18u))
let settle_ramp = last_ramp
let settle_pd = last_pd - 10u
let settle_cs = last_cs - 18u
if last_pd lt 10u
  let settle_pd = 0
end
if last_cs lt 18u
  let settle_cs = 0
end

* per-line recovery after the group is connected
let last_n = vecmax(time * (abs(v(vbn)-vbn_end) gt 0.01*vbn_end) * (time gt 18u))
let last_p = vecmax(time * (abs(v(vbp)-vbp_end) gt 0.01*vbp_end) * (time gt 18u))
let last_c = vecmax(time * (abs(v(vcas)-vcas_end) gt 0.01*vcas_end) * (time gt 18u))
meas tran vbn_dip  min v(vbn)  from=18u to=19u
meas tran vbp_peak max v(vbp)  from=18u to=19u
meas tran vcas_dip min v(vcas) from=18u to=19u

let itail_ua         = itail_a*1e6
let itail_end_ua     = itail_end*1e6
let vcas_minus_vocm  = vcas_a - vocm_a
let startup_ua       = istart_a*1e6
let idd_ua           = idd_a*1e6
let idd_pd_ua        = idd_off*1e6
let itail_pd_ua      = itail_off*1e6
let ivocm_na         = ivocm_a*1e9
let settle_ramp_us   = settle_ramp*1e6
let settle_pd_us     = settle_pd*1e6
let recover_us       = settle_cs*1e6
let recover_vbn_us   = max(last_n - 18u, 0)*1e6
let recover_vbp_us   = max(last_p - 18u, 0)*1e6
let recover_vcas_us  = max(last_c - 18u, 0)*1e6
let share_vbn_mv     = (vbn_end - vbn_dip)*1e3
let share_vbp_mv     = (vbp_peak - vbp_end)*1e3
let share_vcas_mv    = (vcas_end - vcas_dip)*1e3

echo "itail_ua = $&itail_ua"
echo "itail_end_ua = $&itail_end_ua"
echo "vbn = $&vbn_a"
echo "vbp = $&vbp_a"
echo "vcas = $&vcas_a"
echo "vcas_minus_vocm = $&vcas_minus_vocm"
echo "tail_vds = $&tailvds"
echo "pair_vds = $&pairvds"
echo "pair_vdsat = $&pairvdsat"
echo "casc_vds = $&cascvds"
echo "casc_vdsat = $&cascvdsat"
let decap_vbn_pf  = capn*1e12
let decap_vbp_pf  = capp*1e12
let decap_vcas_pf = capc*1e12
echo "decap_vbn_pf = $&decap_vbn_pf"
echo "decap_vbp_pf = $&decap_vbp_pf"
echo "decap_vcas_pf = $&decap_vcas_pf"
echo "startup_ua = $&startup_ua"
echo "idd_ua = $&idd_ua"
echo "ivocm_na = $&ivocm_na"
echo "idd_pd_ua = $&idd_pd_ua"
echo "itail_pd_ua = $&itail_pd_ua"
echo "vbn_pd = $&vbn_off"
echo "vbp_pd = $&vbp_off"
echo "vcas_pd = $&vcas_off"
echo "settle_ramp_us = $&settle_ramp_us"
echo "settle_pd_us = $&settle_pd_us"
echo "recover_us = $&recover_us"
echo "recover_vbn_us = $&recover_vbn_us"
echo "recover_vbp_us = $&recover_vbp_us"
echo "recover_vcas_us = $&recover_vcas_us"
echo "share_vbn_mv = $&share_vbn_mv"
echo "share_vbp_mv = $&share_vbp_mv"
echo "share_vcas_mv = $&share_vcas_mv"
.endc
.end
