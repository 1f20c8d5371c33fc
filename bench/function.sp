* ------------------------------------------------------------------------------
* function.sp -- whole amplifier through power-up, code changes and shutdown
* ------------------------------------------------------------------------------
.include bench/fixture.inc
.param ampl = 5m

* segment   start  code   measured
*  ramp       0    1/1    3-5 us, supply 0 to vdd in 1 us with pd low
*  1          5    7/1    6-8
*  2          8    1/7    9-11
*  3         11    7/7    12-14
*  4         14    0/7    -
*  5         17    7/7    18-20, recovery from a = 0
*  6         20    7/0    -
*  7         23    7/1    24-26, recovery from b = 0
*  8         26    7/7    -, pd high
*  9         29    7/7    31-33, 2 us after pd release

* supply and 1 MHz input, 10 mV peak differential
vdd   vdd  0 pwl(0 0 1u {vdd})
vsp   sigp 0 dc {vocm} sin({vocm} {ampl} 1Meg)
vsn   sign 0 dc {vocm} sin({vocm} {-ampl} 1Meg)

* code pins, 10 ns edges
va0   pa0  0 pwl(0 0 1u {vdd}  14u {vdd} 14.01u 0  17u 0 17.01u {vdd})
va1   pa1  0 pwl(0 0  5u 0 5.01u {vdd}  8u {vdd} 8.01u 0  11u 0 11.01u {vdd}  14u {vdd} 14.01u 0  17u 0 17.01u {vdd})
va2   pa2  0 pwl(0 0  5u 0 5.01u {vdd}  8u {vdd} 8.01u 0  11u 0 11.01u {vdd}  14u {vdd} 14.01u 0  17u 0 17.01u {vdd})
vb0   pb0  0 pwl(0 0 1u {vdd}  20u {vdd} 20.01u 0  23u 0 23.01u {vdd})
vb1   pb1  0 pwl(0 0  8u 0 8.01u {vdd}  20u {vdd} 20.01u 0  23u 0 23.01u 0  26u 0 26.01u {vdd})
vb2   pb2  0 pwl(0 0  8u 0 8.01u {vdd}  20u {vdd} 20.01u 0  23u 0 23.01u 0  26u 0 26.01u {vdd})
vpd   ppd  0 pwl(0 0 26u 0 26.01u {vdd} 29u {vdd} 29.01u 0)

* in-phase demodulation of the differential output; an inverted output reads 1000 dB
bvod  vod 0 v = v(outp) - v(outn)
bxs   xs  0 v = v(vod) * sin(2 * pi * 1e6 * time)
bxi   xi  0 v = (v(inp) - v(inn)) * sin(2 * pi * 1e6 * time)
bvcm  vcm 0 v = (v(outp) + v(outn)) / 2 - v(vocm)

.option method=gear reltol=1e-4
.tran 20n 33u

.control
save outp outn vod xs xi vcm
run

* per segment: window start, end and ideal gain a/b
compose t_from values 3u  6u 9u   12u 18u 24u 31u
compose t_to   values 5u  8u 11u  14u 20u 26u 33u
compose ideal  values 1   7  0.142857142857 1 1 7 1
let n = length(t_from)
let err_worst = 0
let cm_worst = 0
let k = 0
repeat $&n
  let t1 = t_from[k]
  let t2 = t_to[k]
  meas tran s_int integ xs from=$&t1 to=$&t2
  meas tran i_int integ xi from=$&t1 to=$&t2
  meas tran cm_avg avg vcm from=$&t1 to=$&t2
  let ratio = s_int / i_int
  let err = 1e3
  if ratio > 0
    let err = 20 * log10(ratio) - 20 * log10(ideal[k])
  end
  let cm_mv = cm_avg * 1e3
  echo "segment $&k: gain error $&err dB, common-mode error $&cm_mv mV"
  if abs(err) > abs(err_worst)
    let err_worst = err
  end
  if abs(cm_mv) > abs(cm_worst)
    let cm_worst = cm_mv
  end
  let k = k + 1
end
echo "gain_error_db = $&err_worst"
echo "cm_error_mv = $&cm_worst"

* common-mode settling to 15 mV after power-up, each code step and pd release
* cm_step_settle_us is the worst of the code steps alone.
* Segment 6 (7/0) leaves the output unloaded, so its common mode has no target. It is
* printed and kept out of the worst figure. A segment that ends outside the band reads
* 1000 us.
let cm_abs = abs(vcm)
compose ev_from values 0  5u 8u  11u 14u 17u 20u 23u 29u
compose ev_to   values 5u 8u 11u 14u 17u 20u 23u 26u 33u
compose ev_kept values 1  1  1   1   1   1   0   1   1
let nev = length(ev_from)
let settle_worst = 0
let step_worst = 0
let nfail = 0
let k = 0
repeat $&nev
  let t1 = ev_from[k]
  let t2 = ev_to[k]
  let tend = t2 - 50n

  let cm_start = -1
  let cm_end = -1
  let cm_peak = -1
  meas tran cm_start find cm_abs at=$&t1
  meas tran cm_end avg cm_abs from=$&tend to=$&t2
  meas tran cm_peak max cm_abs from=$&t1 to=$&t2
  if cm_end < 0 or cm_peak < 0 or cm_start < 0
    let nfail = nfail + 1
  end

  let settle = 1e3
  if cm_end < 15m
    let t_out = t1
    if cm_start > 15m or cm_peak > 15m
      let t_out = -1
      meas tran t_out when cm_abs=15m cross=last from=$&t1 to=$&t2
      if t_out < t1
        let nfail = nfail + 1
      end
    end
    let settle = (t_out - t1) * 1e6
  end
  let peak_mv = cm_peak * 1e3
  if k = 0
    echo "cm_settle_us_ramp = $&settle"
  else
    let seg = k
    if k = nev - 1
      let seg = 9
    end
    echo "cm_settle_us_$&seg = $&settle"
    echo "cm_peak_mv_$&seg = $&peak_mv"
  end
  if ev_kept[k] > 0 and settle > settle_worst
    let settle_worst = settle
  end
  if ev_kept[k] > 0 and k > 0 and k < nev - 1 and settle > step_worst
    let step_worst = settle
  end
  let k = k + 1
end
echo "cm_settle_us = $&settle_worst"
echo "cm_step_settle_us = $&step_worst"
if nfail > 0
  echo "error: $&nfail common-mode measures failed"
  quit 1
end
.endc
.end
