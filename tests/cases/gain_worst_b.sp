* ------------------------------------------------------------------------------
* gain_worst_b.sp -- error 0.01 a - 0.02 b dB over the 49 pairs
* ------------------------------------------------------------------------------
* 3/5 reads 20log(3/5) + 0.03 - 0.10 = -4.507 dB; the worst is 1/7 at -0.13 dB.
* bench: gain
* stand-in: stand_in.sp
* expect: gain_db_a3_b5 -4.507 0.002
* expect: gain_error_db -0.13 0.002
.param polarity = 1 err_db = 0 slope_a = 0.01 slope_b = -0.02 k3 = 0 cm_off = 0
