* strobe receiver amplifier
.subckt dqs_amp dqs_t dqs_c nbias strobe vdd vss

* tail bias filter
* The tails mirror nbias through an RC of a few nanoseconds, so their drain kicks do not reach the
* shared bias net.
XRfilter nbias nbias_local vss rhigh w=0.5u l=7.5u
XCfilter nbias_local vss cap_cmim w=10u l=10u

* true half, high when dqs_t > dqs_c
* 200 uA tail, 10x the bias diode
XMtail_t tail_t nbias_local vss vss sg13_lv_nmos w=2u l=1u ng=1 m=10 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* minimum L pair and mirror for speed
XMin_tt mirror_t dqs_t tail_t vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMin_tc amp_t dqs_c tail_t vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMload_td mirror_t mirror_t vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMload_to amp_t mirror_t vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* complement half, same sizes, inputs swapped
XMtail_c tail_c nbias_local vss vss sg13_lv_nmos w=2u l=1u ng=1 m=10 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMin_cc mirror_c dqs_c tail_c vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMin_ct amp_c dqs_t tail_c vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMload_cd mirror_c mirror_c vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMload_co amp_c mirror_c vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* restoring inverters
* trip point near the middle of the 0..1.2 V mirror output
XMrest_tp inv_t amp_t vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XMrest_tn inv_t amp_t vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMrest_cp inv_c amp_c vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XMrest_cn inv_c amp_c vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* crossing lock
* Each mirror half rises slower than it falls. The cross-coupled pair, two thirds of the
* restoring drive, pulls both crossings of inv_t and inv_c together, so that difference cancels
* in the duty cycle.
XMlock_tp inv_t inv_c vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMlock_tn inv_t inv_c vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMlock_cp inv_c inv_t vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMlock_cn inv_c inv_t vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* output and matching dummy
XMout_p strobe inv_t vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XMout_n strobe inv_t vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XMdummy_p strobe_dummy inv_c vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XMdummy_n strobe_dummy inv_c vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u

* wire loads
Cw_tail_t tail_t vss 2f
Cw_tail_c tail_c vss 2f
Cw_amp_t amp_t vss 2f
Cw_amp_c amp_c vss 2f
Cw_inv_t inv_t vss 1f
Cw_inv_c inv_c vss 1f
Cw_strobe strobe vss 3f
Cw_strobe_dummy strobe_dummy vss 1f
.ends
