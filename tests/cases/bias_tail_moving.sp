* ------------------------------------------------------------------------------
* bias_tail_moving.sp -- vbn still rising over the measuring window
* ------------------------------------------------------------------------------
* vbn rises 1 mV from 8 to 10 us, which moves the tail current by about 0.7 %
* between the two halves of the window.
* bench: bias_tail
* stand-in: stand_in_bias_lines.sp
* models: tt
* expect: fails
.param vbn_start = 0.325 vbn_level = 0.326 t_vbn = 8u t_ramp = 2u
