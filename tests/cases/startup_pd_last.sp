* ------------------------------------------------------------------------------
* startup_pd_last.sp -- ramp settles at 2.0 us, release after 3.5 us
* ------------------------------------------------------------------------------
* bench: startup
* stand-in: stand_in_startup.sp
* models: tt
* expect: settle_us 3.5 0.02
.param iref = 25u t_ramp = 2.0u t_pd = 3.5u
