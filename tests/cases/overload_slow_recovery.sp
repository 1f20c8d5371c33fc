* ------------------------------------------------------------------------------
* overload_slow_recovery.sp -- gain 2 % low until after the measuring period
* ------------------------------------------------------------------------------
* The overload runs from 2 to 5 us and the gain is read again from 6 to 7 us, so
* the whole period sees 20log(0.98).
* bench: overload
* set: vocm=0.72 fullscale_in=30m
* stand-in: stand_in_swing.sp
* expect: overload_gain_db 16.902 0.001
* expect: overload_gain_error_db -0.1755 0.001
.param polarity = 1 k_in = 0 k2 = 0 k3 = 0 k3a = 0 k4 = 0 k5 = 0 clip_pos = 10 clip_neg = 10 dip = 0.02 dip_start = 2u dip_end = 10u
