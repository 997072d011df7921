* deserializer: two 1:8 streams into 16-bit words
.subckt deserializer even odd decide_e decide_o rst_b word15 word14 word13 word12 word11 word10 word9 word8 word7 word6 word5 word4 word3 word2 word1 word0 word_clk vdd vss

* reset buffer
* 36 flop resets and their route, about 120 fF
Xreset reset_b rst_b vdd vss sg13g2_buf_4

* even stream, shifted on decide_e
Xeven0 even0 decide_e even reset_b vdd vss sg13g2_dfrbpq_1
Xeven1 even1 decide_e even0 reset_b vdd vss sg13g2_dfrbpq_1
Xeven2 even2 decide_e even1 reset_b vdd vss sg13g2_dfrbpq_1
Xeven3 even3 decide_e even2 reset_b vdd vss sg13g2_dfrbpq_1
Xeven4 even4 decide_e even3 reset_b vdd vss sg13g2_dfrbpq_1
Xeven5 even5 decide_e even4 reset_b vdd vss sg13g2_dfrbpq_1
Xeven6 even6 decide_e even5 reset_b vdd vss sg13g2_dfrbpq_1
Xeven7 even7 decide_e even6 reset_b vdd vss sg13g2_dfrbpq_1

* odd stream, shifted on decide_o
Xodd0 odd0 decide_o odd reset_b vdd vss sg13g2_dfrbpq_1
Xodd1 odd1 decide_o odd0 reset_b vdd vss sg13g2_dfrbpq_1
Xodd2 odd2 decide_o odd1 reset_b vdd vss sg13g2_dfrbpq_1
Xodd3 odd3 decide_o odd2 reset_b vdd vss sg13g2_dfrbpq_1
Xodd4 odd4 decide_o odd3 reset_b vdd vss sg13g2_dfrbpq_1
Xodd5 odd5 decide_o odd4 reset_b vdd vss sg13g2_dfrbpq_1
Xodd6 odd6 decide_o odd5 reset_b vdd vss sg13g2_dfrbpq_1
Xodd7 odd7 decide_o odd6 reset_b vdd vss sg13g2_dfrbpq_1

* divide by 8, Johnson count from 0000
Xcount0 count0 decide_e count3_b reset_b vdd vss sg13g2_dfrbpq_1
Xcount1 count1 decide_e count0 reset_b vdd vss sg13g2_dfrbpq_1
Xcount2 count2 decide_e count1 reset_b vdd vss sg13g2_dfrbpq_1
Xcount3 count3 decide_e count2 reset_b vdd vss sg13g2_dfrbpq_1
Xcount_fold count3_b count3 vdd vss sg13g2_inv_1

* word_clk falls on the load edge and rises four decide_e periods later
Xword_clk_inv word_clk_b count0 vdd vss sg13g2_inv_1
* lane load about 10 fF
Xword_clk_buf word_clk word_clk_b vdd vss sg13g2_buf_2

* load enables from the count
Xload_odd_decode load_odd_next count0 count3 vdd vss sg13g2_nor2_1
Xload_even_decode load_even_next count2 count3 vdd vss sg13g2_nor2b_1

* Each half of the word is clocked by the other stream's clock, 625 ps away from its own
* shift edge, so neither load races a shift. Odd bits load on the decide_e edge that leaves
* count 0000, even bits on the decide_o edge just before it.
* The gated clocks idle high so that the output flops' masters stay shut while the streams shift.
Xlatch_odd load_odd_hold load_odd_next decide_e vdd vss sg13g2_dlhq_1
* The even enable crosses from the count's clock, so it is taken by a flop on decide_o's rising
* edge. A latch closing on decide_o's falling edge raced the count: the phase generator's decide
* is low for only about 200 ps, so that edge comes about 400 ps after decide_e's rising edge.
Xhold_even load_even_hold decide_o load_even_next reset_b vdd vss sg13g2_dfrbpq_1
Xgate_odd load_odd_raw decide_e load_odd_hold vdd vss sg13g2_nand2b_1
Xgate_even load_even_raw decide_o load_even_hold vdd vss sg13g2_nand2b_1
Xgate_odd_buf load_odd load_odd_raw vdd vss sg13g2_buf_2
Xgate_even_buf load_even load_even_raw vdd vss sg13g2_buf_2

* output register, word0 earliest
Xword0 word0 load_even even7 reset_b vdd vss sg13g2_dfrbpq_1
Xword1 word1 load_odd odd7 reset_b vdd vss sg13g2_dfrbpq_1
Xword2 word2 load_even even6 reset_b vdd vss sg13g2_dfrbpq_1
Xword3 word3 load_odd odd6 reset_b vdd vss sg13g2_dfrbpq_1
Xword4 word4 load_even even5 reset_b vdd vss sg13g2_dfrbpq_1
Xword5 word5 load_odd odd5 reset_b vdd vss sg13g2_dfrbpq_1
Xword6 word6 load_even even4 reset_b vdd vss sg13g2_dfrbpq_1
Xword7 word7 load_odd odd4 reset_b vdd vss sg13g2_dfrbpq_1
Xword8 word8 load_even even3 reset_b vdd vss sg13g2_dfrbpq_1
Xword9 word9 load_odd odd3 reset_b vdd vss sg13g2_dfrbpq_1
Xword10 word10 load_even even2 reset_b vdd vss sg13g2_dfrbpq_1
Xword11 word11 load_odd odd2 reset_b vdd vss sg13g2_dfrbpq_1
Xword12 word12 load_even even1 reset_b vdd vss sg13g2_dfrbpq_1
Xword13 word13 load_odd odd1 reset_b vdd vss sg13g2_dfrbpq_1
Xword14 word14 load_even even0 reset_b vdd vss sg13g2_dfrbpq_1
Xword15 word15 load_odd odd0 reset_b vdd vss sg13g2_dfrbpq_1

Cw_load_even load_even vss 6f
Cw_load_odd load_odd vss 6f
Cw_reset_b reset_b vss 15f
Cw_word_clk word_clk vss 3f
.ends
