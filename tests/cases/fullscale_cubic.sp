* ------------------------------------------------------------------------------
* fullscale_cubic.sp -- cubic output term of 4 per V2
* ------------------------------------------------------------------------------
* The third harmonic is k3 A3 / 4 against A (1 - 3 k3 A2 / 4), so THD reaches -40 dB at
* 191.33 mVpp out for every code. Interpolation between the 1 dB steps gives 191.31.
* bench: fullscale
* set: vocm=0.72 start_7_1=0.1 start_1_1=0.14 start_1_7=0.01 settle=0.5u hold=1.5u
* stand-in: stand_in_swing.sp
* expect: fullscale_7_1_mvpp 191.31 0.5
* expect: fullscale_1_1_mvpp 191.32 0.5
* expect: fullscale_1_7_mvpp 191.31 0.5
* expect: fullscale_in_7_1_mvpp 28.151 0.1
* expect: fullscale_in_1_1_mvpp 197.06 0.5
* expect: fullscale_in_1_7_mvpp 1379.4 3
* expect: fullscale_mvpp 191.31 0.5
.param polarity = 1 k_in = 0 k2 = 0 k3 = 4 k3a = 0 k4 = 0 k5 = 0 clip_pos = 10 clip_neg = 10 dip = 0 dip_start = 0 dip_end = 0
