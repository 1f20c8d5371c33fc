* ------------------------------------------------------------------------------
* window_icm_worst.sp -- worst at the first edge, low input common mode
* ------------------------------------------------------------------------------
* bench: window
* set: vocm=0.72 vocm_low=0.67 vocm_high=0.77 icm_low=-0.1 icm_high=0.1
* stand-in: stand_in_window.sp
* expect: icm_low_gain_error_db -0.31 0.002
* expect: icm_high_gain_error_db 0.29 0.002
* expect: vocm_low_gain_error_db -0.035 0.002
* expect: vocm_high_gain_error_db 0.015 0.002
* expect: window_gain_error_db -0.31 0.002
.param polarity = 1 err_db = -0.01 slope_vocm = 0.5 slope_icm = 3
