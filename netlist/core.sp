* ------------------------------------------------------------------------------
* core.sp -- input and load arrays with common-mode feedback
* ------------------------------------------------------------------------------
.subckt core outp outn inp inn vocm a0 a1 a2 b0 b1 b2 vbn vbp vcas pd vdd vss

* input array G1
xg1 outp outn inp  inn  a0 a1 a2 vbn vbp vcp vcas vdd vss gm_array

* load array G2, input cross-wired to the output
xg2 outp outn outn outp b0 b1 b2 vbn vbp vcp vcas vdd vss gm_array

* common-mode feedback
xcm vcp outp outn vocm vbn pd vdd vss cmfb

* estimated wiring, removed once the core is drawn
cwop  outp vss 90f
cwon  outn vss 90f
cwbn  vbn  vss 60f
cwbp  vbp  vss 60f
cwcp  vcp  vss 60f
cwcas vcas vss 60f

.ends core
