* ------------------------------------------------------------------------------
* unit_known.sp -- 200 uS unit with 2 uS, 50 fF out and 30 fF in
* ------------------------------------------------------------------------------
* At tt and 27 C the kit's models give, at the stand-in's fixed biases: XMT1 85.201
* uA and VDSS 0.23893 V, XM1 VDSS 0.14744 V, XM3 0.12782 V, XM5 -0.23468 V. With vocm at
* 0.72 V that gives tail 0.31 - 0.23893, pair 0.24 - 0.14744 - 0.05, cascode 0.72 - 0.05 -
* 0.55 - 0.12782, load 1.2 - 0.72 - 0.05 - 0.23468, and a window from 0.41 + 0.23893 to
* 1.15 - 0.23468 V. At 7/1 the output sees 7 * 50 + 80 + 6 * 50 = 730 fF.
* bench: unit
* set: vocm=0.72
* stand-in: stand_in_unit.sp
* models: tt
* expect: itail_ua 85.201 0.01
* expect: vgs_pair 0.41 0.0001
* expect: tail_margin 0.07107 0.0001
* expect: pair_margin 0.04256 0.0001
* expect: casc_margin -0.00782 0.0001
* expect: load_margin 0.19532 0.0001
* expect: imbalance_ua -0.8 0.001
* expect: gmu_us 200 0.01
* expect: g_us 2 0.001
* expect: g_over_gmu_pct 1 0.001
* expect: g_idle_us 0.5 0.001
* expect: cout_ff 50 0.01
* expect: cout_g2_ff 80 0.01
* expect: cout_idle_ff 50 0.01
* expect: cout_7_1_ff 730 0.1
* expect: window_mid_v 0.78213 0.0001
* expect: window_mv 266.39 0.1
.param gmu = 200u g = 2u g_idle = 0.5u cout = 50f cin = 30f i_off = 0.8u
