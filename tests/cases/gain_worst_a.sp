* ------------------------------------------------------------------------------
* gain_worst_a.sp -- error -0.01 a + 0.02 b dB, the worst now positive
* ------------------------------------------------------------------------------
* bench: gain
* stand-in: stand_in.sp
* expect: gain_db_a7_b1 16.852 0.002
* expect: gain_error_db 0.13 0.002
.param polarity = 1 err_db = 0 slope_a = -0.01 slope_b = 0.02 k3 = 0 cm_off = 0
