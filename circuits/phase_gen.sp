* phase_gen: conversion phases of one slicer phase
.subckt phase_gen clk other top_rst_b in_en ramp_en cmp_en retime decide vdd vss

* local reference, the bias cell's beta multiplier at 20 uA
* Its current moves by less than 10% over the corners, so the starved parts of the retime and
* decide delays spread far less than the gates around them.
XMcore_n core_n core_n vss vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* 4x the diode, about 120 mV across the resistor
XMcore_k core_p core_n degen vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=4
XRdegen degen vss vss rppd w=1u l=23.45u
XMcore_pd core_p core_p vdd vdd sg13_lv_pmos w=6u l=1u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
XMcore_pm core_n core_p vdd vdd sg13_lv_pmos w=6u l=1u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
* start-up, weak long pull-up
XMstart_pu start vss vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMstart_sense start core_n vss vss sg13_lv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMstart_kick core_p start core_n vss sg13_lv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* decoupling against the starved stage's gate kick
XCcore_n core_n vss cap_cmim w=10u l=10u
XCcore_p vdd core_p cap_cmim w=10u l=10u

* clock input
Xclk_b clk_b clk vdd vss sg13g2_inv_4
* light, so the retime switch sees a sharp edge
Xclk_r clk_r clk vdd vss sg13g2_inv_2
Xclk_d clk_d clk_b vdd vss sg13g2_inv_4
Xclk_db clk_db clk_d vdd vss sg13g2_inv_8

* compensated delays, falling edges starved
* 13x the diode, about 260 uA, sets the retime delay
XMret_starve ret_s core_n vss vss sg13_lv_nmos w=26u l=1u ng=1 ad=8.84p as=8.84p pd=52.68u ps=52.68u
XMret_switch ret_late clk_r ret_s vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMret_reset ret_late clk_r vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* 67 fF moves retime about 80 ps later, so a slow data-mode decision meets it
XCret_load ret_late vss cap_cmim w=6.7u l=6.7u
* 6.5x the diode sets the decide delay
XMdec_starve dec_s core_n vss vss sg13_lv_nmos w=13u l=1u ng=1 ad=4.42p as=4.42p pd=26.68u ps=26.68u
XMdec_switch dec_late clk dec_s vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XMdec_reset dec_late clk vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
* on half the current, decide stays about half a period after retime
XCdec_load dec_late vss cap_cmim w=4.1u l=4.1u

* retime and decide, one stage after their late edges
* 2 retime flop clocks and wiring, about 10 fF
Xretime retime ret_late vdd vss sg13g2_inv_4
* decision flop and the deserializer's clock pins, about 60 fF
Xdecide decide dec_late vdd vss sg13g2_inv_4

* window end, beside retime
* gates of the four window drivers, about 50 fF
Xend end ret_late vdd vss sg13g2_inv_8

* top plate reset
* Each window gate opens on the clock through one PMOS and closes on end through the NMOS
* stack, so both edges of the window are one stage from their cause.
* 4 top-plate reset PMOS and wiring, about 30 fF
XPrst_a top_rst_b clk_b vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
XPrst_b top_rst_b end vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
* stack sized so that top_rst_b falls after ramp_en and cmp_en
XNrst_a top_rst_b clk_b rst_s vss sg13_lv_nmos w=3.2u l=0.13u ng=1 ad=1.088p as=1.088p pd=7.08u ps=7.08u
XNrst_b rst_s end vss vss sg13_lv_nmos w=3.2u l=0.13u ng=1 ad=1.088p as=1.088p pd=7.08u ps=7.08u

* input enable, one stage behind top_rst_b
* in_en falls 20 to 40 ps after top_rst_b rises at every corner
XPin_a in_m clk_b vdd vdd sg13_lv_pmos w=4.8u l=0.13u ng=1 ad=1.632p as=1.632p pd=10.28u ps=10.28u
XPin_b in_m end vdd vdd sg13_lv_pmos w=4.8u l=0.13u ng=1 ad=1.632p as=1.632p pd=10.28u ps=10.28u
XNin_a in_m clk_b in_s vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XNin_b in_s end vss vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
Xin_buf in_en in_m vdd vss sg13g2_inv_8

* ramp and comparator enables, opened one stage after the input enable
* 2 ramp steering switches and their inverters, about 25 fF
XPramp_a ramp_en clk_db vdd vdd sg13_lv_pmos w=10u l=0.13u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
XPramp_b ramp_en end vdd vdd sg13_lv_pmos w=10u l=0.13u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
XNramp_a ramp_en clk_db ramp_s vss sg13_lv_nmos w=5u l=0.13u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
XNramp_b ramp_s end vss vss sg13_lv_nmos w=5u l=0.13u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
* 2 comparators and 4 detector gates, about 40 fF, so wider than the ramp driver
XPcmp_a cmp_en clk_db vdd vdd sg13_lv_pmos w=12u l=0.13u ng=1 ad=4.08p as=4.08p pd=24.68u ps=24.68u
XPcmp_b cmp_en end vdd vdd sg13_lv_pmos w=12u l=0.13u ng=1 ad=4.08p as=4.08p pd=24.68u ps=24.68u
XNcmp_a cmp_en clk_db cmp_s vss sg13_lv_nmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XNcmp_b cmp_s end vss vss sg13_lv_nmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u

Cw_clk_b clk_b vss 2f
Cw_clk_r clk_r vss 1f
Cw_clk_d clk_d vss 1f
Cw_clk_db clk_db vss 2f
Cw_ret_late ret_late vss 1f
Cw_dec_late dec_late vss 1f
Cw_end end vss 3f
Cw_in_m in_m vss 1f
Cw_top_rst_b top_rst_b vss 3f
Cw_in_en in_en vss 3f
Cw_ramp_en ramp_en vss 3f
Cw_cmp_en cmp_en vss 3f
Cw_retime retime vss 2f
Cw_decide decide vss 3f
.ends
