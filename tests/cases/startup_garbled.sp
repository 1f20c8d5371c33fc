* ------------------------------------------------------------------------------
* startup_garbled.sp -- flat stand-in cut off in the middle
* ------------------------------------------------------------------------------
* bench: startup
* set: idd_unit=50u idd_fixed=85u
* stand-in: stand_in_startup.sp
* keep: netlist/bobpga.sp
* cut: 24
* expect: fails
.param iref = 25u t_cur_ramp = 1.0u t_cur_pd = 0.5u t_cm_ramp = 2.0u t_cm_pd = 2.0u dt_unit = 0
