* ------------------------------------------------------------------------------
* overload_garbled.sp -- stand-in cut off before its outputs
* ------------------------------------------------------------------------------
* bench: overload
* set: vocm=0.72 fullscale_in=30m
* stand-in: stand_in_swing.sp
* cut: 26
* expect: fails
.param polarity = 1 k_in = 0 k2 = 0 k3 = 4 k3a = 0 k4 = 0 k5 = 0 clip_pos = 10 clip_neg = 10 dip = 0 dip_start = 0 dip_end = 0
