* ------------------------------------------------------------------------------
* overload_negative.sp -- output clipped at +150 mV and -200 mV
* ------------------------------------------------------------------------------
* The overload drives the output into both clips whenever fullscale_in is above
* 19 mVpp, so the extremes do not depend on its value.
* bench: overload
* set: vocm=0.72 fullscale_in=30m
* stand-in: stand_in_swing.sp
* expect: overload_vod_peak_mv 200 0.1
* expect: overload_outp_high_v 0.795 0.0001
* expect: overload_outp_low_v 0.62 0.0001
* expect: overload_outn_high_v 0.82 0.0001
* expect: overload_outn_low_v 0.645 0.0001
* expect: overload_gain_db 16.902 0.001
* expect: overload_gain_error_db 0 0.001
* expect: overload_out_low_v 0.62 0.0001
* expect: overload_headroom_v 0.38 0.0001
.param polarity = 1 k_in = 0 k2 = 0 k3 = 0 k3a = 0 k4 = 0 k5 = 0 clip_pos = 0.15 clip_neg = 0.2 dip = 0 dip_start = 0 dip_end = 0
