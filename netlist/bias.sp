* ------------------------------------------------------------------------------
* bias.sp -- temperature-flat current reference and line drivers
* ------------------------------------------------------------------------------
.subckt bias vbn vbp vcas vocm pd vdd vss

* ------------------------------------------------------------------------------
* shutdown inverter
* ------------------------------------------------------------------------------
XMINVP   enable pd vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.29p  ad=0.29p  ps=2.58u pd=2.58u
XMINVN   enable pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u

* ------------------------------------------------------------------------------
* reference core
* ------------------------------------------------------------------------------
* The current is the sum of VGS(XMREF)/XRCTAT and the weak-inversion
* difference VGS(XMREF) - VGS(XMPTAT) over XRPTAT. Both resistor lengths set
* the temperature slope and were tuned together, so change them as a pair.
* The resistors are drawn as straight segments joined in metal. Each segment
* adds two heads where the bent form had bends, so the segment lengths hold the
* resistance of the former bent forms (l=36u b=9, l=37u b=3, l=37.3u b=1).
XMREF    refdrain refgate  vss        vss sg13_lv_nmos w=8u  l=4u ng=2 as=2.32p ad=1.92p ps=17.16u pd=0.96u  ; long, low density for weak inversion
XMFOL    pgate    refdrain refgate    vss sg13_lv_nmos w=4u  l=2u ng=1 as=1.16p ad=1.16p ps=8.58u  pd=8.58u  ; follower forcing VGS(XMREF) on XRCTAT
XMPTAT   pgate    refgate  ptatsource vss sg13_lv_nmos w=32u l=4u ng=8 as=8.08p  ad=7.68p ps=20.04u  pd=3.84u  ; 4x XMREF for the PTAT difference
XRCTAT1  refgate    ctat1      vss rppd w=0.5u l=36.4u b=0                  ; ten straight segments, about 186 kohm
XRCTAT2  ctat1      ctat2      vss rppd w=0.5u l=36.4u b=0
XRCTAT3  ctat2      ctat3      vss rppd w=0.5u l=36.4u b=0
XRCTAT4  ctat3      ctat4      vss rppd w=0.5u l=36.4u b=0
XRCTAT5  ctat4      ctat5      vss rppd w=0.5u l=36.4u b=0
XRCTAT6  ctat5      ctat6      vss rppd w=0.5u l=36.4u b=0
XRCTAT7  ctat6      ctat7      vss rppd w=0.5u l=36.4u b=0
XRCTAT8  ctat7      ctat8      vss rppd w=0.5u l=36.4u b=0
XRCTAT9  ctat8      ctat9      vss rppd w=0.5u l=36.4u b=0
XRCTAT10 ctat9      vss        vss rppd w=0.5u l=36.4u b=0
XRPTAT1  ptatsource ptat1      vss rppd w=0.5u l=37.35u b=0                 ; four straight segments, about 76 kohm
XRPTAT2  ptat1      ptat2      vss rppd w=0.5u l=37.35u b=0
XRPTAT3  ptat2      ptat3      vss rppd w=0.5u l=37.35u b=0
XRPTAT4  ptat3      vss        vss rppd w=0.5u l=37.35u b=0
XMPD     pgate    pgate    vdd        vdd sg13_lv_pmos w=8u  l=4u ng=2 as=2.32p ad=1.92p ps=17.16u pd=0.96u  ; L=4u for mirror accuracy over supply
XMPF     refdrain pgate    vdd        vdd sg13_lv_pmos w=8u  l=4u ng=2 as=2.32p ad=1.92p ps=17.16u pd=0.96u

* ------------------------------------------------------------------------------
* mirror outputs
* ------------------------------------------------------------------------------
XMPN     vbn      pgate    vdd        vdd sg13_lv_pmos w=40u l=4u ng=10 as=10p ad=9.6p  ps=21u pd=4.8u  ; 5x core, 12.5 uA
XMPC     vcas     pgate    vdd        vdd sg13_lv_pmos w=20u l=4u ng=5  as=5p ad=5p ps=10.5u  pd=10.5u ; 2.5x core, 6.25 uA
XMPS     sense    pgate    vdd        vdd sg13_lv_pmos w=8u  l=4u ng=2  as=2.32p ad=1.92p ps=17.16u pd=0.96u ; start-up current sense

* ------------------------------------------------------------------------------
* start-up
* ------------------------------------------------------------------------------
* The core current (XMPS) is compared with a weak fixed sink. While the core
* is below it, sense stays low and XMSU pushes current into refdrain. Once the
* core runs, sense rises to vdd and XMSU is off with zero gate drive.
XMSU     refdrain sense    vdd        vdd sg13_lv_pmos w=1u   l=0.5u ng=1 as=0.29p  ad=0.29p  ps=2.58u pd=2.58u
XMSREF   sense    enable   vss        vss sg13_lv_nmos w=0.3u l=80u  ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u ; L=80u for about 0.6 uA

* ------------------------------------------------------------------------------
* vbn line
* ------------------------------------------------------------------------------
XMNC     vbn      vocm     taildrain  vss sg13_lv_nmos w=2.8u l=0.13u ng=1 as=0.812p ad=0.812p ps=6.18u pd=6.18u ; half pair at vocm holds the replica tail at the tail's own VDS
XMN      taildrain vbn     vss        vss sg13_lv_nmos w=8.4u l=1u  ng=2 as=2.44p ad=2.02p ps=18.0u pd=0.96u  ; half of 16.8u, so the 18u tails carry 28.6 uA at tt
XCN      vss      vbn      vss        vss sg13_lv_nmos w=60u l=10u ng=6 as=15.4p ad=14.4p  ps=43.08u pd=2.88u  ; 600 um2, 6.3 pF at slow

* ------------------------------------------------------------------------------
* vbp line and pair replica column
* ------------------------------------------------------------------------------
* The load replica is fed by a tail-pair-cascode replica, so the vbp current
* is that of two unit halves' loads and bleeders, and the pair source follows vocm.
* The charge caps of the units leave a residue on vbp after a code step that moves
* with the corner, so the line is made fast rather than stiff. Twice the replica
* current and half the decoupling cut its recovery time by four.
XMLOAD   vbp       vbp     vdd        vdd sg13_lv_pmos w=48u   l=2u   ng=16 as=11.82p ad=11.52p ps=19.88u  pd=7.68u ; load and bleeder replica, 44 uA for a fast vbp
XMCR     vbp       vcas    pairdrain  vss sg13_lv_nmos w=33u   l=1u   ng=8  as=8.332p  ad=7.92p  ps=20.54u pd=3.84u ; cascode at the unit's density
XMPR     pairdrain vocm    tailnode   vss sg13_lv_nmos w=9.2u l=0.13u ng=4 as=2.438p ad=2.208p ps=11.32u pd=1.92u ; pair at 0.88 width
XMTR     tailnode  vbn     vss        vss sg13_lv_nmos w=31.22u l=1u   ng=7  as=7.711p ad=7.711p ps=12.37u pd=12.37u ; 44 uA plus the vcas column, fingers as wide as the tail's
XCP      vdd       vbp     vdd        vdd sg13_lv_pmos w=150u  l=10u  ng=15 as=36.5p ad=36.5p  ps=27.3u pd=27.3u   ; 1500 um2, 16.5 pF at slow

* vbp slew boost
* XMBOOST pulls vbp down after shutdown release or power-up and turns off
* once the sense replica XMBSENSE carries more than the XMBSINK current.
XMBSENSE boost     vbp     vdd        vdd sg13_lv_pmos w=3u   l=2u   ng=1 as=0.87p  ad=0.87p  ps=6.58u pd=6.58u ; 1/8 load replica
XMBSINK  boost     vbn     vss        vss sg13_lv_nmos w=0.4u l=1u   ng=1 as=0.116p ad=0.116p ps=1.38u pd=1.38u ; about 1.4 uA
XMBOOST  vss       boost   vbp        vdd sg13_lv_pmos w=1u   l=0.5u ng=1 as=0.29p  ad=0.29p  ps=2.58u pd=2.58u

* ------------------------------------------------------------------------------
* vcas line
* ------------------------------------------------------------------------------
* vcas = vocm - VGS(pair) + I*XRDS + VGS(cascode). I*XRDS is the pair VDS,
* about 0.23 V, and holds with the resistor corner because I goes as 1/R.
XMCD     vcas      vcas    shift      vss sg13_lv_nmos w=4.7u l=1u ng=2 as=1.363p ad=1.128p ps=10.56u pd=0.96u  ; cascode replica at the unit's density
XRDS1    shift      rds1       vss rppd w=0.5u l=37.53u b=0                 ; about 38 kohm, splits the room between pair and cascode at 85 C
XRDS2    rds1       tailnode   vss rppd w=0.5u l=37.53u b=0
XCC      vss       vcas    vss        vss sg13_lv_nmos w=10u l=10u  ng=1 as=2.9p  ad=2.9p  ps=20.58u pd=20.58u ; 100 um2, 1.2 pF

* ------------------------------------------------------------------------------
* shutdown clamps
* ------------------------------------------------------------------------------
XSWPG    pgate     enable  vdd        vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XSWSE    sense     enable  vdd        vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XSWBS    boost     enable  vdd        vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XSWBP    vbp       enable  vdd        vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XSWRD    refdrain  pd      vss        vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XSWBN    vbn       pd      vss        vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XSWCS    vcas      pd      vss        vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u

.ends bias
