* ------------------------------------------------------------------------------
* fullscale_fifth.sp -- fifth-order output term of 300 per V4
* ------------------------------------------------------------------------------
* The term gives 5 k5 A5 / 16 at the third harmonic and k5 A5 / 16 at the fifth, and
* raises the fundamental. Without the fifth, the bench would read 208.55 mVpp.
* bench: fullscale
* set: vocm=0.72 start_7_1=0.1 start_1_1=0.14 start_1_7=0.01 settle=0.5u hold=1.5u
* stand-in: stand_in_swing.sp
* expect: fullscale_7_1_mvpp 207.41 0.5
* expect: fullscale_1_1_mvpp 207.44 0.5
* expect: fullscale_1_7_mvpp 207.41 0.5
* expect: fullscale_in_1_1_mvpp 203.28 0.5
.param polarity = 1 k_in = 0 k2 = 0 k3 = 0 k3a = 0 k4 = 0 k5 = 300 clip_pos = 10 clip_neg = 10 dip = 0 dip_start = 0 dip_end = 0
