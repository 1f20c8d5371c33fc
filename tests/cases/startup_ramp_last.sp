* ------------------------------------------------------------------------------
* startup_ramp_last.sp -- common mode 3.2 us after the ramp, 2.0 us after release
* ------------------------------------------------------------------------------
* bench: startup
* set: idd_unit=50u idd_fixed=85u
* stand-in: stand_in_startup.sp
* keep: netlist/bobpga.sp
* expect: settle_ramp_us_1_1 3.2 0.02
* expect: settle_ramp_us_7_7 3.2 0.02
* expect: settle_pd_us_7_1 2.0 0.02
* expect: idd_ua_1_1 185 0.5
* expect: idd_ua_7_1 485 0.5
* expect: idd_ua_7_7 785 0.5
* expect: cm_error_mv_7_1 0 0.01
* expect: settle_us 3.2 0.02
.param iref = 25u t_cur_ramp = 1.5u t_cur_pd = 1.0u t_cm_ramp = 3.2u t_cm_pd = 2.0u dt_unit = 0
