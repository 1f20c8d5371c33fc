* ------------------------------------------------------------------------------
* gain.sp -- gain at 100 kHz for all 49 code pairs
* ------------------------------------------------------------------------------
.include bench/fixture.inc

vdd   vdd  0 {vdd}
vsp   sigp 0 dc {vocm} ac 0.5
vsn   sign 0 dc {vocm} ac 0.5 180
va0   pa0  0 {vdd}
va1   pa1  0 0
va2   pa2  0 0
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
save outp outn vdd

* first operating point at 1/1, where the output is driven
op
let vsup = v(vdd)
set vsup = "$&vsup"
set err_worst = 0
foreach a 1 2 3 4 5 6 7
  alter va0 dc = $vsup * ($a % 2)
  alter va1 dc = $vsup * (floor($a / 2) % 2)
  alter va2 dc = $vsup * floor($a / 4)
  foreach b 1 2 3 4 5 6 7
    alter vb0 dc = $vsup * ($b % 2)
    alter vb1 dc = $vsup * (floor($b / 2) % 2)
    alter vb2 dc = $vsup * floor($b / 4)
    ac lin 1 100k 100k
    let gdb = db(v(outp) - v(outn))
    let err = gdb - 20 * log10($a / $b)
    if real(v(outp) - v(outn)) <= 0
      let err = 1e3
    end
    echo "gain_db_a{$a}_b{$b} = $&gdb"
    let worst = $err_worst
    if abs(err) > abs(worst)
      set err_worst = "$&err"
    end
    destroy $curplot
  end
end
echo "gain_error_db = $err_worst"
.endc
.end
