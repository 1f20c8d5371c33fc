* ------------------------------------------------------------------------------
* stand_in_swing.sp -- behavioural amplifier with polynomial distortion
* ------------------------------------------------------------------------------
* The gain is polarity a/b after an input cubic k_in (1/V2). The output then has
* the terms k2 to k5 (1/V to 1/V4, k3 subtracted) about vocm, and k3 grows by k3a
* for every G1 unit past the first. The output is clipped at +clip_pos and
* -clip_neg (V differential). Between dip_start and dip_end (s) the gain is lower
* by the fraction dip.
.subckt bobpga outp outn inp inn vocm a0 a1 a2 b0 b1 b2 pd vdd vss

* code pins
bna  na 0 v = (v(a0) > v(vdd) / 2) + 2 * (v(a1) > v(vdd) / 2) + 4 * (v(a2) > v(vdd) / 2)
bnb  nb 0 v = (v(b0) > v(vdd) / 2) + 2 * (v(b1) > v(vdd) / 2) + 4 * (v(b2) > v(vdd) / 2)

* input cubic, gain and its dip
bnx  nx 0 v = v(inp) - v(inn)
bng  ng 0 v = {polarity} * v(na) / max(v(nb), 1) * (1 - {dip} * (time > {dip_start}) * (time < {dip_end}))
bnu  nu 0 v = v(ng) * (v(nx) - {k_in} * v(nx) * v(nx) * v(nx))

* output polynomial
bnd  nd 0 v = v(nu) + {k2} * v(nu) * v(nu) - ({k3} + {k3a} * (v(na) - 1)) * v(nu) * v(nu) * v(nu) + {k4} * v(nu) * v(nu) * v(nu) * v(nu) + {k5} * v(nu) * v(nu) * v(nu) * v(nu) * v(nu)

* clip and outputs about vocm
bnc  nc 0 v = min(max(v(nd), -{clip_neg}), {clip_pos})
bop  op 0 v = v(vocm) + v(nc) / 2
bon  on 0 v = v(vocm) - v(nc) / 2
rop  op outp 100
ron  on outn 100
.ends bobpga
