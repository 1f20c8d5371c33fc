* ------------------------------------------------------------------------------
* startup_dead_bias.sp -- common mode settles but the reference carries nothing
* ------------------------------------------------------------------------------
* bench: startup
* set: idd_unit=50u idd_fixed=85u
* stand-in: stand_in_startup.sp
* keep: netlist/bobpga.sp
* expect: settle_ramp_us_7_1 1000 0
* expect: settle_pd_us_7_7 1000 0
* expect: settle_us 1000 0
.param iref = 0 t_cur_ramp = 1.0u t_cur_pd = 0.5u t_cm_ramp = 2.0u t_cm_pd = 2.0u dt_unit = 0
