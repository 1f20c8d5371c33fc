* ------------------------------------------------------------------------------
* overload_low_before.sp -- gain 2 % low before the overload, the sign of the error
* ------------------------------------------------------------------------------
* The gain read from 1 to 2 us is 0.98 of the final one, so the error after the
* overload is +0.1755 dB.
* bench: overload
* set: vocm=0.72 fullscale_in=30m
* stand-in: stand_in_swing.sp
* expect: overload_gain_db 16.7265 0.001
* expect: overload_gain_error_db 0.1755 0.001
.param polarity = 1 k_in = 0 k2 = 0 k3 = 0 k3a = 0 k4 = 0 k5 = 0 clip_pos = 10 clip_neg = 10 dip = 0.02 dip_start = 0 dip_end = 2u
