* ------------------------------------------------------------------------------
* startup_far_bias.sp -- reference 35 % high, outside the range, never settles
* ------------------------------------------------------------------------------
* bench: startup
* set: idd_unit=50u idd_fixed=85u
* stand-in: stand_in_startup.sp
* keep: netlist/bobpga.sp
* expect: idd_ua_1_1 249.75 0.5
* expect: settle_us 1000 0
.param iref = 33.75u t_cur_ramp = 1.0u t_cur_pd = 0.5u t_cm_ramp = 2.0u t_cm_pd = 2.0u dt_unit = 0
