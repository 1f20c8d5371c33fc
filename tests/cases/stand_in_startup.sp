* ------------------------------------------------------------------------------
* stand_in_startup.sp -- amplifier stand-in with timed common mode and a real tail
* ------------------------------------------------------------------------------
* The hierarchy down to the probed tail matches the amplifier. Parameters from the
* case: iref (tail reference), t_ramp and t_pd (settling instants after the ramp
* start and after the release at 15 us).
.subckt bobpga outp outn inp inn vocm a0 a1 a2 b0 b1 b2 pd vdd vss
xcore outp outn vocm vdd vss stand_in_core
.ends bobpga

.subckt stand_in_core outp outn vocm vdd vss
xg1  vdd vss stand_in_array
bop  outp 0 v = v(vocm) + 50m * ((time < {t_ramp}) || ((time > 10u) && (time < 15u + {t_pd})))
bon  outn 0 v = v(vocm) + 50m * ((time < {t_ramp}) || ((time > 10u) && (time < 15u + {t_pd})))
.ends stand_in_core

.subckt stand_in_array vdd vss
xu1  vdd vss stand_in_unit
.ends stand_in_array

.subckt stand_in_unit vdd vss
iref vdd g {iref}
XMR  g g vss vss sg13_lv_nmos w=8u l=1u ng=2 as=2.32p ad=1.92p ps=17.2u pd=0.96u
XMT1 d g vss vss sg13_lv_nmos w=8u l=1u ng=2 as=2.32p ad=1.92p ps=17.2u pd=0.96u
vd   d vss 0.3
.ends stand_in_unit
