* ------------------------------------------------------------------------------
* fullscale_code_cubic.sp -- output cubic growing with the G1 code
* ------------------------------------------------------------------------------
* The cubic is 4 per V2 at 1/1 and 7 per V2 at 7/1, so THD reaches -40 dB at
* 191.33 mVpp out at 1/1 and sqrt(4/7) of that, 144.63 mVpp, at 7/1. The worst
* is the 7/1 figure.
* bench: fullscale
* set: vocm=0.72 start_7_1=0.1 start_1_1=0.14 start_1_7=0.01 settle=0.5u hold=1.5u
* stand-in: stand_in_swing.sp
* expect: fullscale_7_1_mvpp 144.63 0.5
* expect: fullscale_in_7_1_mvpp 21.281 0.1
* expect: fullscale_1_1_mvpp 191.33 0.5
* expect: fullscale_mvpp 144.63 0.5
.param polarity = 1 k_in = 0 k2 = 0 k3 = 4 k3a = 0.5 k4 = 0 k5 = 0 clip_pos = 10 clip_neg = 10 dip = 0 dip_start = 0 dip_end = 0
