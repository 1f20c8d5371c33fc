* ------------------------------------------------------------------------------
* gain_dead.sp -- no output at all
* ------------------------------------------------------------------------------
* bench: gain
* stand-in: stand_in.sp
* expect: fails
.param polarity = 0 err_db = 0 slope_a = 0 slope_b = 0 k3 = 0 cm_off = 0
