* ------------------------------------------------------------------------------
* startup_worst_1_1.sp -- common mode slowest at 1/1
* ------------------------------------------------------------------------------
* The ramp settles at 3.0, 2.4 and 1.8 us for 1/1, 7/1 and 7/7.
* bench: startup
* set: idd_unit=50u idd_fixed=85u
* stand-in: stand_in_startup.sp
* keep: netlist/bobpga.sp
* expect: settle_ramp_us_1_1 3.0 0.02
* expect: settle_ramp_us_7_1 2.4 0.02
* expect: settle_ramp_us_7_7 1.8 0.02
* expect: settle_pd_us_1_1 2.0 0.02
* expect: settle_us 3.0 0.02
.param iref = 25u t_cur_ramp = 1.0u t_cur_pd = 0.5u t_cm_ramp = 3.0u t_cm_pd = 2.0u dt_unit = -0.1u
