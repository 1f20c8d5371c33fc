* ------------------------------------------------------------------------------
* stand_in_model.sp -- linear core and bias with known admittances
* ------------------------------------------------------------------------------
* Per code: G1 100 uS a unit, G2 110 uS a unit, the port conductance 10 uS and
* capacitance 50 fF (each output 20 uS and 100 fF to vocm), whatever the codes.
.subckt core outp outn inp inn fbp fbn vocm a0 a1 a2 b0 b1 b2 vbn vbp vcas cmo vcp pd vdd vss

* code pins
bna  na vss v = (v(a0) > 0.6) + 2 * (v(a1) > 0.6) + 4 * (v(a2) > 0.6)
bnb  nb vss v = (v(b0) > 0.6) + 2 * (v(b1) > 0.6) + 4 * (v(b2) > 0.6)

* arrays, each current into outp and out of outn
bg1  outn outp i = 100u * v(na) * (v(inp) - v(inn))
bg2  outn outp i = 110u * v(nb) * (v(fbp) - v(fbn))

* outputs to vocm
rop  outp vocm 50k
ron  outn vocm 50k
cop  outp vocm 100f
con  outn vocm 100f
rcm  cmo vss 1meg
.ends core

.subckt bias vbn vbp vcas vocm pd vdd vss
rbn  vbn vss 10k
rbp  vbp vdd 10k
rcas vcas vss 10k
.ends bias
