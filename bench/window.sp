* ------------------------------------------------------------------------------
* window.sp -- gain at 7/1 at the edges of the common-mode window
* ------------------------------------------------------------------------------
.include bench/fixture.inc

* edges; the input common mode is an offset from vocm
.param vocm_low   = 0.67
.param vocm_high  = 0.71
.param icm_low    = -0.035
.param icm_high   = 0.035
.param icm_offset = 0

.csparam vocm_low  = {vocm_low}
.csparam vocm_high = {vocm_high}
.csparam icm_low   = {icm_low}
.csparam icm_high  = {icm_high}

vdd   vdd  0 {vdd}
vsp   sigp 0 dc {vocm + icm_offset} ac 0.5
vsn   sign 0 dc {vocm + icm_offset} ac 0.5 180
va0   pa0  0 {vdd}
va1   pa1  0 {vdd}
va2   pa2  0 {vdd}
vb0   pb0  0 {vdd}
vb1   pb1  0 0
vb2   pb2  0 0
vpd   ppd  0 0

.option method=gear reltol=1e-4

* Each operating point goes straight to gmin stepping, as in the gain bench.
.option klu noopiter

.control
save outp outn
set worst = 0
set broken = 0
let vocm_nominal = @vvocm[dc]

* vocm is set by vocm.inc, and a run's parameters cannot change it, so every edge
* is set here. The input edges come first, while vocm is still the nominal one.
foreach edge 1 2 3 4
  if $edge = 1
    set name = icm_low
    alterparam icm_offset = $&icm_low
    let vocm_want = vocm_nominal
    let input_want = vocm_nominal + icm_low
  end
  if $edge = 2
    set name = icm_high
    alterparam icm_offset = $&icm_high
    let input_want = vocm_nominal + icm_high
  end
  if $edge = 3
    set name = vocm_low
    alterparam icm_offset = 0
    alterparam vocm = $&vocm_low
    let vocm_want = vocm_low
    let input_want = vocm_low
  end
  if $edge = 4
    set name = vocm_high
    alterparam vocm = $&vocm_high
    let vocm_want = vocm_high
    let input_want = vocm_high
  end
  reset

  * the sources must show the edge, or the gain below is not the edge's
  let vocm_v = @vvocm[dc]
  let input_v = @vsp[dc]
  echo "$name: vocm $&vocm_v V, input common mode $&input_v V"
  if abs(vocm_v - vocm_want) > 1u or abs(input_v - input_want) > 1u
    echo "Error: window: $name is not set in the circuit"
    set broken = 1
  end

  * A failed analysis leaves vod at zero.
  let vod = 0
  ac lin 1 100k 100k
  let vod = v(outp) - v(outn)
  if mag(vod) < 1m
    echo "Error: window: no output at $name"
    set broken = 1
  else
    let err = db(vod) - db(7)
    if real(vod) <= 0
      let err = 1e3
    end
    echo "{$name}_gain_error_db = $&err"
    let worst = $worst
    if abs(err) > abs(worst)
      set worst = "$&err"
    end
  end
  destroy $curplot
end
if $broken = 0
  echo "window_gain_error_db = $worst"
end
.endc
.end
