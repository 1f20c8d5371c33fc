* ------------------------------------------------------------------------------
* bias_tail_garbled.sp -- bias stand-in cut off in the middle
* ------------------------------------------------------------------------------
* bench: bias_tail
* stand-in: stand_in_bias_lines.sp
* models: tt
* cut: 10
* expect: fails
.param vbn_start = 0 vbn_level = 0.326 t_vbn = 1u t_ramp = 10n
