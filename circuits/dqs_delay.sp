* strobe delay line, 5-bit
.subckt dqs_delay strobe code4 code3 code2 code1 code0 nbias pbias delayed delayed_b vdd vss

* local starving bias
* 40 uA from pbias
XMrefn nstarve pbias vdd vdd sg13_lv_pmos w=6u l=1u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u m=2
* same L as the starving sinks
XMdiodn nstarve nstarve vss vss sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* 40 uA from nbias
XMrefp pstarve nbias vss vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=2
XMdiodp pstarve pstarve vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* decoupling keeps 16 stages of gate kick off the starving gates
XCnstarve nstarve vss cap_cmim w=20u l=20u
XCpstarve pstarve vdd cap_cmim w=20u l=20u
Cw_nstarve nstarve vss 5f
Cw_pstarve pstarve vss 5f

* code complements
XMcodep4 code4_b code4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMcoden4 code4_b code4 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMcodep3 code3_b code3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMcoden3 code3_b code3 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMcodep2 code2_b code2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMcoden2 code2_b code2 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMcodep1 code1_b code1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMcoden1 code1_b code1 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMcodep0 code0_b code0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMcoden0 code0_b code0 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u

* input
XMinp a1 strobe vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMinn a1 strobe vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
Cw_a1 a1 vss 1f

* stage 1
* PMOS share set for equal rise and fall steps
XMsp1 p1 pstarve vdd vdd sg13_lv_pmos w=3.7u l=0.5u ng=1 ad=1.258p as=1.258p pd=8.08u ps=8.08u
* wide switches keep the starving devices saturated at the slow corner
XMwp1 m1 a1 p1 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
XMwn1 m1 a1 q1 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
* 65 uA sink
XMsn1 q1 nstarve vss vss sg13_lv_nmos w=1.62u l=0.5u ng=1 ad=0.5508p as=0.5508p pd=3.92u ps=3.92u
* small restoring inverter, light load on the starved node
XMrp1 a2 m1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMrn1 a2 m1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
Cw_m1 m1 vss 0.5f
Cw_a2 a2 vss 0.5f

* stage 2
XMsp2 p2 pstarve vdd vdd sg13_lv_pmos w=3.7u l=0.5u ng=1 ad=1.258p as=1.258p pd=8.08u ps=8.08u
XMwp2 m2 a2 p2 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
XMwn2 m2 a2 q2 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMsn2 q2 nstarve vss vss sg13_lv_nmos w=1.62u l=0.5u ng=1 ad=0.5508p as=0.5508p pd=3.92u ps=3.92u
XMrp2 a3 m2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMrn2 a3 m2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
Cw_m2 m2 vss 0.5f
Cw_a3 a3 vss 0.5f

* stage 3
XMsp3 p3 pstarve vdd vdd sg13_lv_pmos w=3.7u l=0.5u ng=1 ad=1.258p as=1.258p pd=8.08u ps=8.08u
XMwp3 m3 a3 p3 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
XMwn3 m3 a3 q3 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMsn3 q3 nstarve vss vss sg13_lv_nmos w=1.62u l=0.5u ng=1 ad=0.5508p as=0.5508p pd=3.92u ps=3.92u
XMrp3 a4 m3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMrn3 a4 m3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
Cw_m3 m3 vss 0.5f
Cw_a4 a4 vss 0.5f

* stage 4
XMsp4 p4 pstarve vdd vdd sg13_lv_pmos w=3.7u l=0.5u ng=1 ad=1.258p as=1.258p pd=8.08u ps=8.08u
XMwp4 m4 a4 p4 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
XMwn4 m4 a4 q4 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMsn4 q4 nstarve vss vss sg13_lv_nmos w=1.62u l=0.5u ng=1 ad=0.5508p as=0.5508p pd=3.92u ps=3.92u
XMrp4 a5 m4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMrn4 a5 m4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
Cw_m4 m4 vss 0.5f
Cw_a5 a5 vss 0.5f

* stage 5
XMsp5 p5 pstarve vdd vdd sg13_lv_pmos w=3.7u l=0.5u ng=1 ad=1.258p as=1.258p pd=8.08u ps=8.08u
XMwp5 m5 a5 p5 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
XMwn5 m5 a5 q5 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMsn5 q5 nstarve vss vss sg13_lv_nmos w=1.62u l=0.5u ng=1 ad=0.5508p as=0.5508p pd=3.92u ps=3.92u
XMrp5 a6 m5 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMrn5 a6 m5 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
Cw_m5 m5 vss 0.5f
Cw_a6 a6 vss 0.5f

* stage 6
XMsp6 p6 pstarve vdd vdd sg13_lv_pmos w=3.7u l=0.5u ng=1 ad=1.258p as=1.258p pd=8.08u ps=8.08u
XMwp6 m6 a6 p6 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
XMwn6 m6 a6 q6 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMsn6 q6 nstarve vss vss sg13_lv_nmos w=1.62u l=0.5u ng=1 ad=0.5508p as=0.5508p pd=3.92u ps=3.92u
XMrp6 a7 m6 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMrn6 a7 m6 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
Cw_m6 m6 vss 0.5f
Cw_a7 a7 vss 0.5f

* stage 7
XMsp7 p7 pstarve vdd vdd sg13_lv_pmos w=3.7u l=0.5u ng=1 ad=1.258p as=1.258p pd=8.08u ps=8.08u
XMwp7 m7 a7 p7 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
XMwn7 m7 a7 q7 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMsn7 q7 nstarve vss vss sg13_lv_nmos w=1.62u l=0.5u ng=1 ad=0.5508p as=0.5508p pd=3.92u ps=3.92u
XMrp7 a8 m7 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMrn7 a8 m7 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
Cw_m7 m7 vss 0.5f
Cw_a8 a8 vss 0.5f

* stage 8
XMsp8 p8 pstarve vdd vdd sg13_lv_pmos w=3.7u l=0.5u ng=1 ad=1.258p as=1.258p pd=8.08u ps=8.08u
XMwp8 m8 a8 p8 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
XMwn8 m8 a8 q8 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMsn8 q8 nstarve vss vss sg13_lv_nmos w=1.62u l=0.5u ng=1 ad=0.5508p as=0.5508p pd=3.92u ps=3.92u
XMrp8 h8 m8 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMrn8 h8 m8 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
Cw_m8 m8 vss 0.5f
Cw_h8 h8 vss 0.5f

* midpoint inversion
* Stages 9 to 16 see each edge with the opposite polarity, so rise and fall
* differences of the first half cancel in the second.
XMhp a9 h8 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMhn a9 h8 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
Cw_a9 a9 vss 0.5f

* stage 9
XMsp9 p9 pstarve vdd vdd sg13_lv_pmos w=3.7u l=0.5u ng=1 ad=1.258p as=1.258p pd=8.08u ps=8.08u
XMwp9 m9 a9 p9 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
XMwn9 m9 a9 q9 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMsn9 q9 nstarve vss vss sg13_lv_nmos w=1.62u l=0.5u ng=1 ad=0.5508p as=0.5508p pd=3.92u ps=3.92u
XMrp9 a10 m9 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMrn9 a10 m9 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
Cw_m9 m9 vss 0.5f
Cw_a10 a10 vss 0.5f

* stage 10
XMsp10 p10 pstarve vdd vdd sg13_lv_pmos w=3.7u l=0.5u ng=1 ad=1.258p as=1.258p pd=8.08u ps=8.08u
XMwp10 m10 a10 p10 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
XMwn10 m10 a10 q10 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMsn10 q10 nstarve vss vss sg13_lv_nmos w=1.62u l=0.5u ng=1 ad=0.5508p as=0.5508p pd=3.92u ps=3.92u
XMrp10 a11 m10 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMrn10 a11 m10 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
Cw_m10 m10 vss 0.5f
Cw_a11 a11 vss 0.5f

* stage 11
XMsp11 p11 pstarve vdd vdd sg13_lv_pmos w=3.7u l=0.5u ng=1 ad=1.258p as=1.258p pd=8.08u ps=8.08u
XMwp11 m11 a11 p11 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
XMwn11 m11 a11 q11 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMsn11 q11 nstarve vss vss sg13_lv_nmos w=1.62u l=0.5u ng=1 ad=0.5508p as=0.5508p pd=3.92u ps=3.92u
XMrp11 a12 m11 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMrn11 a12 m11 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
Cw_m11 m11 vss 0.5f
Cw_a12 a12 vss 0.5f

* stage 12
XMsp12 p12 pstarve vdd vdd sg13_lv_pmos w=3.7u l=0.5u ng=1 ad=1.258p as=1.258p pd=8.08u ps=8.08u
XMwp12 m12 a12 p12 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
XMwn12 m12 a12 q12 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMsn12 q12 nstarve vss vss sg13_lv_nmos w=1.62u l=0.5u ng=1 ad=0.5508p as=0.5508p pd=3.92u ps=3.92u
XMrp12 a13 m12 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMrn12 a13 m12 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
Cw_m12 m12 vss 0.5f
Cw_a13 a13 vss 0.5f

* stage 13
XMsp13 p13 pstarve vdd vdd sg13_lv_pmos w=3.7u l=0.5u ng=1 ad=1.258p as=1.258p pd=8.08u ps=8.08u
XMwp13 m13 a13 p13 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
XMwn13 m13 a13 q13 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMsn13 q13 nstarve vss vss sg13_lv_nmos w=1.62u l=0.5u ng=1 ad=0.5508p as=0.5508p pd=3.92u ps=3.92u
XMrp13 a14 m13 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMrn13 a14 m13 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
Cw_m13 m13 vss 0.5f
Cw_a14 a14 vss 0.5f

* stage 14
XMsp14 p14 pstarve vdd vdd sg13_lv_pmos w=3.7u l=0.5u ng=1 ad=1.258p as=1.258p pd=8.08u ps=8.08u
XMwp14 m14 a14 p14 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
XMwn14 m14 a14 q14 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMsn14 q14 nstarve vss vss sg13_lv_nmos w=1.62u l=0.5u ng=1 ad=0.5508p as=0.5508p pd=3.92u ps=3.92u
XMrp14 a15 m14 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMrn14 a15 m14 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
Cw_m14 m14 vss 0.5f
Cw_a15 a15 vss 0.5f

* stage 15
XMsp15 p15 pstarve vdd vdd sg13_lv_pmos w=3.7u l=0.5u ng=1 ad=1.258p as=1.258p pd=8.08u ps=8.08u
XMwp15 m15 a15 p15 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
XMwn15 m15 a15 q15 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMsn15 q15 nstarve vss vss sg13_lv_nmos w=1.62u l=0.5u ng=1 ad=0.5508p as=0.5508p pd=3.92u ps=3.92u
XMrp15 a16 m15 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMrn15 a16 m15 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
Cw_m15 m15 vss 0.5f
Cw_a16 a16 vss 0.5f

* stage 16
XMsp16 p16 pstarve vdd vdd sg13_lv_pmos w=3.7u l=0.5u ng=1 ad=1.258p as=1.258p pd=8.08u ps=8.08u
XMwp16 m16 a16 p16 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
XMwn16 m16 a16 q16 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMsn16 q16 nstarve vss vss sg13_lv_nmos w=1.62u l=0.5u ng=1 ad=0.5508p as=0.5508p pd=3.92u ps=3.92u
XMrp16 a17 m16 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMrn16 a17 m16 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
Cw_m16 m16 vss 0.5f
Cw_a17 a17 vss 0.5f

* code capacitors
* Bit k switches 2^k unit MIM capacitors onto the starved nodes, split evenly between the
* two halves except the single capacitor of bit 0.
* bit 4
* pass gate of a few kOhm against the unit capacitor
XMtn4_1 m1 code4 c4_1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMtp4_1 m1 code4_b c4_1 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
* unit capacitor, about 2.3 fF, near the smallest MIM
XC4_1 c4_1 vss cap_cmim w=1.2u l=1.2u
XMtn4_2 m2 code4 c4_2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMtp4_2 m2 code4_b c4_2 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XC4_2 c4_2 vss cap_cmim w=1.2u l=1.2u
XMtn4_3 m3 code4 c4_3 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMtp4_3 m3 code4_b c4_3 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XC4_3 c4_3 vss cap_cmim w=1.2u l=1.2u
XMtn4_4 m4 code4 c4_4 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMtp4_4 m4 code4_b c4_4 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XC4_4 c4_4 vss cap_cmim w=1.2u l=1.2u
XMtn4_5 m5 code4 c4_5 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMtp4_5 m5 code4_b c4_5 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XC4_5 c4_5 vss cap_cmim w=1.2u l=1.2u
XMtn4_6 m6 code4 c4_6 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMtp4_6 m6 code4_b c4_6 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XC4_6 c4_6 vss cap_cmim w=1.2u l=1.2u
XMtn4_7 m7 code4 c4_7 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMtp4_7 m7 code4_b c4_7 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XC4_7 c4_7 vss cap_cmim w=1.2u l=1.2u
XMtn4_8 m8 code4 c4_8 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMtp4_8 m8 code4_b c4_8 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XC4_8 c4_8 vss cap_cmim w=1.2u l=1.2u
XMtn4_9 m9 code4 c4_9 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMtp4_9 m9 code4_b c4_9 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XC4_9 c4_9 vss cap_cmim w=1.2u l=1.2u
XMtn4_10 m10 code4 c4_10 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMtp4_10 m10 code4_b c4_10 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XC4_10 c4_10 vss cap_cmim w=1.2u l=1.2u
XMtn4_11 m11 code4 c4_11 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMtp4_11 m11 code4_b c4_11 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XC4_11 c4_11 vss cap_cmim w=1.2u l=1.2u
XMtn4_12 m12 code4 c4_12 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMtp4_12 m12 code4_b c4_12 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XC4_12 c4_12 vss cap_cmim w=1.2u l=1.2u
XMtn4_13 m13 code4 c4_13 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMtp4_13 m13 code4_b c4_13 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XC4_13 c4_13 vss cap_cmim w=1.2u l=1.2u
XMtn4_14 m14 code4 c4_14 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMtp4_14 m14 code4_b c4_14 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XC4_14 c4_14 vss cap_cmim w=1.2u l=1.2u
XMtn4_15 m15 code4 c4_15 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMtp4_15 m15 code4_b c4_15 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XC4_15 c4_15 vss cap_cmim w=1.2u l=1.2u
XMtn4_16 m16 code4 c4_16 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMtp4_16 m16 code4_b c4_16 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XC4_16 c4_16 vss cap_cmim w=1.2u l=1.2u
* bit 3
XMtn3_1 m1 code3 c3_1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMtp3_1 m1 code3_b c3_1 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XC3_1 c3_1 vss cap_cmim w=1.2u l=1.2u
XMtn3_3 m3 code3 c3_3 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMtp3_3 m3 code3_b c3_3 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XC3_3 c3_3 vss cap_cmim w=1.2u l=1.2u
XMtn3_5 m5 code3 c3_5 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMtp3_5 m5 code3_b c3_5 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XC3_5 c3_5 vss cap_cmim w=1.2u l=1.2u
XMtn3_7 m7 code3 c3_7 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMtp3_7 m7 code3_b c3_7 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XC3_7 c3_7 vss cap_cmim w=1.2u l=1.2u
XMtn3_9 m9 code3 c3_9 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMtp3_9 m9 code3_b c3_9 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XC3_9 c3_9 vss cap_cmim w=1.2u l=1.2u
XMtn3_11 m11 code3 c3_11 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMtp3_11 m11 code3_b c3_11 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XC3_11 c3_11 vss cap_cmim w=1.2u l=1.2u
XMtn3_13 m13 code3 c3_13 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMtp3_13 m13 code3_b c3_13 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XC3_13 c3_13 vss cap_cmim w=1.2u l=1.2u
XMtn3_15 m15 code3 c3_15 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMtp3_15 m15 code3_b c3_15 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XC3_15 c3_15 vss cap_cmim w=1.2u l=1.2u
* bit 2
XMtn2_2 m2 code2 c2_2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMtp2_2 m2 code2_b c2_2 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XC2_2 c2_2 vss cap_cmim w=1.2u l=1.2u
XMtn2_6 m6 code2 c2_6 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMtp2_6 m6 code2_b c2_6 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XC2_6 c2_6 vss cap_cmim w=1.2u l=1.2u
XMtn2_10 m10 code2 c2_10 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMtp2_10 m10 code2_b c2_10 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XC2_10 c2_10 vss cap_cmim w=1.2u l=1.2u
XMtn2_14 m14 code2 c2_14 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMtp2_14 m14 code2_b c2_14 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XC2_14 c2_14 vss cap_cmim w=1.2u l=1.2u
* bit 1
XMtn1_4 m4 code1 c1_4 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMtp1_4 m4 code1_b c1_4 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XC1_4 c1_4 vss cap_cmim w=1.2u l=1.2u
XMtn1_12 m12 code1 c1_12 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMtp1_12 m12 code1_b c1_12 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XC1_12 c1_12 vss cap_cmim w=1.2u l=1.2u
* bit 0
XMtn0_8 m8 code0 c0_8 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMtp0_8 m8 code0_b c0_8 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XC0_8 c0_8 vss cap_cmim w=1.2u l=1.2u

* output buffer
* ratio trims the line's duty error
XMbufp1 o1 a17 vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
XMbufn1 o1 a17 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
XMbufp2 z o1 vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 ad=0.544p as=0.544p pd=3.88u ps=3.88u
XMbufn2 z o1 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
Cw_o1 o1 vss 0.5f
Cw_z z vss 1f

* phase splitter
* wide PMOS matches the rise of p to the fall of pb
XMsplp p z vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMspln p z vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* pass gate matches the inverter delay
XMpassn z vdd pb vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMpassp z vss pb vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* weak cross-coupled pair
XMlockp1 p pb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMlockn1 p pb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMlockp2 pb p vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMlockn2 pb p vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
Cw_p p vss 1f
Cw_pb pb vss 1f

* outputs
XMoutp delayed p vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMoutn delayed p vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMoutbp delayed_b pb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMoutbn delayed_b pb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
Cw_delayed delayed vss 2f
Cw_delayed_b delayed_b vss 2f
.ends
