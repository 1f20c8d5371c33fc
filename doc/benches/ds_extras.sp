* ------------------------------------------------------------------------------
* ds_extras.sp -- rejection and THD at code 7/1, shutdown at 7/7
* ------------------------------------------------------------------------------
.include bench/fixture.inc
.param ampl = 10m

* 1 MHz input, ampl peak differential at the source
vdd   vdd  0 dc {vdd} ac 0
vsp   sigp 0 dc {vocm} ac 0.5     sin({vocm} {ampl / 2}  1Meg)
vsn   sign 0 dc {vocm} ac 0.5 180 sin({vocm} {-ampl / 2} 1Meg)
va0   pa0  0 {vdd}
va1   pa1  0 {vdd}
va2   pa2  0 {vdd}
vb0   pb0  0 {vdd}
vb1   pb1  0 0
vb2   pb2  0 0
vpd   ppd  0 0

bvod  vod 0 v = v(outp) - v(outn)

.option method=gear reltol=1e-4

* The first Newton attempt always meets a singular matrix, so each operating point
* goes straight to gmin stepping.
.option klu noopiter

.control
save outp outn vod vdd vdd#branch

* differential gain at 1 MHz
ac lin 1 1Meg 1Meg
let adm = mag(v(vod))
set gainplot = $curplot

* gain from a supply ripple
alter vsp acmag = 0
alter vsn acmag = 0
alter vdd acmag = 1
ac lin 1 1Meg 1Meg
let asup = mag(v(vod))
let psrr_db = 20 * log10({$gainplot}.adm / asup)
echo "psrr_db = $&psrr_db"

* gain from an input common-mode signal
alter vdd acmag = 0
alter vsp acmag = 1
alter vsn acmag = 1
alter vsn acphase = 0
ac lin 1 1Meg 1Meg
let acm = mag(v(vod))
let cmrr_db = 20 * log10({$gainplot}.adm / acm)
echo "cmrr_db = $&cmrr_db"

* THD at 100 mV peak differential output, last 1 MHz period after 2 us
* The input is set from the small-signal gain, then scaled once by the fundamental of
* a first run, because the large-signal gain differs by a few percent.
set nfreqs = 10
set fourgridsize = 1000
let ampl = 0.1 / {$gainplot}.adm
set ampl = "$&ampl"
alterparam ampl = $ampl
reset
tran 1n 3u 0 1n
fourier 1e6 vod
let ampl = $ampl * 0.1 / fourier11[1][1]
alterparam ampl = $&ampl
reset
tran 1n 3u 0 1n
fourier 1e6 vod
let thd_db   = 20 * log10(thd21 / 100)
let out_mvpp = 2e3 * fourier21[1][1]
echo "thd_db = $&thd_db"
echo "out_mvpp = $&out_mvpp"

* shutdown at 7/7
let vsup = v(vdd)[0]
alter vb1 dc = $&vsup
alter vb2 dc = $&vsup
alter vpd dc = $&vsup
op
let idd_pd_na = -i(vdd) * 1e9
let outp_pd_mv = v(outp) * 1e3
let outn_pd_mv = v(outn) * 1e3
echo "idd_pd_na = $&idd_pd_na"
echo "outp_pd_mv = $&outp_pd_mv"
echo "outn_pd_mv = $&outn_pd_mv"
.endc
.end
