* ------------------------------------------------------------------------------
* offset.sp -- input-referred offset at code 7/1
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

* The first Newton attempt always meets a singular matrix (the kit resistors'
* internal nodes), so each operating point goes straight to gmin stepping. KLU
* halves the time again; it is kept out of the noise bench, where it fails.
.option klu noopiter gminfactor=5

.control
save outp outn
op
let vod = v(outp) - v(outn)
set vod = "$&vod"
ac lin 1 100k 100k
let gain = mag(v(outp) - v(outn))
let vos_mv = $vod / gain * 1e3
echo "vos_mv = $&vos_mv"
.endc
.end
