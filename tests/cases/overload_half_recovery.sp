* ------------------------------------------------------------------------------
* overload_half_recovery.sp -- gain 2 % low for the first half of the measuring period
* ------------------------------------------------------------------------------
* The gain recovers at 6.5 us, half way through the period from 6 to 7 us, so the
* in-phase part is 0.99 and the error 20log(0.99).
* bench: overload
* set: vocm=0.72 fullscale_in=30m
* stand-in: stand_in_swing.sp
* expect: overload_gain_error_db -0.0873 0.001
.param polarity = 1 k_in = 0 k2 = 0 k3 = 0 k3a = 0 k4 = 0 k5 = 0 clip_pos = 10 clip_neg = 10 dip = 0.02 dip_start = 2u dip_end = 6.5u
