* ------------------------------------------------------------------------------
* cmfb.sp -- common-mode loop at codes 1/1 and 7/7
* ------------------------------------------------------------------------------
.include netlist/cmfb.sp

.include bench/vocm.inc
.param iinj  = 3u
.param gunit = 2u
.param cload = 1.3p
.param idiff = 0
.param itone = 0
.param cvcp  = 0
.param pdon  = 0

* ------------------------------------------------------------------------------
* supplies and stimulus
* ------------------------------------------------------------------------------
vdd   vdd   0     {vdd}
vdc1  vdd1  0     {vdd}
vdc7  vdd7  0     {vdd}
vref  vocm  0     pwl(0 {vocm} 3u {vocm} 3.01u {vocm+20m} 5u {vocm+20m} 5.01u {vocm})
vret  ret   0     {vocm}
vpd   pdin  0     pwl(0 {pdon*vdd} 0.5u {pdon*vdd} 0.51u 0)
rpd   pdin  pd    1k

* ------------------------------------------------------------------------------
* loop at code 1/1 (two injectors per side)
* ------------------------------------------------------------------------------

* tail reference
ibn1  vdd   vbn1  25u
XMB1  vbn1  vbn1  0     0    sg13_lv_nmos w=8u l=1u ng=2 as=2.32p ad=1.16p ps=9.16u pd=0.58u

* block under test
XCM1  vcpd1 outp1 outn1 vocm vbn1 pd vdd1 0 cmfb

* loop probe, voltage and current injection at vcp
vpr1  gate1 vcpd1 dc 0 ac 0
ipr1  0     vcpd1 dc 0 ac 0

* injectors
XIp1_1  outp1 gate1 vdd vdd sg13_lv_pmos w=3u l=2u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u
XIp1_2  outp1 gate1 vdd vdd sg13_lv_pmos w=3u l=2u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u
XIn1_1  outn1 gate1 vdd vdd sg13_lv_pmos w=3u l=2u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u
XIn1_2  outn1 gate1 vdd vdd sg13_lv_pmos w=3u l=2u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u

* output load
* The conductance returns to vocm, an AC ground like vdd, so it carries no
* current at balance and the injectors deliver exactly iinj.
isp1  outp1 0     {2*iinj}
isn1  outn1 0     {2*iinj}
rp1   outp1 ret   {1/(2*gunit)}
rn1   outn1 ret   {1/(2*gunit)}
cp1   outp1 0     {cload}
cn1   outn1 0     {cload}
idf1  outn1 outp1 dc {2*gunit*idiff} sin(0 {0.47u*itone} 1meg 8u)

* ------------------------------------------------------------------------------
* loop at code 7/7 (fourteen injectors per side)
* ------------------------------------------------------------------------------

* tail reference
ibn7  vdd   vbn7  25u
XMB7  vbn7  vbn7  0     0    sg13_lv_nmos w=8u l=1u ng=2 as=2.32p ad=1.16p ps=9.16u pd=0.58u

* block under test
XCM7  vcpd7 outp7 outn7 vocm vbn7 pd vdd7 0 cmfb

* loop probe, voltage and current injection at vcp
vpr7  gate7 vcpd7 dc 0 ac 0
cvcp7 gate7 vdd   {cvcp+1e-18}
ipr7  0     vcpd7 dc 0 ac 0

* injectors
XIp7_1  outp7 gate7 vdd vdd sg13_lv_pmos w=3u l=2u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u
XIp7_2  outp7 gate7 vdd vdd sg13_lv_pmos w=3u l=2u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u
XIp7_3  outp7 gate7 vdd vdd sg13_lv_pmos w=3u l=2u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u
XIp7_4  outp7 gate7 vdd vdd sg13_lv_pmos w=3u l=2u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u
XIp7_5  outp7 gate7 vdd vdd sg13_lv_pmos w=3u l=2u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u
XIp7_6  outp7 gate7 vdd vdd sg13_lv_pmos w=3u l=2u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u
XIp7_7  outp7 gate7 vdd vdd sg13_lv_pmos w=3u l=2u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u
XIp7_8  outp7 gate7 vdd vdd sg13_lv_pmos w=3u l=2u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u
XIp7_9  outp7 gate7 vdd vdd sg13_lv_pmos w=3u l=2u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u
XIp7_10 outp7 gate7 vdd vdd sg13_lv_pmos w=3u l=2u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u
XIp7_11 outp7 gate7 vdd vdd sg13_lv_pmos w=3u l=2u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u
XIp7_12 outp7 gate7 vdd vdd sg13_lv_pmos w=3u l=2u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u
XIp7_13 outp7 gate7 vdd vdd sg13_lv_pmos w=3u l=2u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u
XIp7_14 outp7 gate7 vdd vdd sg13_lv_pmos w=3u l=2u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u
XIn7_1  outn7 gate7 vdd vdd sg13_lv_pmos w=3u l=2u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u
XIn7_2  outn7 gate7 vdd vdd sg13_lv_pmos w=3u l=2u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u
XIn7_3  outn7 gate7 vdd vdd sg13_lv_pmos w=3u l=2u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u
XIn7_4  outn7 gate7 vdd vdd sg13_lv_pmos w=3u l=2u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u
XIn7_5  outn7 gate7 vdd vdd sg13_lv_pmos w=3u l=2u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u
XIn7_6  outn7 gate7 vdd vdd sg13_lv_pmos w=3u l=2u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u
XIn7_7  outn7 gate7 vdd vdd sg13_lv_pmos w=3u l=2u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u
XIn7_8  outn7 gate7 vdd vdd sg13_lv_pmos w=3u l=2u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u
XIn7_9  outn7 gate7 vdd vdd sg13_lv_pmos w=3u l=2u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u
XIn7_10 outn7 gate7 vdd vdd sg13_lv_pmos w=3u l=2u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u
XIn7_11 outn7 gate7 vdd vdd sg13_lv_pmos w=3u l=2u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u
XIn7_12 outn7 gate7 vdd vdd sg13_lv_pmos w=3u l=2u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u
XIn7_13 outn7 gate7 vdd vdd sg13_lv_pmos w=3u l=2u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u
XIn7_14 outn7 gate7 vdd vdd sg13_lv_pmos w=3u l=2u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u

* output load
isp7  outp7 0     {14*iinj}
isn7  outn7 0     {14*iinj}
rp7   outp7 ret   {1/(14*gunit)}
rn7   outn7 ret   {1/(14*gunit)}
cp7   outp7 0     {cload}
cn7   outn7 0     {cload}
idf7  outn7 outp7 dc {14*gunit*idiff} sin(0 {1.6u*itone} 1meg 8u)

* ------------------------------------------------------------------------------
* analyses
* ------------------------------------------------------------------------------
.option method=gear reltol=1e-4
.save v(outp1) v(outn1) v(vcpd1) v(gate1) i(vpr1) i(vdc1)
.save v(outp7) v(outn7) v(vcpd7) v(gate7) i(vpr7) i(vdc7) v(vocm) v(ret)

.control
let nfail = 0
let pmmin = 360
let cmworst = 0
set names = ( lo nom hi )
let k = 0

foreach cur 1.8u 3u 4.2u
  let k = k + 1
  set lab = $names[$&k]
  alterparam iinj = $cur
  reset

  * operating point and common-mode error
  op
  let e1 = 1000*((v(outp1)+v(outn1))/2 - v(ret))
  let e7 = 1000*((v(outp7)+v(outn7))/2 - v(ret))
  echo "cm_error_mv_1_1_$lab = $&e1"
  echo "cm_error_mv_7_7_$lab = $&e7"
  echo "vcp_1_1_$lab = $&v(vcpd1)"
  echo "vcp_7_7_$lab = $&v(vcpd7)"
  if abs(e1) > abs(cmworst)
    let cmworst = e1
  end
  if abs(e7) > abs(cmworst)
    let cmworst = e7
  end
  if k = 2
    echo "cm_error_mv_1_1 = $&e1"
    echo "cm_error_mv_7_7 = $&e7"
    echo "vcp_1_1 = $&v(vcpd1)"
    echo "vcp_7_7 = $&v(vcpd7)"
  end

  * loop gain at vcp, voltage then current injection
  alter vpr1 acmag = 1
  alter vpr7 acmag = 1
  alter ipr1 acmag = 0
  alter ipr7 acmag = 0
  ac dec 40 1k 1g
  set vplot = $curplot
  let tv1 = -v(vcpd1)/v(gate1)
  let tv7 = -v(vcpd7)/v(gate7)
  alter vpr1 acmag = 0
  alter vpr7 acmag = 0
  alter ipr1 acmag = 1
  alter ipr7 acmag = 1
  ac dec 40 1k 1g
  let ti1 = -(1+i(vpr1))/i(vpr1)
  let ti7 = -(1+i(vpr7))/i(vpr7)
  let t1 = ({$vplot}.tv1*ti1 - 1)/({$vplot}.tv1 + ti1 + 2)
  let t7 = ({$vplot}.tv7*ti7 - 1)/({$vplot}.tv7 + ti7 + 2)
  let t1db = db(t1)
  let t7db = db(t7)
  let t1ph = 180/pi*cph(t1)
  let t7ph = 180/pi*cph(t7)
  let dc1 = t1db[0]
  let dc7 = t7db[0]
  let ugf1 = 0
  let ugf7 = 0
  meas ac ugf1 when t1db=0 fall=last
  meas ac ugf7 when t7db=0 fall=last
  meas ac ph1 find t1ph at=ugf1
  meas ac ph7 find t7ph at=ugf7
  if ugf1 < 1k
    let nfail = nfail + 1
  end
  if ugf7 < 1k
    let nfail = nfail + 1
  end
  let pm1 = 180 + ph1
  let pm7 = 180 + ph7
  let f1 = ugf1/1e6
  let f7 = ugf7/1e6
  echo "dc_loop_gain_db_1_1_$lab = $&dc1"
  echo "dc_loop_gain_db_7_7_$lab = $&dc7"
  echo "pm_deg_1_1_$lab = $&pm1"
  echo "pm_deg_7_7_$lab = $&pm7"
  echo "ugf_mhz_1_1_$lab = $&f1"
  echo "ugf_mhz_7_7_$lab = $&f7"
  if pm1 < pmmin
    let pmmin = pm1
  end
  if pm7 < pmmin
    let pmmin = pm7
  end
  if k = 2
    echo "pm_deg_1_1 = $&pm1"
    echo "pm_deg_7_7 = $&pm7"
    echo "ugf_mhz_1_1 = $&f1"
    echo "ugf_mhz_7_7 = $&f7"
  end
  alter ipr1 acmag = 0
  alter ipr7 acmag = 0
end
echo "cm_error_mv_worst = $&cmworst"
echo "pm_deg_worst = $&pmmin"

* static differential swing of 50 mV per side
alterparam iinj = 3u
alterparam idiff = 55m
reset
op
let s1 = 1000*((v(outp1)+v(outn1))/2 - v(ret))
let s7 = 1000*((v(outp7)+v(outn7))/2 - v(ret))
let d1 = 1000*(v(outp1)-v(outn1))
let d7 = 1000*(v(outp7)-v(outn7))
echo "vdiff_dc_mv_1_1 = $&d1"
echo "vdiff_dc_mv_7_7 = $&d7"
echo "cm_error_mv_1_1_vdiff = $&s1"
echo "cm_error_mv_7_7_vdiff = $&s7"

* release, common-mode step, differential tone
alterparam idiff = 0
alterparam itone = 1
alterparam pdon = 1
reset
tran 2n 12u 0 5n
let cm1 = (v(outp1)+v(outn1))/2
let cm7 = (v(outp7)+v(outn7))/2
let vd1 = v(outp1)-v(outn1)
let vd7 = v(outp7)-v(outn7)
let ic1 = -i(vdc1)
let ic7 = -i(vdc7)
meas tran idd1 avg ic1 from=2u to=3u
meas tran idd7 avg ic7 from=2u to=3u
meas tran fin1 avg cm1 from=4.5u to=5u
meas tran fin7 avg cm7 from=4.5u to=5u
meas tran st1 avg cm1 from=2u to=3u
meas tran st7 avg cm7 from=2u to=3u
let er1 = abs(cm1 - fin1)
let er7 = abs(cm7 - fin7)
let es1 = abs(cm1 - st1)
let es7 = abs(cm7 - st7)
let ts1 = 0
let ts7 = 0
let tu1 = 0
let tu7 = 0
meas tran ts1 when er1=0.2m cross=last from=3u to=5u
meas tran ts7 when er7=0.2m cross=last from=3u to=5u
meas tran tu1 when es1=1m cross=last from=0.5u to=3u
meas tran tu7 when es7=1m cross=last from=0.5u to=3u
meas tran q1 avg cm1 from=6u to=8u
meas tran q7 avg cm7 from=6u to=8u
meas tran w1 avg cm1 from=10u to=12u
meas tran w7 avg cm7 from=10u to=12u
meas tran qv1 avg v(vcpd1) from=6u to=8u
meas tran qv7 avg v(vcpd7) from=6u to=8u
meas tran wv1 avg v(vcpd1) from=10u to=12u
meas tran wv7 avg v(vcpd7) from=10u to=12u
meas tran pp1 pp vd1 from=10u to=12u
meas tran pp7 pp vd7 from=10u to=12u
meas tran ipd1 avg ic1 from=0.2u to=0.45u
meas tran vpd1 avg v(vcpd1) from=0.2u to=0.45u
if ts1 < 3u
  let nfail = nfail + 1
end
if ts7 < 3u
  let nfail = nfail + 1
end
if tu1 < 0.5u
  let nfail = nfail + 1
end
if tu7 < 0.5u
  let nfail = nfail + 1
end
let settle1 = (ts1-3.01u)*1e6
let settle7 = (ts7-3.01u)*1e6
let start1 = (tu1-0.5u)*1e6
let start7 = (tu7-0.5u)*1e6
let shift1 = 1000*(w1-q1)
let shift7 = 1000*(w7-q7)
let vshift1 = 1000*(wv1-qv1)
let vshift7 = 1000*(wv7-qv7)
let pk1 = 500*pp1
let pk7 = 500*pp7
let iddu1 = 1e6*idd1
let iddu7 = 1e6*idd7
let iddmax = max(iddu1, iddu7)
echo "settle_us_1_1 = $&settle1"
echo "settle_us_7_7 = $&settle7"
echo "startup_us_1_1 = $&start1"
echo "startup_us_7_7 = $&start7"
echo "tone_vdiff_pk_mv_1_1 = $&pk1"
echo "tone_vdiff_pk_mv_7_7 = $&pk7"
echo "tone_cm_shift_mv_1_1 = $&shift1"
echo "tone_cm_shift_mv_7_7 = $&shift7"
echo "tone_vcp_shift_mv_1_1 = $&vshift1"
echo "tone_vcp_shift_mv_7_7 = $&vshift7"
echo "idd_ua_1_1 = $&iddu1"
echo "idd_ua_7_7 = $&iddu7"
echo "idd_ua = $&iddmax"
let ipdu = 1e6*ipd1
echo "idd_pd_ua = $&ipdu"
echo "vcp_pd = $&vpd1"
echo "measure_failures = $&nfail"
.endc

.end
