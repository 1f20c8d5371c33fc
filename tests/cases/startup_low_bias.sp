* ------------------------------------------------------------------------------
* startup_low_bias.sp -- reference 10 % low, still inside the band
* ------------------------------------------------------------------------------
* bench: startup
* set: idd_unit=50u idd_fixed=85u
* stand-in: stand_in_startup.sp
* keep: netlist/bobpga.sp
* expect: idd_ua_1_1 166.5 0.5
* expect: settle_us 2.0 0.02
.param iref = 22.5u t_cur_ramp = 1.0u t_cur_pd = 0.5u t_cm_ramp = 2.0u t_cm_pd = 2.0u dt_unit = 0
