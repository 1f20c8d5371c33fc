* ------------------------------------------------------------------------------
* startup_pd_last.sp -- common mode 2.0 us after the ramp, 3.5 us after release
* ------------------------------------------------------------------------------
* bench: startup
* set: idd_unit=50u idd_fixed=85u
* stand-in: stand_in_startup.sp
* keep: netlist/bobpga.sp
* expect: settle_ramp_us_7_1 2.0 0.02
* expect: settle_pd_us_1_1 3.5 0.02
* expect: settle_pd_us_7_7 3.5 0.02
* expect: settle_us 3.5 0.02
.param iref = 25u t_cur_ramp = 1.5u t_cur_pd = 1.0u t_cm_ramp = 2.0u t_cm_pd = 3.5u dt_unit = 0
