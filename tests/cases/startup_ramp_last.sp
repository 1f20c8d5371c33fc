* ------------------------------------------------------------------------------
* startup_ramp_last.sp -- ramp settles at 3.2 us, release after 2.0 us
* ------------------------------------------------------------------------------
* bench: startup
* stand-in: stand_in_startup.sp
* models: tt
* expect: settle_ramp_us 3.2 0.02
* expect: settle_pd_us 2.0 0.02
* expect: settle_us 3.2 0.02
.param iref = 25u t_ramp = 3.2u t_pd = 2.0u
