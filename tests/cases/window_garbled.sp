* ------------------------------------------------------------------------------
* window_garbled.sp -- stand-in cut off before its outputs
* ------------------------------------------------------------------------------
* bench: window
* stand-in: stand_in_window.sp
* cut: 18
* expect: fails
.param polarity = 1 err_db = 0 slope_vocm = 0 slope_icm = 0
