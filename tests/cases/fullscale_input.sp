* ------------------------------------------------------------------------------
* fullscale_input.sp -- input cubic term of 5 per V2, the same input at every code
* ------------------------------------------------------------------------------
* THD reaches -40 dB at 176.3 mVpp in, and the outputs there follow the gain, so
* the worst is the 1/1 figure.
* bench: fullscale
* set: vocm=0.72 start_7_1=0.1 start_1_1=0.14 start_1_7=0.01 settle=0.5u hold=1.5u
* stand-in: stand_in_swing.sp
* expect: fullscale_7_1_mvpp 1197.7 3
* expect: fullscale_1_1_mvpp 171.13 0.5
* expect: fullscale_1_7_mvpp 24.446 0.1
* expect: fullscale_in_7_1_mvpp 176.25 0.5
* expect: fullscale_in_1_1_mvpp 176.26 0.5
* expect: fullscale_in_1_7_mvpp 176.26 0.5
* expect: fullscale_mvpp 171.13 0.5
.param polarity = 1 k_in = 5 k2 = 0 k3 = 0 k3a = 0 k4 = 0 k5 = 0 clip_pos = 10 clip_neg = 10 dip = 0 dip_start = 0 dip_end = 0
