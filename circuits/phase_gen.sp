* phase_gen: conversion phases of one slicer phase
.subckt phase_gen clk other top_rst_b in_en ramp_en cmp_en retime decide vdd vss

* local reference, the bias cell's beta multiplier at 20 uA
* Its current moves by less than 10% over the corners, so the starved part of the reset
* length spreads far less than the gates around it.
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
Xclk_b clk_b clk vdd vss sg13g2_inv_8
* drives the input enable's NOR, about 140 fF
Xclk_d clk_d clk_b vdd vss sg13g2_inv_16
* the ramp and comparator gates' own branch, so they open a fixed two gates after clk_b
Xclk_e clk_e clk_b vdd vss sg13g2_inv_8
Xclk_db clk_db clk_e vdd vss sg13g2_inv_16

* retime, three skewed gates behind the other phase's sampling edge
* Timed from the other phase's input switch and not from this phase's own sampling edge, so a
* slow corner stretches only these three gates and not a chain as long as the conversion.
* Each gate is skewed toward the edge that carries the timing. Its weak side gets a strong
* stack that is only on once retime is up, so the chain returns within about 150 ps at slow
* once the other phase starts tracking, and the window gates close on retime's rising edge only.
XMret_ap ret_a other vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4 ad=1.74p as=2.61p pd=13.74u ps=20.61u
XMret_an ret_a other vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMret_ao ret_a other ret_ar vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XMret_ar ret_ar retime vss vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XMret_bp ret_b ret_a vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XMret_bm ret_br arm vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMret_ba ret_b ret_a ret_br vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMret_bn ret_b ret_a vss vss sg13_lv_nmos w=8u l=0.13u ng=2 ad=1.36p as=2.72p pd=8.68u ps=17.36u
* 2 retime flop clocks, the window gates' NMOS and wiring, about 35 fF
XMretime_p retime ret_b vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4 ad=2.32p as=3.48p pd=18.32u ps=27.48u
XMretime_n retime ret_b vss vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.68p as=1.36p pd=4.68u ps=9.36u

* the other phase's sample, unskewed, for the chain's return
XMarm_p arm other vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XMarm_n arm other vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* decide, the same gates behind this phase's own sampling edge
* So decide follows retime by the strobe's half period, whatever the corner does to the gates.
XMdec_ap dec_a in_en vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4 ad=1.74p as=2.61p pd=13.74u ps=20.61u
XMdec_an dec_a in_en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMdec_ao dec_a in_en dec_ar vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XMdec_ar dec_ar decide vss vss sg13_lv_nmos w=6u l=0.13u ng=2 ad=1.02p as=2.04p pd=6.68u ps=13.36u
XMdec_bp dec_b dec_a vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMdec_bm dec_br darm vdd vdd sg13_lv_pmos w=10u l=0.13u ng=2 ad=1.7p as=3.4p pd=10.68u ps=21.36u
XMdec_ba dec_b dec_a dec_br vdd sg13_lv_pmos w=10u l=0.13u ng=2 ad=1.7p as=3.4p pd=10.68u ps=21.36u
XMdec_bn dec_b dec_a vss vss sg13_lv_nmos w=11u l=0.13u ng=2 ad=1.87p as=3.74p pd=11.68u ps=23.36u
* decision flop and the deserializer's clock pins, about 60 fF
* The return after in_en rises sets decide's low phase, which gates the deserializer's word
* loads. With 3 um on the return stack and a 6 um pull-down it took 270 ps at slow and left
* decide low for only about 220 ps (200 ps in the lane's late phase). The device on in_en stays
* at 3 um: at 6 um its kick on in_en at the tracking start raised the slicer's memory at trim
* code -63 from 1.25 to 3.75 mV at slow.
XMdecide_p decide dec_b vdd vdd sg13_lv_pmos w=24u l=0.13u ng=6 ad=3.48p as=4.06p pd=27.48u ps=32.06u
XMdecide_n decide dec_b vss vss sg13_lv_nmos w=12u l=0.13u ng=4 ad=2.04p as=3.06p pd=13.36u ps=20.04u
XMdarm_p darm in_en vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XMdarm_n darm in_en vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* top plate reset
* Each window gate opens on the clock through one PMOS and closes on retime through the NMOS
* stack, so both edges of the window are one stage from their cause. The PMOS on retime only
* holds the gate high, since the clock has already opened it.
* 4 top-plate reset PMOS, the detector resets, the gain-2 gates and wiring, about 135 fF
* 15.5 um up releases the plates 21 ps before the input enable falls at fast and 36 ps at slow,
* inside the 20 to 40 ps the order needs; 22 um down resets them 47 ps after retime at slow.
XPrst_a top_rst_b clk_b vdd vdd sg13_lv_pmos w=15.5u l=0.13u ng=4 ad=2.2475p as=3.37125p pd=17.7475u ps=26.62125u
XPrst_b top_rst_b retime vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XNrst_b top_rst_b retime rst_s vss sg13_lv_nmos w=22u l=0.13u ng=4 ad=3.19p as=4.785p pd=25.19u ps=37.785u
XNrst_a rst_s clk_b vss vss sg13_lv_nmos w=22u l=0.13u ng=4 ad=3.19p as=4.785p pd=25.19u ps=37.785u

* input enable
* It falls one stage behind top_rst_b as the clock rises. It rises once the clock has fallen and
* a starved ramp, started by the other phase's sample without any gate in between, has crossed
* one inverter. Only these two gates follow the ramp, against three in the retime chain, so the
* reset after retime stays close to the ramp's own length at every corner.
* 5 converter switch gates and their wiring stand for about 250 fF on in_en.
* about 140 uA from the reference, switched below the mirror so the switch's edge stays off
* the mirror gate
* The width sets the reset and with it the tracking: at 21.6 um the drawn core's loads give a
* reset of 123 ps and 402 ps of tracking at slow and a reset of 101 ps at fast, and the window
* that meets both is about half a micron wide, since the starved path spreads about 20 ps
* further over the corners than the retime chain.
XMlate_src late_s core_p vdd vdd sg13_lv_pmos w=21.6u l=0.5u ng=4 ad=3.132p as=4.698p pd=24.72u ps=35.24u
XMlate_sw late_p other late_s vdd sg13_lv_pmos w=6u l=0.13u ng=2 ad=1.02p as=2.04p pd=6.68u ps=13.36u
XMlate_rst late_p other vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMlate_bp late_b late_p vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMlate_bn late_b late_p vss vss sg13_lv_nmos w=8u l=0.13u ng=2 ad=1.36p as=2.72p pd=8.68u ps=17.36u
* in_en = NOR(clk_d, late_b); the late PMOS sits next to the output, since it comes last
XPin_c in_p clk_d vdd vdd sg13_lv_pmos w=60u l=0.13u ng=12 ad=8.7p as=10.15p pd=62.32u ps=72.82u
XPin_l in_en late_b in_p vdd sg13_lv_pmos w=60u l=0.13u ng=12 ad=8.7p as=10.15p pd=62.32u ps=72.82u
XNin_c in_en clk_d vss vss sg13_lv_nmos w=40u l=0.13u ng=16 ad=5.8p as=6.525p pd=45.8u ps=51.525u
XNin_l in_en late_b vss vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.68p as=1.36p pd=4.68u ps=9.36u

* ramp and comparator enables, opened one stage after the input enable
* 2 ramp steering switches, about 45 fF
XPramp_a ramp_en clk_db vdd vdd sg13_lv_pmos w=11u l=0.13u ng=2 ad=1.87p as=3.74p pd=11.68u ps=23.36u
XPramp_b ramp_en retime vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XNramp_b ramp_en retime ramp_s vss sg13_lv_nmos w=14u l=0.13u ng=4 ad=2.03p as=3.045p pd=16.03u ps=24.045u
XNramp_a ramp_s clk_db vss vss sg13_lv_nmos w=14u l=0.13u ng=4 ad=2.03p as=3.045p pd=16.03u ps=24.045u
* 2 comparators, about 40 fF, so wider than the ramp driver
XPcmp_a cmp_en clk_db vdd vdd sg13_lv_pmos w=12u l=0.13u ng=2 ad=2.04p as=4.08p pd=12.68u ps=25.36u
XPcmp_b cmp_en retime vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XNcmp_b cmp_en retime cmp_s vss sg13_lv_nmos w=20u l=0.13u ng=4 ad=2.9p as=4.35p pd=22.32u ps=33.48u
XNcmp_a cmp_s clk_db vss vss sg13_lv_nmos w=20u l=0.13u ng=4 ad=2.9p as=4.35p pd=22.32u ps=33.48u

Cw_clk_b clk_b vss 2f
Cw_clk_d clk_d vss 1f
Cw_clk_e clk_e vss 1f
Cw_clk_db clk_db vss 2f
Cw_other other vss 3f
Cw_ret_a ret_a vss 1f
Cw_ret_b ret_b vss 1f
Cw_dec_a dec_a vss 1f
Cw_dec_b dec_b vss 1f
Cw_arm arm vss 1f
Cw_darm darm vss 1f
Cw_late_p late_p vss 1f
Cw_late_s late_s vss 1f
Cw_late_b late_b vss 1f
Cw_in_p in_p vss 1f
Cw_top_rst_b top_rst_b vss 3f
Cw_in_en in_en vss 3f
Cw_ramp_en ramp_en vss 3f
Cw_cmp_en cmp_en vss 3f
Cw_retime retime vss 4f
Cw_decide decide vss 3f
.ends
