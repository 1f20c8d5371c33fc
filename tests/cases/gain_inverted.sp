* ------------------------------------------------------------------------------
* gain_inverted.sp -- outputs swapped, exact magnitude
* ------------------------------------------------------------------------------
* bench: gain
* stand-in: stand_in.sp
* expect: gain_error_db 1000 0
.param polarity = -1 err_db = 0 slope_a = 0 slope_b = 0 k3 = 0 cm_off = 0
