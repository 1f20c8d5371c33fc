* ------------------------------------------------------------------------------
* model_char.sp -- array transconductance and output admittance per code
* ------------------------------------------------------------------------------
.include bench/vocm.inc

* The amplifier as bobpga joins it, with the G2 loop closed through two series
* sources and a floating current source across the outputs. All three are zero at
* DC, so every operating point is that of the closed amplifier.

* supply and reference
vdd   vdd  0 {vdd}
vvocm vocm 0 {vocm}

* signal source, 200 ohm per side
vsp   sigp 0 dc {vocm} ac 0
vsn   sign 0 dc {vocm} ac 0 180
rsp   sigp inp 200
rsn   sign inn 200

* code and shutdown pins, each driven through 1 kohm
va0   pa0  0 {vdd}
va1   pa1  0 0
va2   pa2  0 0
vb0   pb0  0 {vdd}
vb1   pb1  0 0
vb2   pb2  0 0
vpd   ppd  0 0
rpa0  pa0  a0 1k
rpa1  pa1  a1 1k
rpa2  pa2  a2 1k
rpb0  pb0  b0 1k
rpb1  pb1  b1 1k
rpb2  pb2  b2 1k
rppd  ppd  pd 1k

* core and bias with the wiring estimate of bobpga, and the ADC input
xcore outp outn inp inn fbp fbn vocm a0 a1 a2 b0 b1 b2 vbn vbp vcas vcp vcp pd vdd 0 core
xbias vbn vbp vcas vocm pd vdd 0 bias
cwbn  vbn  0 30f
cwbp  vbp  0 30f
cwcas vcas 0 30f
cadp  outp 0 1p
cadn  outn 0 1p

* G2 loop, outputs to the G2 inputs, and the output port
vfbp  fbp  outn dc 0 ac 0
vfbn  fbn  outp dc 0 ac 0 180
iport outn outp dc 0 ac 0

.option method=gear reltol=1e-4

* The first Newton attempt always meets a singular matrix (the kit resistors'
* internal nodes), so each operating point goes straight to gmin stepping.
.option klu noopiter

.control
save outp outn vdd vocm

op
let vsup = v(vdd)
set vsup = "$&vsup"
let vcm = v(vocm)
set vcm = "$&vcm"

* Each run prints the differential output per unit of one excitation at 100 kHz
* and 1.1 MHz: input (h_in), G2 loop (h_fb) or output port current (z_port). A
* two-point linear sweep gives one point in ngspice, so the sweep has three.
* Codes a/b along both axes through 1/1.
foreach pair 01 11 21 31 41 51 61 71 10 12 13 14 15 16 17
  let av = floor($pair / 10)
  let bv = $pair % 10
  set a = "$&av"
  set b = "$&bv"
  alter va0 dc = $vsup * ($a % 2)
  alter va1 dc = $vsup * (floor($a / 2) % 2)
  alter va2 dc = $vsup * floor($a / 4)
  alter vb0 dc = $vsup * ($b % 2)
  alter vb1 dc = $vsup * (floor($b / 2) % 2)
  alter vb2 dc = $vsup * floor($b / 4)

  if $b = 1
    alter vsp acmag = 0.5
    alter vsn acmag = 0.5
    ac lin 3 100k 1.1Meg
    let hr = real(v(outp) - v(outn))
    let hi = imag(v(outp) - v(outn))
    let low_re = hr[0]
    let low_im = hi[0]
    let high_re = hr[2]
    let high_im = hi[2]
    echo "h_in $a $b $&low_re $&low_im $&high_re $&high_im"
    destroy $curplot
    alter vsp acmag = 0
    alter vsn acmag = 0
  end

  if $a = 1
    alter vfbp acmag = 0.5
    alter vfbn acmag = 0.5
    ac lin 3 100k 1.1Meg
    let hr = real(v(outp) - v(outn))
    let hi = imag(v(outp) - v(outn))
    let low_re = hr[0]
    let low_im = hi[0]
    let high_re = hr[2]
    let high_im = hi[2]
    echo "h_fb $a $b $&low_re $&low_im $&high_re $&high_im"
    destroy $curplot
    alter vfbp acmag = 0
    alter vfbn acmag = 0
  end

  alter iport acmag = 1
  ac lin 3 100k 1.1Meg
  let hr = real(v(outp) - v(outn))
  let hi = imag(v(outp) - v(outn))
  let low_re = hr[0]
  let low_im = hi[0]
  let high_re = hr[2]
  let high_im = hi[2]
  echo "z_port $a $b $&low_re $&low_im $&high_re $&high_im"
  destroy $curplot
  alter iport acmag = 0
end

* swing limits at 7/1, driven hard, then the outputs in shutdown
alter va0 dc = $vsup
alter va1 dc = $vsup
alter va2 dc = $vsup
alter vb0 dc = $vsup
alter vb1 dc = 0
alter vb2 dc = 0
alter vsp dc = $vcm + 0.15
alter vsn dc = $vcm - 0.15
op
let vp = v(outp)
let vn = v(outn)
echo "swing $&vp $&vn"
destroy $curplot
alter vsp dc = $vcm
alter vsn dc = $vcm
alter vpd dc = $vsup
op
let vp = v(outp)
let vn = v(outn)
echo "shutdown $&vp $&vn"
.endc
.end
