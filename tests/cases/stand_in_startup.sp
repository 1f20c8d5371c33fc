* ------------------------------------------------------------------------------
* stand_in_startup.sp -- flat core and bias with timed settling
* ------------------------------------------------------------------------------
* Like an extracted core, neither block has a level below it, so a bench that
* probes a device by name finds nothing. The bias sets vbn to 0.4 V at a reference
* of 25 uA and draws 85 uA, the core draws 50 uA per enabled unit, and both scale
* with vbn. Parameters from the case: iref (A); t_cur_ramp and t_cur_pd, when vbn
* arrives after the ramp start and after the release at 15 us; t_cm_ramp and
* t_cm_pd, when the output common mode reaches vocm, at code 1/1; dt_unit, the
* change of those per enabled unit beyond two.
.subckt core outp outn inp inn fbp fbn vocm a0 a1 a2 b0 b1 b2 vbn vbp vcas cmo vcp pd vdd vss

* code pins
bna   na   0   v = (v(a0) > v(vdd) / 2) + 2 * (v(a1) > v(vdd) / 2) + 4 * (v(a2) > v(vdd) / 2)
bnb   nb   0   v = (v(b0) > v(vdd) / 2) + 2 * (v(b1) > v(vdd) / 2) + 4 * (v(b2) > v(vdd) / 2)
bdt   dt   0   v = {dt_unit} * (v(na) + v(nb) - 2)

* outputs 50 mV above vocm until settled
bop   outp 0   v = v(vocm) + 50m * ((time < {t_cm_ramp} + v(dt)) || ((time > 10u) && (time < 15u + {t_cm_pd} + v(dt))))
bon   outn 0   v = v(vocm) + 50m * ((time < {t_cm_ramp} + v(dt)) || ((time > 10u) && (time < 15u + {t_cm_pd} + v(dt))))

* tails of the enabled units
btail vdd  vss i = (v(na) + v(nb)) * 50u * v(vbn) / 0.4

* loop-closing pins
rcmo  cmo  vss 1meg
.ends core

.subckt bias vbn vbp vcas vocm pd vdd vss
bvbn  vbns vss v = {iref * 16k} * (((time > {t_cur_ramp}) && (time < 10u)) || (time > 15u + {t_cur_pd}))
bref  vdd  vss i = 85u * v(vbn) / 0.4

* The source steps, so a resistor into the wiring estimate on vbn keeps the edge finite
rbn   vbns vbn  1k
rbp   vbp  vdd 100k
rcas  vcas vss 100k
.ends bias
