* ------------------------------------------------------------------------------
* im3.sp -- two-tone intermodulation at code 7/1, 9 and 11 MHz
* ------------------------------------------------------------------------------
.include bench/fixture.inc
.param amp9 = 5m amp11 = 5m
.param settle = 0.25u window = 1u t_stop = {settle + window}
.csparam settle = {settle}
.csparam window = {window}
.csparam t_stop = {t_stop}

* two tones per side; amplitudes are peak differential at the source
vdd   vdd  0 {vdd}
vsp9  tp   0    dc {vocm} ac 0.5     sin({vocm} {amp9 / 2}  9Meg)
vsp11 sigp tp   dc 0      ac 0       sin(0      {amp11 / 2} 11Meg)
vsn9  tn   0    dc {vocm} ac 0.5 180 sin({vocm} {-amp9 / 2}  9Meg)
vsn11 sign tn   dc 0      ac 0       sin(0      {-amp11 / 2} 11Meg)
va0   pa0  0 {vdd}
va1   pa1  0 {vdd}
va2   pa2  0 {vdd}
vb0   pb0  0 {vdd}
vb1   pb1  0 0
vb2   pb2  0 0
vpd   ppd  0 0

* demodulation of the differential output
bvod  vod 0 v = v(outp) - v(outn)
bs7   s7  0 v = v(vod) * sin(2 * pi * 7e6  * time)
bc7   c7  0 v = v(vod) * cos(2 * pi * 7e6  * time)
bs9   s9  0 v = v(vod) * sin(2 * pi * 9e6  * time)
bc9   c9  0 v = v(vod) * cos(2 * pi * 9e6  * time)
bs11  s11 0 v = v(vod) * sin(2 * pi * 11e6 * time)
bc11  c11 0 v = v(vod) * cos(2 * pi * 11e6 * time)
bs13  s13 0 v = v(vod) * sin(2 * pi * 13e6 * time)
bc13  c13 0 v = v(vod) * cos(2 * pi * 13e6 * time)

.option method=gear reltol=1e-4

.control
save vod s7 c7 s9 c9 s11 c11 s13 c13

* input amplitudes for 50 mV peak per tone, 200 mVpp differential in total
ac lin 3 9Meg 11Meg
let gain = mag(v(vod))
let in9  = 0.05 / gain[0]
let in11 = 0.05 / gain[2]
alterparam amp9  = $&in9
alterparam amp11 = $&in11
reset

* one period of the 1 MHz grid, so that the output's offset and its even-order
* products fall between the bins
tran 1n $&t_stop 0 1n
let scale = 2 / window
foreach name i7s i7c i9s i9c i11s i11c i13s i13c
  let $name = 1e99
end
meas tran i7s  integ s7  from=$&settle to=$&t_stop
meas tran i7c  integ c7  from=$&settle to=$&t_stop
meas tran i9s  integ s9  from=$&settle to=$&t_stop
meas tran i9c  integ c9  from=$&settle to=$&t_stop
meas tran i11s integ s11 from=$&settle to=$&t_stop
meas tran i11c integ c11 from=$&settle to=$&t_stop
meas tran i13s integ s13 from=$&settle to=$&t_stop
meas tran i13c integ c13 from=$&settle to=$&t_stop
foreach name i7s i7c i9s i9c i11s i11c i13s i13c
  if abs($name) > 1e90
    echo "Error: im3: measure $name failed"
  end
end
let a7  = scale * sqrt(i7s^2  + i7c^2)
let a9  = scale * sqrt(i9s^2  + i9c^2)
let a11 = scale * sqrt(i11s^2 + i11c^2)
let a13 = scale * sqrt(i13s^2 + i13c^2)
let tone = (a9 + a11) / 2
let im3_dbc = 20 * log10(max(a7, a13) / tone)
let tone_mv = tone * 1e3
echo "im3_dbc = $&im3_dbc"
echo "tone_mv = $&tone_mv"
.endc
.end
