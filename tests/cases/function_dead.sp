* ------------------------------------------------------------------------------
* function_dead.sp -- no output at all
* ------------------------------------------------------------------------------
* bench: function
* stand-in: stand_in.sp
* expect: gain_error_db 1000 0
.param polarity = 0 err_db = 0 slope_a = 0 slope_b = 0 k3 = 0 cm_off = 0
