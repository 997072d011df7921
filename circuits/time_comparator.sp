* time_comparator: precharged latch, first rising input pulls its side low
.subckt time_comparator sig ref en q qb vdd vss

* sides precharged and equalised while en is low
* The equalizer clears the last decision, which otherwise left up to 35 mV between the sides and biased the next one.
* The trim outputs stay high for about 300 ps after en falls at slow, and while they do the
* loser's side is held near 0.3 V through its input device, its cross device and the tail hold.
* The sides then have under 200 ps to reach VDD before the next enable: at 1.5 um they were still
* 23 mV apart there at slow on the drawn core, with the sign of the last decision, and the
* thresholds after a 1 and after a 0 came 10 mV apart. At 4 um, with a 2 um equalizer, they
* meet within 0.2 mV.
XMpre_s side_sig en vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.68p as=1.36p pd=4.68u ps=9.36u
XMpre_r side_ref en vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.68p as=1.36p pd=4.68u ps=9.36u
XMeq side_sig en side_ref vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* The feet and the tail float behind off devices once en falls, and the last winner's foot is
* left lower. At the next enable the cross pair coupled that into the sides, about 24 mV with
* the sign of the last decision at slow, so the tail is held at ground while en is low, and the
* feet with it through the cross pair, whose gates the precharge holds high; that also makes
* the feet equal. Held at VDD instead, feet and tail swung down at every enable and pulled both
* sides to about 0.7 V, where the pair regenerates slowly at slow. The tail device must clear
* them within about 250 ps of the trim outputs falling, or their level at the next enable
* follows the last decisions; while the trim outputs are still on it pulls the sides down part
* way, which the retime flops no longer see.
XMen_p en_b en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMen_n en_b en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMpre_t tail en_b vss vss sg13_lv_nmos w=3u l=0.13u ng=2 ad=0.51p as=1.02p pd=3.68u ps=7.36u

* cross-coupled pair
* 4 um PMOS: with both inputs high the sides sit near 0.5 V at the slow corner, where the NMOS
* pair is near threshold, and the PMOS pair must finish the decision. At 6 um it also loaded the
* sides more than it helped, and the pair resolved 1 ps about 4 ps later at slow.
* wide NMOS for regeneration gain at mid-rail
* The pair and input devices have two fingers on a shared drain, which keeps the side and foot nodes light.
XMp_s side_sig side_ref vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.68p as=1.36p pd=4.68u ps=9.36u
XMn_s foot_sig side_ref tail vss sg13_lv_nmos w=12u l=0.13u ng=2 ad=2.04p as=4.08p pd=12.68u ps=25.36u
XMp_r side_ref side_sig vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.68p as=1.36p pd=4.68u ps=9.36u
XMn_r foot_ref side_sig tail vss sg13_lv_nmos w=12u l=0.13u ng=2 ad=2.04p as=4.08p pd=12.68u ps=25.36u

* input pair and tail
* inputs sit on top, so the first edge only has to discharge its own side
* 6 um, so that once both inputs are high they degenerate the cross pair less: against 3 um the
* pair resolves 1 ps about 12 ps sooner at slow with the sides' wiring.
XMin_s side_sig sig foot_sig vss sg13_lv_nmos w=6u l=0.13u ng=2 ad=1.02p as=2.04p pd=6.68u ps=13.36u
XMin_r side_ref ref foot_ref vss sg13_lv_nmos w=6u l=0.13u ng=2 ad=1.02p as=2.04p pd=6.68u ps=13.36u
XMtail tail en vss vss sg13_lv_nmos w=14u l=0.13u ng=1 ad=4.76p as=4.76p pd=28.68u ps=28.68u

* output drivers
* strong PMOS trips on the side's early fall and drives one flop D input and its wire
* A wider PMOS lifts the trip into the range where a slow near-balanced pair still sits, and both
* outputs read high; at 3 um the loser's output is low about 40 ps sooner at slow than at 4 um.
XMn_q q side_ref vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMp_q q side_ref vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 ad=0.51p as=1.02p pd=3.68u ps=7.36u
XMn_qb qb side_sig vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMp_qb qb side_sig vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 ad=0.51p as=1.02p pd=3.68u ps=7.36u
.ends time_comparator
