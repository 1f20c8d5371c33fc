* ------------------------------------------------------------------------------
* startup_dead_bias.sp -- common mode settles but the tail never conducts
* ------------------------------------------------------------------------------
* bench: startup
* stand-in: stand_in_startup.sp
* models: tt
* expect: settle_us 1000 0
.param iref = 0 t_ramp = 2.0u t_pd = 2.0u
