* ------------------------------------------------------------------------------
* stand_in_window.sp -- amplifier whose gain follows vocm and input common mode
* ------------------------------------------------------------------------------
* The gain is polarity a/b with an error in dB of err_db, plus slope_vocm per V of
* vocm above 0.72 V and slope_icm per V of input common mode above vocm.
.subckt bobpga outp outn inp inn vocm a0 a1 a2 b0 b1 b2 pd vdd vss

* code pins
bna  na 0 v = (v(a0) > v(vdd) / 2) + 2 * (v(a1) > v(vdd) / 2) + 4 * (v(a2) > v(vdd) / 2)
bnb  nb 0 v = (v(b0) > v(vdd) / 2) + 2 * (v(b1) > v(vdd) / 2) + 4 * (v(b2) > v(vdd) / 2)

* gain error from both common modes
bne  ne 0 v = {err_db} + {slope_vocm} * (v(vocm) - 0.72) + {slope_icm} * ((v(inp) + v(inn)) / 2 - v(vocm))
bng  ng 0 v = {polarity} * v(na) / max(v(nb), 1) * pow(10, v(ne) / 20)
bnu  nu 0 v = v(ng) * (v(inp) - v(inn))

* outputs about vocm
bop  op 0 v = v(vocm) + v(nu) / 2
bon  on 0 v = v(vocm) - v(nu) / 2
rop  op outp 100
ron  on outn 100
.ends bobpga
