* ------------------------------------------------------------------------------
* ds_noise.sp -- input-referred noise density, 10 kHz to 100 MHz, code 7/1
* ------------------------------------------------------------------------------
.include bench/fixture.inc
.param rnoisy = 0

* one-sided drive; the source resistors are noiseless, so only the amplifier counts
vdd   vdd  0 {vdd}
vsp   sigp 0 dc {vocm} ac 1
vsn   sign 0 dc {vocm}
va0   pa0  0 {vdd}
va1   pa1  0 {vdd}
va2   pa2  0 {vdd}
vb0   pb0  0 {vdd}
vb1   pb1  0 0
vb2   pb2  0 0
vpd   ppd  0 0

.option method=gear reltol=1e-4

.control
set wr_singlescale
set wr_vecnames

* output noise, then the gain on the same grid to refer it to the input
noise v(outp, outn) vsp dec 20 10k 100Meg
setplot noise1
set noiseplot = $curplot
ac dec 20 10k 100Meg
let gain = mag(v(outp) - v(outn))
let density_nv = {$noiseplot}.onoise_spectrum / gain * 1e9
wrdata noise.txt density_nv
meas ac vn_nv find density_nv at=1Meg
.endc
.end
