* ------------------------------------------------------------------------------
* bias_tail_late.sp -- vbn arrives inside the measuring window
* ------------------------------------------------------------------------------
* bench: bias_tail
* stand-in: stand_in_bias_lines.sp
* models: tt
* expect: fails
.param vbn_start = 0 vbn_level = 0.326 t_vbn = 8.5u t_ramp = 10n
