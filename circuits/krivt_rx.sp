* krivt_rx: one DQ bit of the read-data receiver
.subckt krivt_rx dq dqs_t dqs_c vdd vddq vss dqs_code4 dqs_code3 dqs_code2 dqs_code1 dqs_code0 ref_ep6
+ ref_ep5 ref_ep4 ref_ep3 ref_ep2 ref_ep1 ref_ep0 ref_em6 ref_em5 ref_em4 ref_em3 ref_em2
+ ref_em1 ref_em0 ref_op6 ref_op5 ref_op4 ref_op3 ref_op2 ref_op1 ref_op0 ref_om6 ref_om5
+ ref_om4 ref_om3 ref_om2 ref_om1 ref_om0 cal gain2 force1 force0 rst_b word15 word14
+ word13 word12 word11 word10 word9 word8 word7 word6 word5 word4 word3 word2 word1
+ word0 word_clk

* pad and references
Xterm dq vddq vdd vss rx_term
Xvref vddq vref vdd vss vref_gen
Xbias nbias pbias vdd vss bias

* strobe path
Xamp dqs_t dqs_c nbias strobe vdd vss dqs_amp
Xline strobe dqs_code4 dqs_code3 dqs_code2 dqs_code1 dqs_code0 nbias pbias clk_e clk_o
+ vdd vss dqs_delay
Xphase_e clk_e in_en_o top_rst_b_e in_en_e ramp_en_e cmp_en_e retime_e decide_e vdd vss phase_gen
Xphase_o clk_o in_en_e top_rst_b_o in_en_o ramp_en_o cmp_en_o retime_o decide_o vdd vss phase_gen

* speculative slicers
Xslicer_ep dq vref cal gain2 top_rst_b_e in_en_e ramp_en_e cmp_en_e nbias pbias
+ ref_ep6 ref_ep5 ref_ep4 ref_ep3 ref_ep2 ref_ep1 ref_ep0 q_ep qb_ep vdd vss slicer
Xslicer_em dq vref cal gain2 top_rst_b_e in_en_e ramp_en_e cmp_en_e nbias pbias
+ ref_em6 ref_em5 ref_em4 ref_em3 ref_em2 ref_em1 ref_em0 q_em qb_em vdd vss slicer
Xslicer_op dq vref cal gain2 top_rst_b_o in_en_o ramp_en_o cmp_en_o nbias pbias
+ ref_op6 ref_op5 ref_op4 ref_op3 ref_op2 ref_op1 ref_op0 q_op qb_op vdd vss slicer
Xslicer_om dq vref cal gain2 top_rst_b_o in_en_o ramp_en_o cmp_en_o nbias pbias
+ ref_om6 ref_om5 ref_om4 ref_om3 ref_om2 ref_om1 ref_om0 q_om qb_om vdd vss slicer

* unrolled tap, each phase selects by the other's decision
Xmux_e q_ep q_em q_o retime_e decide_e force1 force0 q_e vdd vss dfe_mux
Xmux_o q_op q_om q_e retime_o decide_o force1 force0 q_o vdd vss dfe_mux

* words
Xwords q_e q_o decide_e decide_o rst_b
+ word15 word14 word13 word12 word11 word10 word9 word8
+ word7 word6 word5 word4 word3 word2 word1 word0 word_clk vdd vss deserializer
.ends krivt_rx
