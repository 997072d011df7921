* phase_gen: conversion phases of one slicer phase
.subckt phase_gen clk top_rst_b in_en ramp_en cmp_en retime decide vdd vss

* clock taps
* d1 drives the hold branch, d2 and the reset gate
Xd1 d1 clk vdd vss sg13g2_inv_2
Xd2 d2 d1 vdd vss sg13g2_inv_1
* The converter's first edge and the comparator take about 760 ps after sampling, so the end of
* the window, retime and decide come about 250 ps later than the clock's falling edge would put
* them. The track time left is about 300 ps at typical, against 400 ps planned.
Xhold0 h0 d1 vdd vss sg13g2_dlygate4sd2_1
Xhold0a h0a h0 vdd vss sg13g2_inv_1
Xhold0b h1 h0a vdd vss sg13g2_inv_1
Xhold1 h2 h1 vdd vss sg13g2_inv_1
Xhold2 h3 h2 vdd vss sg13g2_inv_2

* sampling phase
* rst_n rises with clk and falls two stages after clk falls, so the top plates are released
* only after the retime edge.
Xrst_gate rst_n h3 d1 vdd vss sg13g2_nand2_2

* top plate reset
Xrst_buf0 rst_m rst_n vdd vss sg13g2_inv_2
* 8 reset PMOS gates and wiring, about 35 fF
Xrst_buf1 top_rst_b rst_m vdd vss sg13g2_inv_8

* input enable, one stage behind top_rst_b
Xin_buf0 in_a rst_n vdd vss sg13g2_inv_2
Xin_buf1 in_m in_a vdd vss sg13g2_inv_4
* 4 switch inverters and wiring, about 33 fF
Xin_buf2 in_en in_m vdd vss sg13g2_inv_8

* ramp enable, one stage behind in_en, cut by the falling clock
* 1.4x the kit nand2_2, so that it drives inv_8 in one stage
XPramp_a ramp_n in_m vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XPramp_b ramp_n d2 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XNramp_a ramp_n in_m ramp_s vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XNramp_b ramp_s d2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* 2 ramp sinks and 4 join switches, about 30 fF
Xramp_buf ramp_en ramp_n vdd vss sg13g2_inv_8

* comparator enable, up with ramp_en, down with top_rst_b
* 2x the kit nand2_2 for the heavier comparator load
XPcmp_a cmp_n in_m vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XPcmp_b cmp_n rst_n vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XNcmp_a cmp_n in_m cmp_s vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XNcmp_b cmp_s rst_n vss vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
* 2 comparator enables and 4 detector gates, about 65 fF
Xcmp_buf cmp_en cmp_n vdd vss sg13g2_inv_8

* retime
* the delay cell and five stages put the retime edge about 900 ps after the sampling edge
Xlate d2_dly d2 vdd vss sg13g2_dlygate4sd2_1
Xlate_a d2_dlya d2_dly vdd vss sg13g2_inv_1
Xlate_b d2_late d2_dlya vdd vss sg13g2_inv_1
Xret_buf0 ret_a d2_late vdd vss sg13g2_inv_1
Xret_buf1 ret_m ret_a vdd vss sg13g2_inv_1
* 2 retime flop clocks, about 12 fF
Xret_buf2 retime ret_m vdd vss sg13g2_inv_2

* decide
* Three stages more than retime, so that the retimed decisions get about 750 ps to reach the
* decision flop. The DFE loop is timed decide to decide and does not move.
Xdec_buf0 dec_a d2_late vdd vss sg13g2_inv_1
Xdec_buf1 dec_b dec_a vdd vss sg13g2_inv_1
Xdec_buf2 dec_c dec_b vdd vss sg13g2_inv_1
Xdec_buf3 dec_d dec_c vdd vss sg13g2_inv_1
Xdec_buf4 dec_m dec_d vdd vss sg13g2_inv_2
* decision flop and the deserializer's clock pins, about 55 fF
Xdec_buf5 decide dec_m vdd vss sg13g2_inv_8

Cw_d2 d2 vss 2f
Cw_rst_n rst_n vss 2f
Cw_d2_late d2_late vss 2f
Cw_in_m in_m vss 2f
Cw_top_rst_b top_rst_b vss 3f
Cw_in_en in_en vss 3f
Cw_ramp_en ramp_en vss 3f
Cw_cmp_en cmp_en vss 3f
Cw_retime retime vss 2f
Cw_decide decide vss 3f
.ends
