* ------------------------------------------------------------------------------
* fullscale_garbled.sp -- stand-in cut off before its outputs
* ------------------------------------------------------------------------------
* bench: fullscale
* set: vocm=0.72 start_7_1=0.1 start_1_1=0.14 start_1_7=0.01 settle=0.5u hold=1.5u
* stand-in: stand_in_swing.sp
* cut: 26
* expect: fails
.param polarity = 1 k_in = 0 k2 = 0 k3 = 4 k3a = 0 k4 = 0 k5 = 0 clip_pos = 10 clip_neg = 10 dip = 0 dip_start = 0 dip_end = 0
