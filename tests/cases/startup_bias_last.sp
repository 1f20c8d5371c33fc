* ------------------------------------------------------------------------------
* startup_bias_last.sp -- supply current last, 4.1 us after the ramp
* ------------------------------------------------------------------------------
* bench: startup
* set: idd_unit=50u idd_fixed=85u
* stand-in: stand_in_startup.sp
* keep: netlist/bobpga.sp
* expect: settle_ramp_us_1_1 4.1 0.02
* expect: settle_pd_us_7_7 1.5 0.02
* expect: settle_us 4.1 0.02
.param iref = 25u t_cur_ramp = 4.1u t_cur_pd = 1.0u t_cm_ramp = 2.0u t_cm_pd = 1.5u dt_unit = 0
