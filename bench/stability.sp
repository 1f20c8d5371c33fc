* ------------------------------------------------------------------------------
* stability.sp -- common-mode and differential loop phase margins
* ------------------------------------------------------------------------------
.include bench/vocm.inc
.include netlist/gm_unit.sp
.include netlist/cmfb.sp
.include netlist/bias.sp
.include netlist/gm_array.sp

* The core is assembled here with two breaks: a series source between cmfb and the
* injector line, and a pair of series sources between the outputs and the G2 gates.
* Both sources drive a high-impedance gate side from a lower-impedance side, so the
* voltage ratio is the loop gain.
vdd   vdd  0 {vdd}
vvocm vocm 0 {vocm}
vpd   pd   0 0
rsp   inp  vocm 200
rsn   inn  vocm 200
va0   a0   0 {vdd}
va1   a1   0 0
va2   a2   0 0
vb0   b0   0 {vdd}
vb1   b1   0 0
vb2   b2   0 0

xbias vbn vbp vcas vocm pd vdd 0 bias
xg1   outp outn inp inn a0 a1 a2 vbn vbp vcp vcas vdd 0 gm_array
xg2   outp outn gp gn b0 b1 b2 vbn vbp vcp vcas vdd 0 gm_array
xcm   vcpd outp outn vocm vbn pd vdd 0 cmfb
vicm  vcp  vcpd dc 0 ac 0
vidp  gp   outn dc 0 ac 0
vidn  gn   outp dc 0 ac 0

* wiring and ADC load as in the core and the benches
cwop  outp 0 90f
cwon  outn 0 90f
cwbn  vbn  0 60f
cwbp  vbp  0 60f
cwcp  vcp  0 60f
cwcas vcas 0 60f
cadp  outp 0 1p
cadn  outn 0 1p

.option method=gear reltol=1e-4

.control
save vcp vcpd outp outn gp gn vdd
op
let vsup = v(vdd)
set vsup = "$&vsup"
set cm_worst = 1000
set dm_worst = 1000

* common-mode loop at 1/1 and 7/7
alter vicm acmag = 1
foreach code 1 7
  alter va1 dc = $vsup * (floor($code / 2) % 2)
  alter va2 dc = $vsup * floor($code / 4)
  alter vb1 dc = $vsup * (floor($code / 2) % 2)
  alter vb2 dc = $vsup * floor($code / 4)
  ac dec 40 1k 10G
  let loop = -v(vcpd) / v(vcp)
  let lmag = mag(loop)
  let lph  = cph(loop) * 180 / pi
  meas ac ugf when lmag=1 fall=1
  meas ac ph_ugf find lph at=$&ugf
  let pm = 180 + ph_ugf
  let ugf_mhz = ugf / 1e6
  echo "cm_pm_deg_{$code}_{$code} = $&pm"
  echo "cm_ugf_mhz_{$code}_{$code} = $&ugf_mhz"
  let worst = $cm_worst
  if pm < worst
    set cm_worst = "$&pm"
  end
  destroy $curplot
end
alter vicm acmag = 0

* differential loop of G2 at 7/1 and 1/7
alter vidp acmag = 0.5
alter vidn acmag = 0.5
alter vidn acphase = 180
foreach pair 71 17
  let av = floor($pair / 10)
  let bv = $pair % 10
  alter va1 dc = $vsup * (floor(av / 2) % 2)
  alter va2 dc = $vsup * floor(av / 4)
  alter vb1 dc = $vsup * (floor(bv / 2) % 2)
  alter vb2 dc = $vsup * floor(bv / 4)
  ac dec 40 1k 10G
  let loop = -(v(outn) - v(outp)) / (v(gp) - v(gn))
  let lmag = mag(loop)
  let lph  = cph(loop) * 180 / pi
  meas ac ugf when lmag=1 fall=1
  meas ac ph_ugf find lph at=$&ugf
  let pm = 180 + ph_ugf
  let ugf_mhz = ugf / 1e6
  echo "dm_pm_deg_{$pair} = $&pm"
  echo "dm_ugf_mhz_{$pair} = $&ugf_mhz"
  let worst = $dm_worst
  if pm < worst
    set dm_worst = "$&pm"
  end
  destroy $curplot
end

echo "cm_phase_margin_deg = $cm_worst"
echo "dm_phase_margin_deg = $dm_worst"
.endc
.end
