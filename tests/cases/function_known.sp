* ------------------------------------------------------------------------------
* function_known.sp -- gain 0.3 dB high and 5 mV common-mode offset
* ------------------------------------------------------------------------------
* bench: function
* stand-in: stand_in.sp
* expect: gain_error_db 0.3 0.01
* expect: cm_error_mv 5 0.2
.param polarity = 1 err_db = 0.3 slope_a = 0 slope_b = 0 k3 = 0 cm_off = 5m
