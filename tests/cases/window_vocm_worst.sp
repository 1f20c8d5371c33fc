* ------------------------------------------------------------------------------
* window_vocm_worst.sp -- worst at the last edge, high vocm
* ------------------------------------------------------------------------------
* bench: window
* set: vocm=0.72 vocm_low=0.67 vocm_high=0.77 icm_low=-0.1 icm_high=0.1
* stand-in: stand_in_window.sp
* expect: icm_low_gain_error_db -0.04 0.002
* expect: icm_high_gain_error_db 0.06 0.002
* expect: vocm_low_gain_error_db -0.09 0.002
* expect: vocm_high_gain_error_db 0.11 0.002
* expect: window_gain_error_db 0.11 0.002
.param polarity = 1 err_db = 0.01 slope_vocm = 2 slope_icm = 0.5
