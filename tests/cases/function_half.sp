* ------------------------------------------------------------------------------
* function_half.sp -- half the gain at every code
* ------------------------------------------------------------------------------
* bench: function
* stand-in: stand_in.sp
* expect: gain_error_db -6.02 0.02
.param polarity = 1 err_db = -6.0206 slope_a = 0 slope_b = 0 k3 = 0 cm_off = 0
