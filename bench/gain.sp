* ------------------------------------------------------------------------------
* gain.sp -- gain for all 49 code pairs
* ------------------------------------------------------------------------------
* The gain of each pair is the slope of the differential output between two
* operating points, +-delta about vocm at the input. delta is 0.25 mV at the
* output, so the cubic term of the largest input (1.75 mV at 1/7) moves the gain by
* about 0.0001 dB. The amplifier's pole lies above 20 MHz, so this DC gain is the
* gain up to about 1 MHz.
*
* Each pair is one DC sweep of vx over three points: 0 holds the amplifier's nodes
* at a prediction of this pair's operating point through the start-up clamps, 1 and
* 2 release them and apply +delta and -delta. Only 1 and 2 are measured, and there
* the clamps carry no current. bench/gain.py writes the clamps from four reference
* operating points (bench/gain_ref.sp); without them the deck still gives the same
* gains, and every pair starts from gmin stepping.
.include bench/fixture.inc

vdd   vdd  0 {vdd}
va0   pa0  0 {vdd}
va1   pa1  0 0
va2   pa2  0 0
vb0   pb0  0 {vdd}
vb1   pb1  0 0
vb2   pb2  0 0
vpd   ppd  0 0

* input about vocm, +-dd/2 a side
vsp   sp0  0 {vocm}
vsn   sn0  0 {vocm}
bsp   sigp sp0 v = v(dd) / 2
bsn   sign sn0 v = -v(dd) / 2

* sweep point: 0 clamped, 1 at +delta, 2 at -delta; vdelta is set for each pair
vx     x      0 0
vdelta delta  0 0.25m
brel   rel    0 v = v(x) > 0.5 ? 1 : 0
bdd    dd     0 v = v(x) > 1.5 ? -v(delta) : (v(x) > 0.5 ? v(delta) : 0)

* codes as numbers, for the clamps' predictions
bca    ca     0 v = (v(pa0) + 2 * v(pa1) + 4 * v(pa2)) / {vdd}
bcb    cb     0 v = (v(pb0) + 2 * v(pb1) + 4 * v(pb2)) / {vdd}

* start-up clamps (written here by bench/gain.py)

* supply for the code pins in the control section
.csparam supply = {vdd}

* A tight tolerance, since the gain is a difference of two operating points
.option method=gear reltol=1e-7 vntol=1e-9 klu gminfactor=5

.control
save outp outn
set numdgt = 10
set vsup = "$&supply"
set err_worst = 0
foreach a 1 2 3 4 5 6 7
  alter va0 dc = $vsup * ($a % 2)
  alter va1 dc = $vsup * (floor($a / 2) % 2)
  alter va2 dc = $vsup * floor($a / 4)
  foreach b 1 2 3 4 5 6 7
    alter vb0 dc = $vsup * ($b % 2)
    alter vb1 dc = $vsup * (floor($b / 2) % 2)
    alter vb2 dc = $vsup * floor($b / 4)
    let din = 0.25e-3 * $b / $a
    alter vdelta dc = din
    dc vx 0 2 1
    let vod = v(outp) - v(outn)
    let slope = (vod[1] - vod[2]) / (2 * din)
    let gdb = db(abs(slope))
    let err = gdb - 20 * log10($a / $b)
    if slope <= 0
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
