* ------------------------------------------------------------------------------
* overload_cubic.sp -- cubic output term of 4 per V2
* ------------------------------------------------------------------------------
* The overload passes the cubic's turning point at 0.2887 V, so the output peaks at
* 192.45 mV and each output within 96.2 mV of vocm. This holds for fullscale_in from
* 27.5 to 55 mVpp. The 4 mVpp signal is compressed by 3 k3 A2 / 4 alike before and
* after.
* bench: overload
* set: vocm=0.72 fullscale_in=30m
* stand-in: stand_in_swing.sp
* expect: overload_vod_peak_mv 192.45 0.1
* expect: overload_outp_high_v 0.81623 0.0001
* expect: overload_outp_low_v 0.62377 0.0001
* expect: overload_outn_high_v 0.81623 0.0001
* expect: overload_outn_low_v 0.62377 0.0001
* expect: overload_gain_db 16.8969 0.001
* expect: overload_gain_error_db 0 0.001
.param polarity = 1 k_in = 0 k2 = 0 k3 = 4 k3a = 0 k4 = 0 k5 = 0 clip_pos = 10 clip_neg = 10 dip = 0 dip_start = 0 dip_end = 0
