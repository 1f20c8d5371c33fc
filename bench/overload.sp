* ------------------------------------------------------------------------------
* overload.sp -- swing and gain recovery after a 1 MHz overload at 7/1
* ------------------------------------------------------------------------------
.include bench/fixture.inc

* Input amplitudes in Vpp differential. fullscale_in is the full-scale input at
* 7/1 that the datasheet states, and must be retyped when that figure changes.
.param f_sig        = 1Meg
.param fullscale_in = 36m
.param small        = 4m
.param big          = {3 * fullscale_in}
.param over_start   = 2u
.param over_end     = 5u

.csparam small      = {small}
.csparam over_start = {over_start}
.csparam over_end   = {over_end}
.csparam vdd_pin    = {vdd}

* Both edges fall on zero crossings of the sine, so the input stays continuous.
vdd   vdd  0 {vdd}
bsp   sigp 0 v = {vocm} + ({small} + ({big} - {small}) * (time >= {over_start}) * (time < {over_end})) / 4 * sin(2 * pi * {f_sig} * time)
bsn   sign 0 v = {vocm} - ({small} + ({big} - {small}) * (time >= {over_start}) * (time < {over_end})) / 4 * sin(2 * pi * {f_sig} * time)
va0   pa0  0 {vdd}
va1   pa1  0 {vdd}
va2   pa2  0 {vdd}
vb0   pb0  0 {vdd}
vb1   pb1  0 0
vb2   pb2  0 0
vpd   ppd  0 0

* demodulation of the differential output
bvod  vod 0 v = v(outp) - v(outn)
bs1   s1  0 v = v(vod) * sin(2 * pi * {f_sig} * time)
bc1   c1  0 v = v(vod) * cos(2 * pi * {f_sig} * time)

.option method=gear reltol=1e-4

.option klu noopiter

.control
save outp outn vod s1 c1
let t_stop = over_end + 2u
tran 5n $&t_stop 0 5n
let t_last = 0
let t_last = time[length(time) - 1]
if t_last < t_stop - 1n
  echo "Error: overload: transient ended at $&t_last s"
end

* windows: small-signal gain before, the overload, and 1 us after it
let t_before = over_start - 1u
let t_after  = over_end + 1u

* A failed meas keeps its old value, so each starts from a value no run gives.
let is_before = 1e99
let ic_before = 1e99
let is_after  = 1e99
let ic_after  = 1e99
let vod_max   = 1e99
let vod_min   = 1e99
let outp_low  = 1e99
let outp_high = 1e99
let outn_low  = 1e99
let outn_high = 1e99
meas tran is_before integ s1     from=$&t_before   to=$&over_start
meas tran ic_before integ c1     from=$&t_before   to=$&over_start
meas tran is_after  integ s1     from=$&t_after    to=$&t_stop
meas tran ic_after  integ c1     from=$&t_after    to=$&t_stop
meas tran vod_max   max   v(vod) from=$&over_start to=$&over_end
meas tran vod_min   min   v(vod) from=$&over_start to=$&over_end
meas tran outp_low  min   v(outp) from=$&over_start to=$&over_end
meas tran outp_high max   v(outp) from=$&over_start to=$&over_end
meas tran outn_low  min   v(outn) from=$&over_start to=$&over_end
meas tran outn_high max   v(outn) from=$&over_start to=$&over_end
let failed = 0
foreach name is_before ic_before is_after ic_after vod_max vod_min outp_low outp_high outn_low outn_high
  if abs($name) > 1e90
    echo "Error: overload: measure $name failed"
    let failed = 1
  end
end

* recovered gain as the in-phase part of the output against the one before
let before_sq = 0
if failed = 0
  let before_sq = is_before^2 + ic_before^2
end
if before_sq < 1e-24
  echo "Error: overload: no output before the overload"
  let failed = 1
end
if failed = 0
  let in_phase = (is_after * is_before + ic_after * ic_before) / before_sq
  if in_phase <= 0
    echo "Error: overload: no output in phase after the overload"
  else
    let gain_error_db = db(in_phase)
    let gain_db = db(4e6 * sqrt(before_sq) / small)
    let vod_peak_mv = 1e3 * vod_max
    if -vod_min > vod_max
      let vod_peak_mv = -1e3 * vod_min
    end

    * both outputs against the swing the datasheet states
    let out_low_v = outp_low
    if outn_low < outp_low
      let out_low_v = outn_low
    end
    let out_high_v = outp_high
    if outn_high > outp_high
      let out_high_v = outn_high
    end
    let headroom_v = vdd_pin - out_high_v
    echo "overload_gain_db = $&gain_db"
    echo "overload_gain_error_db = $&gain_error_db"
    echo "overload_vod_peak_mv = $&vod_peak_mv"
    echo "overload_outp_low_v = $&outp_low"
    echo "overload_outp_high_v = $&outp_high"
    echo "overload_outn_low_v = $&outn_low"
    echo "overload_outn_high_v = $&outn_high"
    echo "overload_out_low_v = $&out_low_v"
    echo "overload_headroom_v = $&headroom_v"
  end
end
.endc
.end
