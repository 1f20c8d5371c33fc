* ------------------------------------------------------------------------------
* stand_in_garbled.sp -- stand-in cut off before its end
* ------------------------------------------------------------------------------
* Parameters come from the case: polarity, err_db, slope_a, slope_b (dB per code step),
* k3 (cubic term in 1/V2 at the output) and cm_off (V).
.subckt bobpga outp outn inp inn vocm a0 a1 a2 b0 b1 b2 pd vdd vss

* code pins
bna  na 0 v = (v(a0) > v(vdd) / 2) + 2 * (v(a1) > v(vdd) / 2) + 4 * (v(a2) > v(vdd) / 2)
bnb  nb 0 v = (v(b0) > v(vdd) / 2) + 2 * (v(b1) > v(vdd) / 2) + 4 * (v(b2) > v(vdd) / 2)

* gain a/b with its error, then the cubic term
bng  ng 0 v = {polarity} * v(na) / max(v(nb), 1) * pow(10, ({err_db} + {slope_a} * v(na) + {slope_b} * v(nb)) / 20)
bnu  nu 0 v = v(ng) * (v(inp) - v(inn))
bnd  nd 0 v = v(nu) - {k3} * v(nu) * v(nu) * v(nu)

* outputs about vocm
bop  op 0 v = v(vocm) + {cm_off} + v(nd) / 2
bon  on 0 v = v(vocm) + {cm_off} - v(nd) / 2
rop  op outp 100
