* ------------------------------------------------------------------------------
* window_dead.sp -- no output at all
* ------------------------------------------------------------------------------
* bench: window
* stand-in: stand_in_window.sp
* expect: fails
.param polarity = 0 err_db = 0 slope_vocm = 0 slope_icm = 0
