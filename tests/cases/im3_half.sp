* ------------------------------------------------------------------------------
* im3_half.sp -- cubic term of 2 per V2, half the products
* ------------------------------------------------------------------------------
* IM3 is 20log(0.00375 / 0.98875) = -48.42 dBc at 49.44 mV.
* bench: im3
* stand-in: stand_in.sp
* expect: im3_dbc -48.42 0.05
* expect: tone_mv 49.44 0.1
.param polarity = 1 err_db = 0 slope_a = 0 slope_b = 0 k3 = 2 cm_off = 0
