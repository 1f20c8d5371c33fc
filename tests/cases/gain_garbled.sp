* ------------------------------------------------------------------------------
* gain_garbled.sp -- stand-in netlist cut off in the middle
* ------------------------------------------------------------------------------
* bench: gain
* stand-in: stand_in_garbled.sp
* expect: fails
.param polarity = 1 err_db = 0 slope_a = 0 slope_b = 0 k3 = 0 cm_off = 0
