* ------------------------------------------------------------------------------
* gm_array.sp -- binary-weighted array of seven transconductor units
* ------------------------------------------------------------------------------
.subckt gm_array outp outn inp inn c0 c1 c2 vbn vbp vcp vcas vdd vss

* weight 1
xu1 outp outn inp inn c0 vbn vbp vcp vcas vdd vss gm_unit

* weight 2
xu2 outp outn inp inn c1 vbn vbp vcp vcas vdd vss gm_unit
xu3 outp outn inp inn c1 vbn vbp vcp vcas vdd vss gm_unit

* weight 4
xu4 outp outn inp inn c2 vbn vbp vcp vcas vdd vss gm_unit
xu5 outp outn inp inn c2 vbn vbp vcp vcas vdd vss gm_unit
xu6 outp outn inp inn c2 vbn vbp vcp vcas vdd vss gm_unit
xu7 outp outn inp inn c2 vbn vbp vcp vcas vdd vss gm_unit

.ends gm_array
