* ------------------------------------------------------------------------------
* startup_stuck_1_1.sp -- common mode never settles at 1/1
* ------------------------------------------------------------------------------
* At 1/1 the common mode arrives at 12 us, after the ramp window; at 7/1 it arrives
* at 3 us; at 7/7 it is never off, so the current at 1 us counts.
* bench: startup
* set: idd_unit=50u idd_fixed=85u
* stand-in: stand_in_startup.sp
* keep: netlist/bobpga.sp
* expect: settle_ramp_us_1_1 1000 0
* expect: settle_ramp_us_7_1 3.0 0.02
* expect: settle_ramp_us_7_7 1.0 0.02
* expect: settle_us 1000 0
.param iref = 25u t_cur_ramp = 1.0u t_cur_pd = 0.5u t_cm_ramp = 12u t_cm_pd = 2.0u dt_unit = -1.5u
