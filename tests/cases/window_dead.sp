* ------------------------------------------------------------------------------
* window_dead.sp -- no output at all
* ------------------------------------------------------------------------------
* bench: window
* set: vocm=0.72 vocm_low=0.67 vocm_high=0.77 icm_low=-0.1 icm_high=0.1
* stand-in: stand_in_window.sp
* expect: fails
.param polarity = 0 err_db = 0 slope_vocm = 0 slope_icm = 0
