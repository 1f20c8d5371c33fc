* ------------------------------------------------------------------------------
* fullscale_even.sp -- square output term of 0.2 per V, second harmonic alone
* ------------------------------------------------------------------------------
* The second harmonic is k2 A2 / 2 and the fundamental stays A, so THD is k2 A / 2 and
* reaches -40 dB at exactly 200 mVpp out.
* bench: fullscale
* set: vocm=0.72 start_7_1=0.1 start_1_1=0.14 start_1_7=0.01 settle=0.5u hold=1.5u
* stand-in: stand_in_swing.sp
* expect: fullscale_7_1_mvpp 200 0.5
* expect: fullscale_1_1_mvpp 200 0.5
* expect: fullscale_1_7_mvpp 200 0.5
* expect: fullscale_in_7_1_mvpp 28.571 0.1
* expect: fullscale_in_1_1_mvpp 200 0.5
* expect: fullscale_in_1_7_mvpp 1400 3
.param polarity = 1 k_in = 0 k2 = 0.2 k3 = 0 k3a = 0 k4 = 0 k5 = 0 clip_pos = 10 clip_neg = 10 dip = 0 dip_start = 0 dip_end = 0
