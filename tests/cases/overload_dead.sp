* ------------------------------------------------------------------------------
* overload_dead.sp -- no output at all
* ------------------------------------------------------------------------------
* bench: overload
* set: vocm=0.72 fullscale_in=30m
* stand-in: stand_in_swing.sp
* expect: fails
.param polarity = 0 k_in = 0 k2 = 0 k3 = 0 k3a = 0 k4 = 0 k5 = 0 clip_pos = 10 clip_neg = 10 dip = 0 dip_start = 0 dip_end = 0
