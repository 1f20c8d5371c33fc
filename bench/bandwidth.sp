* ------------------------------------------------------------------------------
* bandwidth.sp -- -3 dB bandwidth at code 7/1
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

.control
save outp outn
ac dec 50 100k 1G
let gdb = db(v(outp) - v(outn))
meas ac g0_db find gdb at=100k
let g3 = g0_db - 3
meas ac f3db when gdb=$&g3 fall=1
let f3db_mhz = f3db / 1e6
echo "f3db_mhz = $&f3db_mhz"
echo "g0_db = $&g0_db"
.endc
.end
