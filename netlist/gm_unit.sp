* ------------------------------------------------------------------------------
* gm_unit.sp -- degenerated cascoded transconductor unit
* ------------------------------------------------------------------------------
.subckt gm_unit outp outn inp inn en vbn vbp vcp vcas vdd vss

* enable inverters
XMEN  enb  en  vss vss sg13_lv_nmos w=2u   l=0.13u ng=1 as=0.58p  ad=0.58p  ps=4.58u pd=4.58u  ; strong, as enb also drives XCL
XMEP  enb  en  vdd vdd sg13_lv_pmos w=4u   l=0.13u ng=1 as=1.16p  ad=1.16p  ps=8.58u pd=8.58u
XMEN2 enbb enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u  ; enbb lags enb, so XS1 closes only after XS2 has opened
XMEP2 enbb enb vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.29p  ad=0.29p  ps=2.58u pd=2.58u

* tails, one per source
XMT1  sp  tg  vss vss sg13_lv_nmos w=18u  l=1u    ng=4 as=4.77p  ad=4.32p  ps=20.12u pd=1.92u  ; 18u for 28.6 uA at tt, the signal range of the G2 unit at 7/1
XMT2  sn  tg  vss vss sg13_lv_nmos w=18u  l=1u    ng=4 as=4.77p  ad=4.32p  ps=20.12u pd=1.92u  ; same device as the bias replica on vbn

* degeneration
XRD   sp  sn  vss rppd w=2u l=16u b=0                                                          ; 2.1 kohm, the most that leaves 20 MHz at ff with wcs resistors

* input pair
XM1   dn  gp  sp  vss sg13_lv_nmos w=6u   l=0.13u ng=2 as=1.74p  ad=1.44p  ps=13.2u pd=0.96u  ; short-channel threshold gives the stack its room at 85 C
XM2   dp  gn  sn  vss sg13_lv_nmos w=6u   l=0.13u ng=2 as=1.74p  ad=1.44p  ps=13.2u pd=0.96u  ; W=6u holds offset sigma near 2.3 mV at 7/1

* cascodes
XM3   outn vcas dn vss sg13_lv_nmos w=16u l=1u    ng=4 as=4.24p  ad=3.84p  ps=18.1u pd=1.92u  ; W=16u for a low VDSAT in the room left at 85 C
XM4   outp vcas dp vss sg13_lv_nmos w=16u l=1u    ng=4 as=4.24p  ad=3.84p  ps=18.1u pd=1.92u  ; L=1u for gm ro near 20

* idle source holders
* In an idle unit only leakage reached the pair's sources (joined through XRD) and the
* canceller's source. Each floated where the leakage of the devices around it
* balanced, below the simulator's gmin at -40 C, and an operating point took up to
* 600 Newton iterations to settle them. While the unit is idle both are held at vdd,
* where the pair and the canceller are reverse biased and only the tails carry
* leakage, from vdd to vss. At a large swing the idle canceller conducts a little from
* sx into the lower output, which costs 9 % of full scale at 1/1 and fast and adds 4 %
* at 7/1; left floating, sx made 2 of 30 gain runs at slow fail. The cascode sources
* still float: held at vdd, the idle cascodes conduct from them into an output swung
* 0.2 V below vocm (design notes, section 2.18).
XS17  sp  en  vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u  ; minimum size: only leakage to hold; the tail empties sp in under 2 ns on enable
XS18  sx  en  vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u

* bleeders into the cascode sources
* A fifth of the PMOS current enters below the cascodes, so the loads carry less and
* add less conductance, and the cascode shields the bleeders' own. The cascode carries
* the rest of the tail, 23 uA at tt, and more bleed would cut it off at the G2 signal
* peak of full scale at 7/1 with G1's offset current on top.
XM9   dp  lg  vdd vdd sg13_lv_pmos w=6u   l=2u    ng=2 as=1.74p  ad=1.44p  ps=13.16u pd=0.96u  ; 0.27 of the load W on the same gate, 5.5 uA
XM10  dn  lg  vdd vdd sg13_lv_pmos w=6u   l=2u    ng=2 as=1.74p  ad=1.44p  ps=13.16u pd=0.96u

* loads
XM5   outp lg vdd vdd sg13_lv_pmos w=22u  l=2u    ng=4 as=5.83p  ad=5.28p  ps=24.12u pd=1.92u  ; L=2u for output resistance, W for 0.2 V overdrive at 20 uA
XM6   outn lg vdd vdd sg13_lv_pmos w=22u  l=2u    ng=4 as=5.83p  ad=5.28p  ps=24.12u pd=1.92u

* common-mode injectors
XM7   outp cg vdd vdd sg13_lv_pmos w=3u   l=2u    ng=1 as=0.87p  ad=0.87p  ps=6.58u pd=6.58u  ; 4.3 uA at tt; W/L 1.5 keeps it saturated at ss, 85 C, 1.08 V with bcs passives
XM8   outn cg vdd vdd sg13_lv_pmos w=3u   l=2u    ng=1 as=0.87p  ad=0.87p  ps=6.58u pd=6.58u  ; 6 um2 of gate, so vcp stays light

* output conductance cancellation
* A weak cross-coupled pair puts about -gm on each output against the conductance of the
* loads, injectors and cascodes, leaving g / Gmu within 0.5 % at every crossing of
* supply, temperature and process. It scales with the code like the error it cancels and
* stays far below Gmu, so the output stays stable.
XMX1  outp outn sx vss sg13_lv_nmos w=0.18u l=1u  ng=1 as=0.0522p ad=0.0522p ps=0.94u pd=0.94u  ; narrow, so moderate inversion flattens gm over temperature
XMX2  outn outp sx vss sg13_lv_nmos w=0.18u l=1u  ng=1 as=0.0522p ad=0.0522p ps=0.94u pd=0.94u
XMXT  sx  tg  vss vss sg13_lv_nmos w=0.6u  l=6u   ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u ; 1/100 of a tail at tt; L=6u gives it a smaller share at ff and a larger one at ss

* input gate switches
* An idle pair with its gates on live inputs carries the leakage of its tails from the
* output through its cascode, which is 2.3 uS per idle G2 unit at fast. Its gates are
* therefore held at vss. The PMOS sets the on-resistance, whose noise at 7/1 is
* averaged over seven G1 units and adds 3.5 nV/rtHz at the input.
XS9   gp  enb inp vdd sg13_lv_pmos w=6u   l=0.13u ng=2 as=1.74p  ad=1.44p  ps=13.2u pd=0.96u  ; 0.3 V overdrive at 0.71 V and slow
XS10  gp  en  inp vss sg13_lv_nmos w=2u   l=0.13u ng=1 as=0.58p  ad=0.58p  ps=4.58u pd=4.58u
XS11  gp  enb vss vss sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.29p  ad=0.29p  ps=2.58u pd=2.58u
XS12  gn  enb inn vdd sg13_lv_pmos w=6u   l=0.13u ng=2 as=1.74p  ad=1.44p  ps=13.2u pd=0.96u
XS13  gn  en  inn vss sg13_lv_nmos w=2u   l=0.13u ng=1 as=0.58p  ad=0.58p  ps=4.58u pd=4.58u
XS14  gn  enb vss vss sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.29p  ad=0.29p  ps=2.58u pd=2.58u

* tail gate switches
XS1   tg  enbb vbn vss sg13_lv_nmos w=1u   l=0.5u  ng=1 as=0.29p  ad=0.29p  ps=2.58u pd=2.58u  ; vbn is below 0.45 V, so an NMOS alone passes it
XS2   tg  enb  vss vss sg13_lv_nmos w=1u   l=0.5u  ng=1 as=0.29p  ad=0.29p  ps=2.58u pd=2.58u

* load gate switches
XS3   lg  en  vbp vss sg13_lv_nmos w=1u   l=0.5u  ng=1 as=0.29p  ad=0.29p  ps=2.58u pd=2.58u  ; L=0.5u, both halves still conduct 0.55 V at slow
XS4   lg  enb vbp vdd sg13_lv_pmos w=1u   l=0.5u  ng=1 as=0.29p  ad=0.29p  ps=2.58u pd=2.58u
XS5   lg  en  vdd vdd sg13_lv_pmos w=1u   l=0.5u  ng=1 as=0.29p  ad=0.29p  ps=2.58u pd=2.58u

* injector gate switches
XS6   cg  en  vcp vss sg13_lv_nmos w=1u   l=0.5u  ng=1 as=0.29p  ad=0.29p  ps=2.58u pd=2.58u
XS7   cg  enb vcp vdd sg13_lv_pmos w=1u   l=0.5u  ng=1 as=0.29p  ad=0.29p  ps=2.58u pd=2.58u
XS8   cg  en  vdd vdd sg13_lv_pmos w=1u   l=0.5u  ng=1 as=0.29p  ad=0.29p  ps=2.58u pd=2.58u

* gate charge from the enable edges
* On enable the tail gates take about 140 fC and the load and bleeder gates give up about
* 220 fC. Drawn from vbn and vbp, that charge would kick the line under every running
* unit. These caps supply and absorb most of it from the enable edges instead. The edge
* is vdd high while the gate charge goes with vdd - vbp, so no one size balances every
* corner, and the bias keeps vbp fast for the residue. The sizes were set over all eight
* corners. Resize them with the tails, loads or bleeders.
XCT   tg  enbb cap_cmim w=7.0u  l=7.0u   ; 73 fF, under Q(tg), so the tails never start above vbn
XCL   lg  enb  cap_cmim w=12.8u l=12.8u  ; 245 fF

.ends gm_unit
