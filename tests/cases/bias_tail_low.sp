* ------------------------------------------------------------------------------
* bias_tail_low.sp -- tail on a fixed vbn of 0.29 V at tt
* ------------------------------------------------------------------------------
* At tt and 27 C the kit's models give 15.941 uA and a tail VDS of 0.20084 V in an
* operating point of the same stack with vbn at 0.29 V.
* bench: bias_tail
* stand-in: stand_in_bias_lines.sp
* models: tt
* set: vocm=0.69
* expect: itail_ua 15.941 0.01
* expect: tail_vds 0.20084 0.0005
* expect: vbn 0.29 0.0001
.param vbn_start = 0 vbn_level = 0.29 t_vbn = 1u t_ramp = 10n
