* ------------------------------------------------------------------------------
* fullscale.sp -- output amplitude at -40 dB THD, 1 MHz
* ------------------------------------------------------------------------------
.include bench/fixture.inc

* amplitude steps
.param f_sig     = 1Meg
.param settle    = 0.25u
.param hold      = {settle + 1u}
.param step_db   = 1
.param max_steps = 30
.param thd_limit = -40

* first step of each code as nominal differential output (Vpp)
.param start_7_1 = 0.16
.param start_1_1 = 0.25
.param start_1_7 = 0.016

.csparam hold      = {hold}
.csparam step_db   = {step_db}
.csparam max_steps = {max_steps}
.csparam thd_limit = {thd_limit}
.csparam vdd_pin   = {vdd}
.csparam start_7_1 = {start_7_1}
.csparam start_1_1 = {start_1_1}
.csparam start_1_7 = {start_1_7}

* The amplitude steps every hold period, at a zero crossing of the sine, so the
* input stays continuous. vamp sets the first step (Vpp differential) per code.
vdd   vdd  0 {vdd}
vamp  amp  0 0
bsp   sigp 0 v = {vocm} + v(amp) / 4 * pow(10, floor(time / {hold}) * {step_db} / 20) * sin(2 * pi * {f_sig} * time)
bsn   sign 0 v = {vocm} - v(amp) / 4 * pow(10, floor(time / {hold}) * {step_db} / 20) * sin(2 * pi * {f_sig} * time)
va0   pa0  0 0
va1   pa1  0 0
va2   pa2  0 0
vb0   pb0  0 0
vb1   pb1  0 0
vb2   pb2  0 0
vpd   ppd  0 0

* demodulation of the differential output, harmonics 1 to 5
bvod  vod 0 v = v(outp) - v(outn)
bs1   s1  0 v = v(vod) * sin(2 * pi * 1 * {f_sig} * time)
bc1   c1  0 v = v(vod) * cos(2 * pi * 1 * {f_sig} * time)
bs2   s2  0 v = v(vod) * sin(2 * pi * 2 * {f_sig} * time)
bc2   c2  0 v = v(vod) * cos(2 * pi * 2 * {f_sig} * time)
bs3   s3  0 v = v(vod) * sin(2 * pi * 3 * {f_sig} * time)
bc3   c3  0 v = v(vod) * cos(2 * pi * 3 * {f_sig} * time)
bs4   s4  0 v = v(vod) * sin(2 * pi * 4 * {f_sig} * time)
bc4   c4  0 v = v(vod) * cos(2 * pi * 4 * {f_sig} * time)
bs5   s5  0 v = v(vod) * sin(2 * pi * 5 * {f_sig} * time)
bc5   c5  0 v = v(vod) * cos(2 * pi * 5 * {f_sig} * time)

.option method=gear reltol=1e-4

.option klu noopiter

.control
save s1 c1 s2 c2 s3 c3 s4 c4 s5 c5
let t_stop = max_steps * hold
set out_7_1 = 0
set out_1_1 = 0

foreach code 71 11 17
  let av = floor($code / 10)
  let bv = $code % 10
  set a = "$&av"
  set b = "$&bv"
  alter va0 dc = $&vdd_pin * ($a % 2)
  alter va1 dc = $&vdd_pin * (floor($a / 2) % 2)
  alter va2 dc = $&vdd_pin * floor($a / 4)
  alter vb0 dc = $&vdd_pin * ($b % 2)
  alter vb1 dc = $&vdd_pin * (floor($b / 2) % 2)
  alter vb2 dc = $&vdd_pin * floor($b / 4)
  let in_first = start_{$a}_{$b} * bv / av
  set in_first = "$&in_first"
  alter vamp dc = $in_first

  * The transient pauses at the end of every step and stops at the first step
  * past the crossing. Past full scale the output regenerates towards the rails,
  * so the steps that follow are of no use.
  delete all
  stop when time > $&hold
  tran 5n $&t_stop 0 5n

  * state 0 running, 1 crossed, 2 broken
  let state = 0
  let step = 0
  let thd_prev = 0
  let out_prev = 0
  while step < max_steps
    let t_end = (step + 1) * hold
    let t_start = t_end - 1u
    let t_last = 0
    let t_last = time[length(time) - 1]
    if t_last < t_end - 1n
      echo "Error: fullscale $a/$b: transient ended at $&t_last s, before step $&step"
      let state = 2
      break
    end

    * each harmonic over the measuring period; a failed meas keeps its old value
    foreach h 1 2 3 4 5
      let is{$h} = 1e99
      let ic{$h} = 1e99
      meas tran is{$h} integ s{$h} from=$&t_start to=$&t_end
      meas tran ic{$h} integ c{$h} from=$&t_start to=$&t_end
      if abs(is$h) > 1e90 or abs(ic$h) > 1e90
        let state = 2
      end
    end
    if state = 2
      echo "Error: fullscale $a/$b: a measure failed at step $&step"
      break
    end
    let h1 = 2e6 * sqrt(is1^2 + ic1^2)
    let h_rest = 2e6 * sqrt(is2^2 + ic2^2 + is3^2 + ic3^2 + is4^2 + ic4^2 + is5^2 + ic5^2)
    if h1 < 1e-6
      echo "Error: fullscale $a/$b: no output at step $&step"
      let state = 2
      break
    end
    let thd = db(h_rest / h1)
    let out = 2 * h1
    let out_mv = out * 1e3
    let in_mv = 1e3 * $in_first * 10^(step * step_db / 20)
    echo "step $a/$b $&step: in $&in_mv mVpp, out $&out_mv mVpp, THD $&thd dB"

    * crossing, interpolated in dB between the steps around it
    if state = 0 and thd >= thd_limit
      if step = 0
        echo "Error: fullscale $a/$b: THD is $&thd dB already at the first step"
        let state = 2
        break
      end
      let frac = (thd_limit - thd_prev) / (thd - thd_prev)
      let out_cross = 1e3 * out_prev * 10^(frac * db(out / out_prev) / 20)
      let in_cross = 1e3 * $in_first * 10^((step - 1 + frac) * step_db / 20)
      echo "fullscale_{$a}_{$b}_mvpp = $&out_cross"
      echo "fullscale_in_{$a}_{$b}_mvpp = $&in_cross"
      set out_{$a}_{$b} = "$&out_cross"
      let state = 1
      break
    end
    let thd_prev = thd
    let out_prev = out

    let step = step + 1
    if step < max_steps
      delete all
      if step < max_steps - 1
        let t_end = (step + 1) * hold
        stop when time > $&t_end
      end
      resume
    end
  end

  if state = 0
    echo "Error: fullscale $a/$b: THD stays below $&thd_limit dB over all $&max_steps steps"
  end

  * a paused transient would ignore the next code's first stop
  destroy $curplot
  reset
end

* worst of 7/1 and 1/1
if $out_7_1 > 0 and $out_1_1 > 0
  let worst = $out_7_1
  if $out_1_1 < worst
    let worst = $out_1_1
  end
  echo "fullscale_mvpp = $&worst"
end
.endc
.end
