* ------------------------------------------------------------------------------
* startup_half_bias.sp -- reference at half its current
* ------------------------------------------------------------------------------
* bench: startup
* set: idd_unit=50u idd_fixed=85u
* stand-in: stand_in_startup.sp
* keep: netlist/bobpga.sp
* expect: idd_ua_7_7 392.5 0.5
* expect: settle_us 1000 0
.param iref = 12.5u t_cur_ramp = 1.0u t_cur_pd = 0.5u t_cm_ramp = 2.0u t_cm_pd = 2.0u dt_unit = 0
