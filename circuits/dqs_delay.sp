* strobe delay line, two rising-edge lines and a set-reset output
.subckt dqs_delay strobe code4 code3 code2 code1 code0 nbias pbias delayed delayed_b vdd vss

* starving bias
* about 105 uA from pbias
XMref nstarve pbias vdd vdd sg13_lv_pmos w=6u l=1u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u m=5
* half a sink, so each sink draws about 210 uA with 0.2 V of overdrive
XMdiode nstarve nstarve vss vss sg13_lv_nmos w=8u l=0.5u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
* holds nstarve against the sinks' drain kicks
XCnstarve nstarve vss cap_cmim w=20u l=20u
Cw_nstarve nstarve vss 5f

* code complements for the capacitor switches
XMcode0_p code0_b code0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMcode0_n code0_b code0 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMcode1_p code1_b code1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMcode1_n code1_b code1 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMcode2_p code2_b code2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMcode2_n code2_b code2 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMcode3_p code3_b code3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMcode3_n code3_b code3 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMcode4_p code4_b code4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMcode4_n code4_b code4 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u

* line inputs
* The rising line takes the strobe itself and the falling line its inverse, so each line
* has one inversion more on the side where the output latch has one less.
XMin_fp in_f strobe vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XMin_fn in_f strobe vss vss sg13_lv_nmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u
* matches the strobe's load of the rising line's first stage
XMin_dummyp in_dummy in_f vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XMin_dummyn in_dummy in_f vss vss sg13_lv_nmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u
Cw_in_f in_f vss 1f

* rising line, stage 1
* input switch, wide so the sink keeps its headroom at slow
XMrsw1 rx1 strobe rq1 vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* starving sink
XMrsink1 rq1 nstarve vss vss sg13_lv_nmos w=16u l=0.5u ng=1 ad=5.44p as=5.44p pd=32.68u ps=32.68u
* regeneration once the stage has fired, off when disarmed so a held input cannot latch against the reset
XMrregen1 rq1 ry1 rg1 vss sg13_lv_nmos w=0.7u l=0.13u ng=1 ad=0.238p as=0.238p pd=2.08u ps=2.08u
XMrregen_arm1 rg1 rarm1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* reset, on while the stage is disarmed
XMrkick1 rx1 rarm1 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
* completes the reset to vdd once the input has fallen
XMrpre1 rh1 strobe vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XMrpre_y1 rx1 ry1 rh1 vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
* about 0.5 uA, sets x high in the operating point
XMrleak1 rx1 vss vdd vdd sg13_lv_pmos w=0.15u l=4u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
* wide, so the set edge leaves the slow ramp quickly and the reset edge is short
XMry1_p ry1 rx1 vdd vdd sg13_lv_pmos w=3.5u l=0.13u ng=1 ad=1.19p as=1.19p pd=7.68u ps=7.68u
XMry1_n ry1 rx1 vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u
Cw_rx1 rx1 vss 1f
Cw_ry1 ry1 vss 0.5f
* delayed copy of y, so the stage rearms only once the reset has pulled x most of the way up
XMryd1_1_p ryd1_1 ry1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMryd1_1_n ryd1_1 ry1 vss vss sg13_lv_nmos w=0.25u l=0.13u ng=1 ad=0.085p as=0.085p pd=1.18u ps=1.18u
XMryd1_p ryd1 ryd1_1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMryd1_n ryd1 ryd1_1 vss vss sg13_lv_nmos w=0.25u l=0.13u ng=1 ad=0.085p as=0.085p pd=1.18u ps=1.18u
Cw_ryd1_1 ryd1_1 vss 0.5f
Cw_ryd1 ryd1 vss 0.5f
* seen: the input has been low since the stage last fired
XMrseen_set rseen strobe vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMrseen_clear rseen ry1 rsc vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMrseen_clear_in rsc strobe vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMrseen_leak rseen vdd vss vss sg13_lv_nmos w=0.15u l=4u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMrseenb_p rseenb rseen vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMrseenb_n rseenb rseen vss vss sg13_lv_nmos w=0.25u l=0.13u ng=1 ad=0.085p as=0.085p pd=1.18u ps=1.18u
Cw_rseen rseen vss 0.5f
Cw_rseenb rseenb vss 0.5f
* arm: set once the stage has reset after a low input, cleared once the next stage has fired
XMrarm_set1 ra1 rseenb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMrarm_set_y1 rarm1 ryd1 ra1 vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMrarm_clear1 rarm1 ry2 rc1 vss sg13_lv_nmos w=0.7u l=0.13u ng=1 ad=0.238p as=0.238p pd=2.08u ps=2.08u
XMrarm_clear_y1 rc1 ry1 vss vss sg13_lv_nmos w=0.7u l=0.13u ng=1 ad=0.238p as=0.238p pd=2.08u ps=2.08u
* about 1 uA, leaves the operating point disarmed when no set path is on
XMrarm_leak1 rarm1 vdd vss vss sg13_lv_nmos w=0.15u l=4u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
Cw_rarm1 rarm1 vss 0.5f
* code capacitors, one NMOS gate unit per LSB behind a transmission gate
* Over the ramp a gate unit holds less charge at slow, where the threshold is higher, and
* that cancels the lower starving current there. A step at slow was 1.0 times the same
* step at fast with gate units and 1.53 times with MIM units of the same delay
XMrtn4_1 rx1 code4 rcap4_1 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XMrtp4_1 rx1 code4_b rcap4_1 vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XMrcap4_1 vss rcap4_1 vss vss sg13_lv_nmos w=2.15u l=0.5u ng=1 ad=0.731p as=0.731p pd=4.98u ps=4.98u m=3
XMrtn3_1 rx1 code3 rcap3_1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMrtp3_1 rx1 code3_b rcap3_1 vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMrcap3_1 vss rcap3_1 vss vss sg13_lv_nmos w=2.15u l=0.5u ng=1 ad=0.731p as=0.731p pd=4.98u ps=4.98u
XMrtn2_1 rx1 code2 rcap2_1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMrtp2_1 rx1 code2_b rcap2_1 vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMrcap2_1 vss rcap2_1 vss vss sg13_lv_nmos w=2.15u l=0.5u ng=1 ad=0.731p as=0.731p pd=4.98u ps=4.98u

* rising line, stage 2
XMrsw2 rx2 ry1 rq2 vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMrsink2 rq2 nstarve vss vss sg13_lv_nmos w=16u l=0.5u ng=1 ad=5.44p as=5.44p pd=32.68u ps=32.68u
XMrregen2 rq2 ry2 rg2 vss sg13_lv_nmos w=0.7u l=0.13u ng=1 ad=0.238p as=0.238p pd=2.08u ps=2.08u
XMrregen_arm2 rg2 rarm2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMrkick2 rx2 rarm2 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XMrpre2 rh2 ry1 vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XMrpre_y2 rx2 ry2 rh2 vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XMrleak2 rx2 vss vdd vdd sg13_lv_pmos w=0.15u l=4u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMry2_p ry2 rx2 vdd vdd sg13_lv_pmos w=3.5u l=0.13u ng=1 ad=1.19p as=1.19p pd=7.68u ps=7.68u
XMry2_n ry2 rx2 vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u
Cw_rx2 rx2 vss 1f
Cw_ry2 ry2 vss 0.5f
XMryd2_1_p ryd2_1 ry2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMryd2_1_n ryd2_1 ry2 vss vss sg13_lv_nmos w=0.25u l=0.13u ng=1 ad=0.085p as=0.085p pd=1.18u ps=1.18u
XMryd2_p ryd2 ryd2_1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMryd2_n ryd2 ryd2_1 vss vss sg13_lv_nmos w=0.25u l=0.13u ng=1 ad=0.085p as=0.085p pd=1.18u ps=1.18u
Cw_ryd2_1 ryd2_1 vss 0.5f
Cw_ryd2 ryd2 vss 0.5f
XMrarm_set2 ra2 ry1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMrarm_next2 ra2 ry3 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMrarm_set_y2 rarm2 ryd2 ra2 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMrarm_clear2 rarm2 ry3 rc2 vss sg13_lv_nmos w=0.7u l=0.13u ng=1 ad=0.238p as=0.238p pd=2.08u ps=2.08u
XMrarm_clear_y2 rc2 ry2 vss vss sg13_lv_nmos w=0.7u l=0.13u ng=1 ad=0.238p as=0.238p pd=2.08u ps=2.08u
XMrarm_leak2 rarm2 vdd vss vss sg13_lv_nmos w=0.15u l=4u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
Cw_rarm2 rarm2 vss 0.5f
XMrtn4_2 rx2 code4 rcap4_2 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XMrtp4_2 rx2 code4_b rcap4_2 vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XMrcap4_2 vss rcap4_2 vss vss sg13_lv_nmos w=2.15u l=0.5u ng=1 ad=0.731p as=0.731p pd=4.98u ps=4.98u m=3
XMrtn3_2 rx2 code3 rcap3_2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMrtp3_2 rx2 code3_b rcap3_2 vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMrcap3_2 vss rcap3_2 vss vss sg13_lv_nmos w=2.15u l=0.5u ng=1 ad=0.731p as=0.731p pd=4.98u ps=4.98u
XMrtn2_2 rx2 code2 rcap2_2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMrtp2_2 rx2 code2_b rcap2_2 vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMrcap2_2 vss rcap2_2 vss vss sg13_lv_nmos w=2.15u l=0.5u ng=1 ad=0.731p as=0.731p pd=4.98u ps=4.98u

* rising line, stage 3
XMrsw3 rx3 ry2 rq3 vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMrsink3 rq3 nstarve vss vss sg13_lv_nmos w=16u l=0.5u ng=1 ad=5.44p as=5.44p pd=32.68u ps=32.68u
XMrregen3 rq3 ry3 rg3 vss sg13_lv_nmos w=0.7u l=0.13u ng=1 ad=0.238p as=0.238p pd=2.08u ps=2.08u
XMrregen_arm3 rg3 rarm3 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMrkick3 rx3 rarm3 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XMrpre3 rh3 ry2 vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XMrpre_y3 rx3 ry3 rh3 vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XMrleak3 rx3 vss vdd vdd sg13_lv_pmos w=0.15u l=4u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMry3_p ry3 rx3 vdd vdd sg13_lv_pmos w=3.5u l=0.13u ng=1 ad=1.19p as=1.19p pd=7.68u ps=7.68u
XMry3_n ry3 rx3 vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u
Cw_rx3 rx3 vss 1f
Cw_ry3 ry3 vss 0.5f
XMryd3_1_p ryd3_1 ry3 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMryd3_1_n ryd3_1 ry3 vss vss sg13_lv_nmos w=0.25u l=0.13u ng=1 ad=0.085p as=0.085p pd=1.18u ps=1.18u
XMryd3_p ryd3 ryd3_1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMryd3_n ryd3 ryd3_1 vss vss sg13_lv_nmos w=0.25u l=0.13u ng=1 ad=0.085p as=0.085p pd=1.18u ps=1.18u
Cw_ryd3_1 ryd3_1 vss 0.5f
Cw_ryd3 ryd3 vss 0.5f
XMrarm_set3 ra3 ry2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMrarm_next3 ra3 ry4 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMrarm_set_y3 rarm3 ryd3 ra3 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMrarm_clear3 rarm3 ry4 rc3 vss sg13_lv_nmos w=0.7u l=0.13u ng=1 ad=0.238p as=0.238p pd=2.08u ps=2.08u
XMrarm_clear_y3 rc3 ry3 vss vss sg13_lv_nmos w=0.7u l=0.13u ng=1 ad=0.238p as=0.238p pd=2.08u ps=2.08u
XMrarm_leak3 rarm3 vdd vss vss sg13_lv_nmos w=0.15u l=4u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
Cw_rarm3 rarm3 vss 0.5f
XMrtn4_3 rx3 code4 rcap4_3 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XMrtp4_3 rx3 code4_b rcap4_3 vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XMrcap4_3 vss rcap4_3 vss vss sg13_lv_nmos w=2.15u l=0.5u ng=1 ad=0.731p as=0.731p pd=4.98u ps=4.98u m=3
XMrtn3_3 rx3 code3 rcap3_3 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMrtp3_3 rx3 code3_b rcap3_3 vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMrcap3_3 vss rcap3_3 vss vss sg13_lv_nmos w=2.15u l=0.5u ng=1 ad=0.731p as=0.731p pd=4.98u ps=4.98u
XMrtn2_3 rx3 code2 rcap2_3 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMrtp2_3 rx3 code2_b rcap2_3 vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMrcap2_3 vss rcap2_3 vss vss sg13_lv_nmos w=2.15u l=0.5u ng=1 ad=0.731p as=0.731p pd=4.98u ps=4.98u

* rising line, stage 4
XMrsw4 rx4 ry3 rq4 vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMrsink4 rq4 nstarve vss vss sg13_lv_nmos w=16u l=0.5u ng=1 ad=5.44p as=5.44p pd=32.68u ps=32.68u
XMrregen4 rq4 ry4 rg4 vss sg13_lv_nmos w=0.7u l=0.13u ng=1 ad=0.238p as=0.238p pd=2.08u ps=2.08u
XMrregen_arm4 rg4 rarm4 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMrkick4 rx4 rarm4 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XMrpre4 rh4 ry3 vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XMrpre_y4 rx4 ry4 rh4 vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XMrleak4 rx4 vss vdd vdd sg13_lv_pmos w=0.15u l=4u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMry4_p ry4 rx4 vdd vdd sg13_lv_pmos w=3.5u l=0.13u ng=1 ad=1.19p as=1.19p pd=7.68u ps=7.68u
XMry4_n ry4 rx4 vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u
Cw_rx4 rx4 vss 1f
Cw_ry4 ry4 vss 0.5f
XMryd4_1_p ryd4_1 ry4 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMryd4_1_n ryd4_1 ry4 vss vss sg13_lv_nmos w=0.25u l=0.13u ng=1 ad=0.085p as=0.085p pd=1.18u ps=1.18u
XMryd4_p ryd4 ryd4_1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMryd4_n ryd4 ryd4_1 vss vss sg13_lv_nmos w=0.25u l=0.13u ng=1 ad=0.085p as=0.085p pd=1.18u ps=1.18u
Cw_ryd4_1 ryd4_1 vss 0.5f
Cw_ryd4 ryd4 vss 0.5f
XMrarm_set4 ra4 ry3 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMrarm_next4 ra4 ry5 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMrarm_set_y4 rarm4 ryd4 ra4 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMrarm_clear4 rarm4 ry5 rc4 vss sg13_lv_nmos w=0.7u l=0.13u ng=1 ad=0.238p as=0.238p pd=2.08u ps=2.08u
XMrarm_clear_y4 rc4 ry4 vss vss sg13_lv_nmos w=0.7u l=0.13u ng=1 ad=0.238p as=0.238p pd=2.08u ps=2.08u
XMrarm_leak4 rarm4 vdd vss vss sg13_lv_nmos w=0.15u l=4u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
Cw_rarm4 rarm4 vss 0.5f
XMrtn4_4 rx4 code4 rcap4_4 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XMrtp4_4 rx4 code4_b rcap4_4 vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XMrcap4_4 vss rcap4_4 vss vss sg13_lv_nmos w=2.15u l=0.5u ng=1 ad=0.731p as=0.731p pd=4.98u ps=4.98u m=3
XMrtn3_4 rx4 code3 rcap3_4 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMrtp3_4 rx4 code3_b rcap3_4 vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMrcap3_4 vss rcap3_4 vss vss sg13_lv_nmos w=2.15u l=0.5u ng=1 ad=0.731p as=0.731p pd=4.98u ps=4.98u
XMrtn2_4 rx4 code2 rcap2_4 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMrtp2_4 rx4 code2_b rcap2_4 vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMrcap2_4 vss rcap2_4 vss vss sg13_lv_nmos w=2.15u l=0.5u ng=1 ad=0.731p as=0.731p pd=4.98u ps=4.98u

* rising line, stage 5
XMrsw5 rx5 ry4 rq5 vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMrsink5 rq5 nstarve vss vss sg13_lv_nmos w=16u l=0.5u ng=1 ad=5.44p as=5.44p pd=32.68u ps=32.68u
XMrregen5 rq5 ry5 rg5 vss sg13_lv_nmos w=0.7u l=0.13u ng=1 ad=0.238p as=0.238p pd=2.08u ps=2.08u
XMrregen_arm5 rg5 rarm5 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMrkick5 rx5 rarm5 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XMrpre5 rh5 ry4 vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XMrpre_y5 rx5 ry5 rh5 vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XMrleak5 rx5 vss vdd vdd sg13_lv_pmos w=0.15u l=4u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMry5_p ry5 rx5 vdd vdd sg13_lv_pmos w=3.5u l=0.13u ng=1 ad=1.19p as=1.19p pd=7.68u ps=7.68u
XMry5_n ry5 rx5 vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u
Cw_rx5 rx5 vss 1f
Cw_ry5 ry5 vss 0.5f
XMryd5_1_p ryd5_1 ry5 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMryd5_1_n ryd5_1 ry5 vss vss sg13_lv_nmos w=0.25u l=0.13u ng=1 ad=0.085p as=0.085p pd=1.18u ps=1.18u
XMryd5_p ryd5 ryd5_1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMryd5_n ryd5 ryd5_1 vss vss sg13_lv_nmos w=0.25u l=0.13u ng=1 ad=0.085p as=0.085p pd=1.18u ps=1.18u
Cw_ryd5_1 ryd5_1 vss 0.5f
Cw_ryd5 ryd5 vss 0.5f
XMrarm_set5 ra5 ry4 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMrarm_next5 ra5 ry6 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMrarm_set_y5 rarm5 ryd5 ra5 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMrarm_clear5 rarm5 ry6 rc5 vss sg13_lv_nmos w=0.7u l=0.13u ng=1 ad=0.238p as=0.238p pd=2.08u ps=2.08u
XMrarm_clear_y5 rc5 ry5 vss vss sg13_lv_nmos w=0.7u l=0.13u ng=1 ad=0.238p as=0.238p pd=2.08u ps=2.08u
XMrarm_leak5 rarm5 vdd vss vss sg13_lv_nmos w=0.15u l=4u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
Cw_rarm5 rarm5 vss 0.5f
XMrtn4_5 rx5 code4 rcap4_5 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMrtp4_5 rx5 code4_b rcap4_5 vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMrcap4_5 vss rcap4_5 vss vss sg13_lv_nmos w=2.15u l=0.5u ng=1 ad=0.731p as=0.731p pd=4.98u ps=4.98u m=2
XMrtn3_5 rx5 code3 rcap3_5 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMrtp3_5 rx5 code3_b rcap3_5 vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMrcap3_5 vss rcap3_5 vss vss sg13_lv_nmos w=2.15u l=0.5u ng=1 ad=0.731p as=0.731p pd=4.98u ps=4.98u m=2
XMrtn1_5 rx5 code1 rcap1_5 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMrtp1_5 rx5 code1_b rcap1_5 vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMrcap1_5 vss rcap1_5 vss vss sg13_lv_nmos w=2.15u l=0.5u ng=1 ad=0.731p as=0.731p pd=4.98u ps=4.98u

* rising line, stage 6
XMrsw6 rx6 ry5 rq6 vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMrsink6 rq6 nstarve vss vss sg13_lv_nmos w=16u l=0.5u ng=1 ad=5.44p as=5.44p pd=32.68u ps=32.68u
XMrregen6 rq6 ry6 rg6 vss sg13_lv_nmos w=0.7u l=0.13u ng=1 ad=0.238p as=0.238p pd=2.08u ps=2.08u
XMrregen_arm6 rg6 rarm6 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMrkick6 rx6 rarm6 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XMrpre6 rh6 ry5 vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XMrpre_y6 rx6 ry6 rh6 vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XMrleak6 rx6 vss vdd vdd sg13_lv_pmos w=0.15u l=4u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMry6_p ry6 rx6 vdd vdd sg13_lv_pmos w=3.5u l=0.13u ng=1 ad=1.19p as=1.19p pd=7.68u ps=7.68u
XMry6_n ry6 rx6 vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u
Cw_rx6 rx6 vss 1f
Cw_ry6 ry6 vss 0.5f
XMryd6_1_p ryd6_1 ry6 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMryd6_1_n ryd6_1 ry6 vss vss sg13_lv_nmos w=0.25u l=0.13u ng=1 ad=0.085p as=0.085p pd=1.18u ps=1.18u
XMryd6_p ryd6 ryd6_1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMryd6_n ryd6 ryd6_1 vss vss sg13_lv_nmos w=0.25u l=0.13u ng=1 ad=0.085p as=0.085p pd=1.18u ps=1.18u
Cw_ryd6_1 ryd6_1 vss 0.5f
Cw_ryd6 ryd6 vss 0.5f
XMrarm_set6 ra6 ry5 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMrarm_next6 ra6 rd4 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMrarm_set_y6 rarm6 ryd6 ra6 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMrarm_clear6 rarm6 rd4 rc6 vss sg13_lv_nmos w=0.7u l=0.13u ng=1 ad=0.238p as=0.238p pd=2.08u ps=2.08u
XMrarm_clear_y6 rc6 ry6 vss vss sg13_lv_nmos w=0.7u l=0.13u ng=1 ad=0.238p as=0.238p pd=2.08u ps=2.08u
XMrarm_leak6 rarm6 vdd vss vss sg13_lv_nmos w=0.15u l=4u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
Cw_rarm6 rarm6 vss 0.5f
* drives the output latch
XMrz6_p rz6 ry6 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XMrz6_n rz6 ry6 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
Cw_rz6 rz6 vss 0.5f
XMrtn4_6 rx6 code4 rcap4_6 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMrtp4_6 rx6 code4_b rcap4_6 vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMrcap4_6 vss rcap4_6 vss vss sg13_lv_nmos w=2.15u l=0.5u ng=1 ad=0.731p as=0.731p pd=4.98u ps=4.98u m=2
XMrtn3_6 rx6 code3 rcap3_6 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMrtp3_6 rx6 code3_b rcap3_6 vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMrcap3_6 vss rcap3_6 vss vss sg13_lv_nmos w=2.15u l=0.5u ng=1 ad=0.731p as=0.731p pd=4.98u ps=4.98u m=2
XMrtn1_6 rx6 code1 rcap1_6 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMrtp1_6 rx6 code1_b rcap1_6 vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMrcap1_6 vss rcap1_6 vss vss sg13_lv_nmos w=2.15u l=0.5u ng=1 ad=0.731p as=0.731p pd=4.98u ps=4.98u
XMrtn0_6 rx6 code0 rcap0_6 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMrtp0_6 rx6 code0_b rcap0_6 vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMrcap0_6 vss rcap0_6 vss vss sg13_lv_nmos w=2.15u l=0.5u ng=1 ad=0.731p as=0.731p pd=4.98u ps=4.98u

* falling line, stage 1
XMfsw1 fx1 in_f fq1 vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMfsink1 fq1 nstarve vss vss sg13_lv_nmos w=16u l=0.5u ng=1 ad=5.44p as=5.44p pd=32.68u ps=32.68u
XMfregen1 fq1 fy1 fg1 vss sg13_lv_nmos w=0.7u l=0.13u ng=1 ad=0.238p as=0.238p pd=2.08u ps=2.08u
XMfregen_arm1 fg1 farm1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMfkick1 fx1 farm1 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XMfpre1 fh1 in_f vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XMfpre_y1 fx1 fy1 fh1 vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XMfleak1 fx1 vss vdd vdd sg13_lv_pmos w=0.15u l=4u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMfy1_p fy1 fx1 vdd vdd sg13_lv_pmos w=3.5u l=0.13u ng=1 ad=1.19p as=1.19p pd=7.68u ps=7.68u
XMfy1_n fy1 fx1 vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u
Cw_fx1 fx1 vss 1f
Cw_fy1 fy1 vss 0.5f
XMfyd1_1_p fyd1_1 fy1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMfyd1_1_n fyd1_1 fy1 vss vss sg13_lv_nmos w=0.25u l=0.13u ng=1 ad=0.085p as=0.085p pd=1.18u ps=1.18u
XMfyd1_p fyd1 fyd1_1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMfyd1_n fyd1 fyd1_1 vss vss sg13_lv_nmos w=0.25u l=0.13u ng=1 ad=0.085p as=0.085p pd=1.18u ps=1.18u
Cw_fyd1_1 fyd1_1 vss 0.5f
Cw_fyd1 fyd1 vss 0.5f
XMfseen_set fseen in_f vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMfseen_clear fseen fy1 fsc vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMfseen_clear_in fsc in_f vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMfseen_leak fseen vdd vss vss sg13_lv_nmos w=0.15u l=4u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMfseenb_p fseenb fseen vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMfseenb_n fseenb fseen vss vss sg13_lv_nmos w=0.25u l=0.13u ng=1 ad=0.085p as=0.085p pd=1.18u ps=1.18u
Cw_fseen fseen vss 0.5f
Cw_fseenb fseenb vss 0.5f
XMfarm_set1 fa1 fseenb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMfarm_set_y1 farm1 fyd1 fa1 vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMfarm_clear1 farm1 fy2 fc1 vss sg13_lv_nmos w=0.7u l=0.13u ng=1 ad=0.238p as=0.238p pd=2.08u ps=2.08u
XMfarm_clear_y1 fc1 fy1 vss vss sg13_lv_nmos w=0.7u l=0.13u ng=1 ad=0.238p as=0.238p pd=2.08u ps=2.08u
XMfarm_leak1 farm1 vdd vss vss sg13_lv_nmos w=0.15u l=4u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
Cw_farm1 farm1 vss 0.5f
XMftn4_1 fx1 code4 fcap4_1 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XMftp4_1 fx1 code4_b fcap4_1 vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XMfcap4_1 vss fcap4_1 vss vss sg13_lv_nmos w=2.15u l=0.5u ng=1 ad=0.731p as=0.731p pd=4.98u ps=4.98u m=3
XMftn3_1 fx1 code3 fcap3_1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMftp3_1 fx1 code3_b fcap3_1 vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMfcap3_1 vss fcap3_1 vss vss sg13_lv_nmos w=2.15u l=0.5u ng=1 ad=0.731p as=0.731p pd=4.98u ps=4.98u
XMftn2_1 fx1 code2 fcap2_1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMftp2_1 fx1 code2_b fcap2_1 vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMfcap2_1 vss fcap2_1 vss vss sg13_lv_nmos w=2.15u l=0.5u ng=1 ad=0.731p as=0.731p pd=4.98u ps=4.98u

* falling line, stage 2
XMfsw2 fx2 fy1 fq2 vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMfsink2 fq2 nstarve vss vss sg13_lv_nmos w=16u l=0.5u ng=1 ad=5.44p as=5.44p pd=32.68u ps=32.68u
XMfregen2 fq2 fy2 fg2 vss sg13_lv_nmos w=0.7u l=0.13u ng=1 ad=0.238p as=0.238p pd=2.08u ps=2.08u
XMfregen_arm2 fg2 farm2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMfkick2 fx2 farm2 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XMfpre2 fh2 fy1 vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XMfpre_y2 fx2 fy2 fh2 vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XMfleak2 fx2 vss vdd vdd sg13_lv_pmos w=0.15u l=4u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMfy2_p fy2 fx2 vdd vdd sg13_lv_pmos w=3.5u l=0.13u ng=1 ad=1.19p as=1.19p pd=7.68u ps=7.68u
XMfy2_n fy2 fx2 vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u
Cw_fx2 fx2 vss 1f
Cw_fy2 fy2 vss 0.5f
XMfyd2_1_p fyd2_1 fy2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMfyd2_1_n fyd2_1 fy2 vss vss sg13_lv_nmos w=0.25u l=0.13u ng=1 ad=0.085p as=0.085p pd=1.18u ps=1.18u
XMfyd2_p fyd2 fyd2_1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMfyd2_n fyd2 fyd2_1 vss vss sg13_lv_nmos w=0.25u l=0.13u ng=1 ad=0.085p as=0.085p pd=1.18u ps=1.18u
Cw_fyd2_1 fyd2_1 vss 0.5f
Cw_fyd2 fyd2 vss 0.5f
XMfarm_set2 fa2 fy1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMfarm_next2 fa2 fy3 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMfarm_set_y2 farm2 fyd2 fa2 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMfarm_clear2 farm2 fy3 fc2 vss sg13_lv_nmos w=0.7u l=0.13u ng=1 ad=0.238p as=0.238p pd=2.08u ps=2.08u
XMfarm_clear_y2 fc2 fy2 vss vss sg13_lv_nmos w=0.7u l=0.13u ng=1 ad=0.238p as=0.238p pd=2.08u ps=2.08u
XMfarm_leak2 farm2 vdd vss vss sg13_lv_nmos w=0.15u l=4u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
Cw_farm2 farm2 vss 0.5f
XMftn4_2 fx2 code4 fcap4_2 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XMftp4_2 fx2 code4_b fcap4_2 vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XMfcap4_2 vss fcap4_2 vss vss sg13_lv_nmos w=2.15u l=0.5u ng=1 ad=0.731p as=0.731p pd=4.98u ps=4.98u m=3
XMftn3_2 fx2 code3 fcap3_2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMftp3_2 fx2 code3_b fcap3_2 vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMfcap3_2 vss fcap3_2 vss vss sg13_lv_nmos w=2.15u l=0.5u ng=1 ad=0.731p as=0.731p pd=4.98u ps=4.98u
XMftn2_2 fx2 code2 fcap2_2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMftp2_2 fx2 code2_b fcap2_2 vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMfcap2_2 vss fcap2_2 vss vss sg13_lv_nmos w=2.15u l=0.5u ng=1 ad=0.731p as=0.731p pd=4.98u ps=4.98u

* falling line, stage 3
XMfsw3 fx3 fy2 fq3 vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMfsink3 fq3 nstarve vss vss sg13_lv_nmos w=16u l=0.5u ng=1 ad=5.44p as=5.44p pd=32.68u ps=32.68u
XMfregen3 fq3 fy3 fg3 vss sg13_lv_nmos w=0.7u l=0.13u ng=1 ad=0.238p as=0.238p pd=2.08u ps=2.08u
XMfregen_arm3 fg3 farm3 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMfkick3 fx3 farm3 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XMfpre3 fh3 fy2 vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XMfpre_y3 fx3 fy3 fh3 vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XMfleak3 fx3 vss vdd vdd sg13_lv_pmos w=0.15u l=4u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMfy3_p fy3 fx3 vdd vdd sg13_lv_pmos w=3.5u l=0.13u ng=1 ad=1.19p as=1.19p pd=7.68u ps=7.68u
XMfy3_n fy3 fx3 vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u
Cw_fx3 fx3 vss 1f
Cw_fy3 fy3 vss 0.5f
XMfyd3_1_p fyd3_1 fy3 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMfyd3_1_n fyd3_1 fy3 vss vss sg13_lv_nmos w=0.25u l=0.13u ng=1 ad=0.085p as=0.085p pd=1.18u ps=1.18u
XMfyd3_p fyd3 fyd3_1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMfyd3_n fyd3 fyd3_1 vss vss sg13_lv_nmos w=0.25u l=0.13u ng=1 ad=0.085p as=0.085p pd=1.18u ps=1.18u
Cw_fyd3_1 fyd3_1 vss 0.5f
Cw_fyd3 fyd3 vss 0.5f
XMfarm_set3 fa3 fy2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMfarm_next3 fa3 fy4 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMfarm_set_y3 farm3 fyd3 fa3 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMfarm_clear3 farm3 fy4 fc3 vss sg13_lv_nmos w=0.7u l=0.13u ng=1 ad=0.238p as=0.238p pd=2.08u ps=2.08u
XMfarm_clear_y3 fc3 fy3 vss vss sg13_lv_nmos w=0.7u l=0.13u ng=1 ad=0.238p as=0.238p pd=2.08u ps=2.08u
XMfarm_leak3 farm3 vdd vss vss sg13_lv_nmos w=0.15u l=4u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
Cw_farm3 farm3 vss 0.5f
XMftn4_3 fx3 code4 fcap4_3 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XMftp4_3 fx3 code4_b fcap4_3 vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XMfcap4_3 vss fcap4_3 vss vss sg13_lv_nmos w=2.15u l=0.5u ng=1 ad=0.731p as=0.731p pd=4.98u ps=4.98u m=3
XMftn3_3 fx3 code3 fcap3_3 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMftp3_3 fx3 code3_b fcap3_3 vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMfcap3_3 vss fcap3_3 vss vss sg13_lv_nmos w=2.15u l=0.5u ng=1 ad=0.731p as=0.731p pd=4.98u ps=4.98u
XMftn2_3 fx3 code2 fcap2_3 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMftp2_3 fx3 code2_b fcap2_3 vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMfcap2_3 vss fcap2_3 vss vss sg13_lv_nmos w=2.15u l=0.5u ng=1 ad=0.731p as=0.731p pd=4.98u ps=4.98u

* falling line, stage 4
XMfsw4 fx4 fy3 fq4 vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMfsink4 fq4 nstarve vss vss sg13_lv_nmos w=16u l=0.5u ng=1 ad=5.44p as=5.44p pd=32.68u ps=32.68u
XMfregen4 fq4 fy4 fg4 vss sg13_lv_nmos w=0.7u l=0.13u ng=1 ad=0.238p as=0.238p pd=2.08u ps=2.08u
XMfregen_arm4 fg4 farm4 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMfkick4 fx4 farm4 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XMfpre4 fh4 fy3 vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XMfpre_y4 fx4 fy4 fh4 vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XMfleak4 fx4 vss vdd vdd sg13_lv_pmos w=0.15u l=4u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMfy4_p fy4 fx4 vdd vdd sg13_lv_pmos w=3.5u l=0.13u ng=1 ad=1.19p as=1.19p pd=7.68u ps=7.68u
XMfy4_n fy4 fx4 vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u
Cw_fx4 fx4 vss 1f
Cw_fy4 fy4 vss 0.5f
XMfyd4_1_p fyd4_1 fy4 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMfyd4_1_n fyd4_1 fy4 vss vss sg13_lv_nmos w=0.25u l=0.13u ng=1 ad=0.085p as=0.085p pd=1.18u ps=1.18u
XMfyd4_p fyd4 fyd4_1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMfyd4_n fyd4 fyd4_1 vss vss sg13_lv_nmos w=0.25u l=0.13u ng=1 ad=0.085p as=0.085p pd=1.18u ps=1.18u
Cw_fyd4_1 fyd4_1 vss 0.5f
Cw_fyd4 fyd4 vss 0.5f
XMfarm_set4 fa4 fy3 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMfarm_next4 fa4 fy5 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMfarm_set_y4 farm4 fyd4 fa4 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMfarm_clear4 farm4 fy5 fc4 vss sg13_lv_nmos w=0.7u l=0.13u ng=1 ad=0.238p as=0.238p pd=2.08u ps=2.08u
XMfarm_clear_y4 fc4 fy4 vss vss sg13_lv_nmos w=0.7u l=0.13u ng=1 ad=0.238p as=0.238p pd=2.08u ps=2.08u
XMfarm_leak4 farm4 vdd vss vss sg13_lv_nmos w=0.15u l=4u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
Cw_farm4 farm4 vss 0.5f
XMftn4_4 fx4 code4 fcap4_4 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XMftp4_4 fx4 code4_b fcap4_4 vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XMfcap4_4 vss fcap4_4 vss vss sg13_lv_nmos w=2.15u l=0.5u ng=1 ad=0.731p as=0.731p pd=4.98u ps=4.98u m=3
XMftn3_4 fx4 code3 fcap3_4 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMftp3_4 fx4 code3_b fcap3_4 vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMfcap3_4 vss fcap3_4 vss vss sg13_lv_nmos w=2.15u l=0.5u ng=1 ad=0.731p as=0.731p pd=4.98u ps=4.98u
XMftn2_4 fx4 code2 fcap2_4 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMftp2_4 fx4 code2_b fcap2_4 vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMfcap2_4 vss fcap2_4 vss vss sg13_lv_nmos w=2.15u l=0.5u ng=1 ad=0.731p as=0.731p pd=4.98u ps=4.98u

* falling line, stage 5
XMfsw5 fx5 fy4 fq5 vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMfsink5 fq5 nstarve vss vss sg13_lv_nmos w=16u l=0.5u ng=1 ad=5.44p as=5.44p pd=32.68u ps=32.68u
XMfregen5 fq5 fy5 fg5 vss sg13_lv_nmos w=0.7u l=0.13u ng=1 ad=0.238p as=0.238p pd=2.08u ps=2.08u
XMfregen_arm5 fg5 farm5 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMfkick5 fx5 farm5 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XMfpre5 fh5 fy4 vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XMfpre_y5 fx5 fy5 fh5 vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XMfleak5 fx5 vss vdd vdd sg13_lv_pmos w=0.15u l=4u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMfy5_p fy5 fx5 vdd vdd sg13_lv_pmos w=3.5u l=0.13u ng=1 ad=1.19p as=1.19p pd=7.68u ps=7.68u
XMfy5_n fy5 fx5 vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u
Cw_fx5 fx5 vss 1f
Cw_fy5 fy5 vss 0.5f
XMfyd5_1_p fyd5_1 fy5 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMfyd5_1_n fyd5_1 fy5 vss vss sg13_lv_nmos w=0.25u l=0.13u ng=1 ad=0.085p as=0.085p pd=1.18u ps=1.18u
XMfyd5_p fyd5 fyd5_1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMfyd5_n fyd5 fyd5_1 vss vss sg13_lv_nmos w=0.25u l=0.13u ng=1 ad=0.085p as=0.085p pd=1.18u ps=1.18u
Cw_fyd5_1 fyd5_1 vss 0.5f
Cw_fyd5 fyd5 vss 0.5f
XMfarm_set5 fa5 fy4 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMfarm_next5 fa5 fy6 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMfarm_set_y5 farm5 fyd5 fa5 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMfarm_clear5 farm5 fy6 fc5 vss sg13_lv_nmos w=0.7u l=0.13u ng=1 ad=0.238p as=0.238p pd=2.08u ps=2.08u
XMfarm_clear_y5 fc5 fy5 vss vss sg13_lv_nmos w=0.7u l=0.13u ng=1 ad=0.238p as=0.238p pd=2.08u ps=2.08u
XMfarm_leak5 farm5 vdd vss vss sg13_lv_nmos w=0.15u l=4u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
Cw_farm5 farm5 vss 0.5f
XMftn4_5 fx5 code4 fcap4_5 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMftp4_5 fx5 code4_b fcap4_5 vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMfcap4_5 vss fcap4_5 vss vss sg13_lv_nmos w=2.15u l=0.5u ng=1 ad=0.731p as=0.731p pd=4.98u ps=4.98u m=2
XMftn3_5 fx5 code3 fcap3_5 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMftp3_5 fx5 code3_b fcap3_5 vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMfcap3_5 vss fcap3_5 vss vss sg13_lv_nmos w=2.15u l=0.5u ng=1 ad=0.731p as=0.731p pd=4.98u ps=4.98u m=2
XMftn1_5 fx5 code1 fcap1_5 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMftp1_5 fx5 code1_b fcap1_5 vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMfcap1_5 vss fcap1_5 vss vss sg13_lv_nmos w=2.15u l=0.5u ng=1 ad=0.731p as=0.731p pd=4.98u ps=4.98u

* falling line, stage 6
XMfsw6 fx6 fy5 fq6 vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMfsink6 fq6 nstarve vss vss sg13_lv_nmos w=16u l=0.5u ng=1 ad=5.44p as=5.44p pd=32.68u ps=32.68u
XMfregen6 fq6 fy6 fg6 vss sg13_lv_nmos w=0.7u l=0.13u ng=1 ad=0.238p as=0.238p pd=2.08u ps=2.08u
XMfregen_arm6 fg6 farm6 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMfkick6 fx6 farm6 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XMfpre6 fh6 fy5 vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XMfpre_y6 fx6 fy6 fh6 vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XMfleak6 fx6 vss vdd vdd sg13_lv_pmos w=0.15u l=4u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMfy6_p fy6 fx6 vdd vdd sg13_lv_pmos w=3.5u l=0.13u ng=1 ad=1.19p as=1.19p pd=7.68u ps=7.68u
XMfy6_n fy6 fx6 vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u
Cw_fx6 fx6 vss 1f
Cw_fy6 fy6 vss 0.5f
XMfyd6_1_p fyd6_1 fy6 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMfyd6_1_n fyd6_1 fy6 vss vss sg13_lv_nmos w=0.25u l=0.13u ng=1 ad=0.085p as=0.085p pd=1.18u ps=1.18u
XMfyd6_p fyd6 fyd6_1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMfyd6_n fyd6 fyd6_1 vss vss sg13_lv_nmos w=0.25u l=0.13u ng=1 ad=0.085p as=0.085p pd=1.18u ps=1.18u
Cw_fyd6_1 fyd6_1 vss 0.5f
Cw_fyd6 fyd6 vss 0.5f
XMfarm_set6 fa6 fy5 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMfarm_next6 fa6 fd4 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMfarm_set_y6 farm6 fyd6 fa6 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMfarm_clear6 farm6 fd4 fc6 vss sg13_lv_nmos w=0.7u l=0.13u ng=1 ad=0.238p as=0.238p pd=2.08u ps=2.08u
XMfarm_clear_y6 fc6 fy6 vss vss sg13_lv_nmos w=0.7u l=0.13u ng=1 ad=0.238p as=0.238p pd=2.08u ps=2.08u
XMfarm_leak6 farm6 vdd vss vss sg13_lv_nmos w=0.15u l=4u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
Cw_farm6 farm6 vss 0.5f
* matches the rising line's load
XMfz6_p fz6 fy6 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XMfz6_n fz6 fy6 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
Cw_fz6 fz6 vss 0.5f
XMftn4_6 fx6 code4 fcap4_6 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMftp4_6 fx6 code4_b fcap4_6 vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMfcap4_6 vss fcap4_6 vss vss sg13_lv_nmos w=2.15u l=0.5u ng=1 ad=0.731p as=0.731p pd=4.98u ps=4.98u m=2
XMftn3_6 fx6 code3 fcap3_6 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMftp3_6 fx6 code3_b fcap3_6 vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMfcap3_6 vss fcap3_6 vss vss sg13_lv_nmos w=2.15u l=0.5u ng=1 ad=0.731p as=0.731p pd=4.98u ps=4.98u m=2
XMftn1_6 fx6 code1 fcap1_6 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMftp1_6 fx6 code1_b fcap1_6 vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMfcap1_6 vss fcap1_6 vss vss sg13_lv_nmos w=2.15u l=0.5u ng=1 ad=0.731p as=0.731p pd=4.98u ps=4.98u
XMftn0_6 fx6 code0 fcap0_6 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMftp0_6 fx6 code0_b fcap0_6 vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMfcap0_6 vss fcap0_6 vss vss sg13_lv_nmos w=2.15u l=0.5u ng=1 ad=0.731p as=0.731p pd=4.98u ps=4.98u

* self-timed pulses of the last stages and their acknowledge
* Four gates after the last stage fires, its pulse ends and the stage is released, so the
* output latch never sees both lines at once.
XMrd1_p rd1 ry6 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMrd1_n rd1 ry6 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
Cw_rd1 rd1 vss 0.5f
XMrd2_p rd2 rd1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMrd2_n rd2 rd1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
Cw_rd2 rd2 vss 0.5f
XMrd3_p rd3 rd2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMrd3_n rd3 rd2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
Cw_rd3 rd3 vss 0.5f
XMrd4_p rd4 rd3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMrd4_n rd4 rd3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
Cw_rd4 rd4 vss 0.5f
XMfd1_p fd1 fy6 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMfd1_n fd1 fy6 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
Cw_fd1 fd1 vss 0.5f
XMfd2_p fd2 fd1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMfd2_n fd2 fd1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
Cw_fd2 fd2 vss 0.5f
XMfd3_p fd3 fd2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMfd3_n fd3 fd2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
Cw_fd3 fd3 vss 0.5f
XMfd4_p fd4 fd3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMfd4_n fd4 fd3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
Cw_fd4 fd4 vss 0.5f

* output latch, set by the rising line and reset by the falling line
* twice the reset stack, for equal edges
XMset d rz6 d_set vdd sg13_lv_pmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XMset_end d_set rd4 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XMreset d fy6 d_reset vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMreset_end d_reset fd3 vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
* weak keeper
XMkeep_in_p d_b d vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMkeep_in_n d_b d vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMkeep_back_p d d_b vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMkeep_back_n d d_b vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
Cw_d d vss 1f
Cw_d_b d_b vss 0.5f

* phase splitter
XMsplit_p p d vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XMsplit_n p d vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
* pass gate matches the inverter delay
XMpass_n d vdd pb vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XMpass_p d vss pb vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
* weak cross-coupled pair
XMlock1_p p pb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMlock1_n p pb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMlock2_p pb p vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMlock2_n pb p vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
Cw_p p vss 1f
Cw_pb pb vss 1f

* outputs
XMout_p delayed p vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMout_n delayed p vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMoutb_p delayed_b pb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMoutb_n delayed_b pb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Cw_delayed delayed vss 2f
Cw_delayed_b delayed_b vss 2f
.ends
