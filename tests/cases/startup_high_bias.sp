* ------------------------------------------------------------------------------
* startup_high_bias.sp -- reference 20 % high, as at ss with bcs resistors
* ------------------------------------------------------------------------------
* bench: startup
* set: idd_unit=50u idd_fixed=85u
* stand-in: stand_in_startup.sp
* keep: netlist/bobpga.sp
* expect: idd_ua_7_7 942 0.5
* expect: settle_us 2.0 0.02
.param iref = 30u t_cur_ramp = 1.0u t_cur_pd = 0.5u t_cm_ramp = 2.0u t_cm_pd = 2.0u dt_unit = 0
