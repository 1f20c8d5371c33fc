* ------------------------------------------------------------------------------
* cmfb.sp -- continuous-time output common-mode feedback
* ------------------------------------------------------------------------------
.subckt cmfb vcp outp outn vocm vbn pd vdd vss

* shutdown logic
XMPI pdb  pd   vdd  vdd  sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMNI pdb  pd   vss  vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u

* tail gate switch
XMNP vbnl pdb  vbn  vss  sg13_lv_nmos w=1u   l=0.5u  ng=1 as=0.29p  ad=0.29p  ps=2.58u pd=2.58u  ; long, passes a 0.3 to 0.45 V level
XMND vbnl pd   vss  vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u

* sense tails
XMT1 sa1  vbnl vss  vss  sg13_lv_nmos w=0.32u l=1u ng=1 as=0.093p ad=0.093p ps=1.22u pd=1.22u  ; 1/25 of the vbn diode, about 0.8 uA with narrow-width loss
XMT2 sa2  vbnl vss  vss  sg13_lv_nmos w=0.32u l=1u ng=1 as=0.093p ad=0.093p ps=1.22u pd=1.22u
XMT3 sb1  vbnl vss  vss  sg13_lv_nmos w=0.32u l=1u ng=1 as=0.093p ad=0.093p ps=1.22u pd=1.22u
XMT4 sb2  vbnl vss  vss  sg13_lv_nmos w=0.32u l=1u ng=1 as=0.093p ad=0.093p ps=1.22u pd=1.22u

* degenerated sense pairs
XM1  mir  outp sa1  vss  sg13_lv_nmos w=2u l=1u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u  ; L=1u against DIBL offset, about 9 fF per output
XM2  ctl  vocm sa2  vss  sg13_lv_nmos w=2u l=1u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XM3  mir  outn sb1  vss  sg13_lv_nmos w=2u l=1u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XM4  ctl  vocm sb2  vss  sg13_lv_nmos w=2u l=1u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XRA  sa1  sa2  vss  rppd w=0.5u l=250u b=0  ; about 130 kohm, sets the sense gm and the linear range
XRB  sb1  sb2  vss  rppd w=0.5u l=250u b=0

* mirror load
XMP1 mir  mir  vdd  vdd  sg13_lv_pmos w=24u l=2u ng=4 as=6.36p ad=5.76p ps=26.12u pd=1.92u  ; weak inversion puts mir near the ctl level
XMP2 ctl  mir  vdd  vdd  sg13_lv_pmos w=26u l=2u ng=4 as=6.89p ad=6.24p ps=28.12u pd=1.92u  ; 8 % above XMP1, so the outputs sit about 6 mV lower, for the G2 pair's room at 85 C

* lag network
XRZ  ctl  lag  vss  rppd w=0.5u l=70u b=0  ; zero near 1.2 MHz, the lag sits at ctl and not at vcp
XCC  lag  vdd  cap_cmim w=50u l=50u  ; to vdd, so lag starts near its level after a supply ramp

* vcp follower
XMF  vdd  ctl  vcp  vss  sg13_lv_nmos w=16u l=0.5u ng=8 as=4.04p ad=3.84p ps=12.04u pd=3.84u  ; 1/gm keeps the vcp pole high, VGS keeps ctl above the pair drains at 85 C
XMS  vcp  vbnl vss  vss  sg13_lv_nmos w=10.24u l=1u ng=4 as=2.714p ad=2.458p ps=12.36u pd=1.92u  ; 32 uA, pulls vcp back within 10 ns after a unit turns on

* shutdown clamps
XMPC ctl  pdb  vdd  vdd  sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMPV vcp  pdb  vdd  vdd  sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.29p  ad=0.29p  ps=2.58u pd=2.58u

.ends cmfb
