* ------------------------------------------------------------------------------
* stand_in_bias_lines.sp -- bias with fixed line levels
* ------------------------------------------------------------------------------
* vcas sits at 0.78 V and vbp 0.544 V below vdd, the schematic's levels at tt. vbn
* steps to vbn_start, stays there until t_vbn and then ramps to vbn_level over
* t_ramp. Parameters from the case: vbn_start and vbn_level (V), t_vbn and t_ramp (s).
.subckt bias vbn vbp vcas vocm pd vdd vss
vbns  vbn  vss  pwl(0 0 10n {vbn_start} {t_vbn} {vbn_start} {t_vbn + t_ramp} {vbn_level})
bvbp  vbp  vss  v = v(vdd) - 0.544
vcas  vcas vss  0.78
.ends bias
