* ramp: shared top-plate current sink with floor clamp
.subckt ramp top ramp_en gain2 nbias vdd vss

* enables
Xen_inv ramp_en_b ramp_en vdd vss sg13g2_inv_1
Xg2_inv gain2_b gain2 vdd vss sg13g2_inv_1
Xon1 on1 ramp_en_b vss vdd vss sg13g2_nor2_2
Xon2 on2 ramp_en_b gain2_b vdd vss sg13g2_nor2_2

* precharge
* Released by the sink enable itself, so top never floats between precharge and ramp.
XMpre top on1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* cascode level, about 0.78 V
XRcas vdd vcas vss rhigh w=0.5u l=60u
XMcas vcas vcas vss vss sg13_lv_nmos w=0.3u l=8u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XCcas vcas vss cap_cmim w=6u l=6u

* floor clamp level, two diodes, about 1.1 V
XRclamp vdd vclamp vss rhigh w=0.5u l=10u
XMclamp_a vclamp vclamp vmid vss sg13_lv_nmos w=0.3u l=1u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMclamp_b vmid vmid vss vss sg13_lv_nmos w=0.3u l=1u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XCclamp vclamp vss cap_cmim w=6u l=6u

* mirror gate filters
* Each sink has its own RC from nbias, so switching one branch does not kick the
* other's gate.
XRf1 nbias g1 vss rhigh w=0.5u l=15u
XCf1 g1 vss cap_cmim w=15u l=15u
XRf2 nbias g2 vss rhigh w=0.5u l=15u
XCf2 g2 vss cap_cmim w=15u l=15u

* floor clamps
* Source followers from vdd hold top near 0.4 V once it gets there; the second one
* is enabled with the second sink so the floor does not drop at gain 2.
XMfloor1 vdd vclamp top vss sg13_lv_nmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XMfloor2_en floor2 gain2_b vdd vdd sg13_lv_pmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XMfloor2 floor2 vclamp top vss sg13_lv_nmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u

* sinks, 10x the bias diode each
XS1 top on1 y1 vss sg13_lv_nmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
XC1 y1 vcas x1 vss sg13_lv_nmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
XM1 x1 g1 vss vss sg13_lv_nmos w=20u l=1u ng=1 ad=6.8p as=6.8p pd=40.68u ps=40.68u
XS2 top on2 y2 vss sg13_lv_nmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
XC2 y2 vcas x2 vss sg13_lv_nmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
XM2 x2 g2 vss vss sg13_lv_nmos w=20u l=1u ng=1 ad=6.8p as=6.8p pd=40.68u ps=40.68u

* wire loads
Cw_top top vss 3f
.ends ramp
