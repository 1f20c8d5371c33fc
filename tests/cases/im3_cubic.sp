* ------------------------------------------------------------------------------
* im3_cubic.sp -- cubic output term of 4 per V2
* ------------------------------------------------------------------------------
* With tones of A = 50 mV each, the products are 3/4 k3 A3 and the tones shrink by
* 9/4 k3 A2, so IM3 is 20log(0.0075 / 0.9775) = -42.30 dBc at 48.9 mV.
* bench: im3
* stand-in: stand_in.sp
* expect: im3_dbc -42.30 0.05
* expect: tone_mv 48.875 0.1
.param polarity = 1 err_db = 0 slope_a = 0 slope_b = 0 k3 = 4 cm_off = 0
