* ------------------------------------------------------------------------------
* fullscale_fourth.sp -- fourth-order output term of 24 per V3
* ------------------------------------------------------------------------------
* The term gives k4 A4 / 2 at the second harmonic and k4 A4 / 8 at the fourth. Without
* the fourth, the bench would read 188.2 mVpp.
* bench: fullscale
* set: vocm=0.72 start_7_1=0.1 start_1_1=0.14 start_1_7=0.01 settle=0.5u hold=1.5u
* stand-in: stand_in_swing.sp
* expect: fullscale_7_1_mvpp 186.32 0.5
* expect: fullscale_1_1_mvpp 186.32 0.5
* expect: fullscale_1_7_mvpp 186.32 0.5
* expect: fullscale_in_7_1_mvpp 26.616 0.1
.param polarity = 1 k_in = 0 k2 = 0 k3 = 0 k3a = 0 k4 = 24 k5 = 0 clip_pos = 10 clip_neg = 10 dip = 0 dip_start = 0 dip_end = 0
