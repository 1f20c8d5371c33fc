* ------------------------------------------------------------------------------
* bias_tail_known.sp -- tail on a fixed vbn of 0.326 V at tt
* ------------------------------------------------------------------------------
* At tt and 27 C the kit's models give 28.604 uA and a tail VDS of 0.16986 V in an
* operating point of the same stack with vbn at 0.326 V, vbp at 0.656 V and vcas at
* 0.78 V.
* bench: bias_tail
* stand-in: stand_in_bias_lines.sp
* models: tt
* set: vocm=0.69
* expect: itail_ua 28.604 0.01
* expect: tail_vds 0.16986 0.0005
* expect: vbn 0.326 0.0001
.param vbn_start = 0 vbn_level = 0.326 t_vbn = 1u t_ramp = 10n
