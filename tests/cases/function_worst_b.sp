* ------------------------------------------------------------------------------
* function_worst_b.sp -- error falls with b, the worst now negative
* ------------------------------------------------------------------------------
* Errors are 0.02 a - 0.05 b dB: 7/1 gives +0.09, 1/7 gives -0.33.
* bench: function
* stand-in: stand_in.sp
* expect: gain_error_db -0.33 0.01
.param polarity = 1 err_db = 0 slope_a = 0.02 slope_b = -0.05 k3 = 0 cm_off = 0
