* ------------------------------------------------------------------------------
* ds_gain_curves.sp -- gain against frequency, a = 7 and b = 1 families
* ------------------------------------------------------------------------------
.include bench/fixture.inc

vdd   vdd  0 {vdd}
vsp   sigp 0 dc {vocm} ac 0.5
vsn   sign 0 dc {vocm} ac 0.5 180
va0   pa0  0 {vdd}
va1   pa1  0 {vdd}
va2   pa2  0 {vdd}
vb0   pb0  0 {vdd}
vb1   pb1  0 0
vb2   pb2  0 0
vpd   ppd  0 0

.option method=gear reltol=1e-4

* The first Newton attempt always meets a singular matrix, so each operating point
* goes straight to gmin stepping.
.option klu noopiter

.control
save outp outn vdd
set wr_singlescale
set wr_vecnames

op
let vsup = v(vdd)
set vsup = "$&vsup"

* a = 7 at every b, then b = 1 at every other a
foreach code 71 72 73 74 75 76 77 11 21 31 41 51 61
  let av = floor($code / 10)
  let bv = $code % 10
  set a = "$&av"
  set b = "$&bv"
  alter va0 dc = $vsup * (av % 2)
  alter va1 dc = $vsup * (floor(av / 2) % 2)
  alter va2 dc = $vsup * floor(av / 4)
  alter vb0 dc = $vsup * (bv % 2)
  alter vb1 dc = $vsup * (floor(bv / 2) % 2)
  alter vb2 dc = $vsup * floor(bv / 4)
  ac dec 20 10k 1G
  let gain_db = db(v(outp) - v(outn))
  wrdata gain_a{$a}_b{$b}.txt gain_db

  * -3 dB point at 7/1, from the gain at 100 kHz
  if $code = 71
    meas ac g0_db find gain_db at=100k
    let g3 = g0_db - 3
    meas ac f3db when gain_db=$&g3 fall=1
    let f3db_mhz = f3db / 1e6
    echo "f3db_mhz = $&f3db_mhz"
  end
  destroy $curplot
end
.endc
.end
