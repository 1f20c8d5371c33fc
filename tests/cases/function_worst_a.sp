* ------------------------------------------------------------------------------
* function_worst_a.sp -- error grows with a, common mode falls
* ------------------------------------------------------------------------------
* Errors are 0.05 a - 0.02 b dB: 7/1 gives +0.33, 1/7 gives -0.09.
* bench: function
* stand-in: stand_in.sp
* expect: gain_error_db 0.33 0.01
* expect: cm_error_mv -8 0.2
.param polarity = 1 err_db = 0 slope_a = 0.05 slope_b = -0.02 k3 = 0 cm_off = -8m
