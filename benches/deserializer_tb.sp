* deserializer bench

* supplies
Vdd vdd 0 {vdd}
Vsource vsource 0 {vdd}

* decide clocks 625 ps apart behind 50 ohm, 40 ps 10-90 edges
* Each is high for about 1 ns and low for about 200 ps, as the phase generator gives them at slow,
* so each stream's clock falls about 400 ps after the other's rising edge.
Vdecide_e decide_e_src 0 pulse(0 {vdd} 400p 50p 50p 950p 1250p)
Rdecide_e decide_e_src decide_e 50
Vdecide_o decide_o_src 0 pulse(0 {vdd} 1025p 50p 50p 950p 1250p)
Rdecide_o decide_o_src decide_o 50

* reset released between the first and second decide_e edges
Vrst rst_src 0 pwl(0 0 880p 0 930p {vdd})
Rrst rst_src rst_b 50

* decision flops, serial bits 0 2 4 ... on even and 1 3 5 ... on odd
Vdata_e data_e_src 0 pwl(
+ 0 {vdd} 2400p {vdd} 2450p 0 3650p 0 3700p {vdd} 7400p {vdd} 7450p 0 8650p 0 8700p {vdd}
+ 9900p {vdd} 9950p 0 11150p 0 11200p {vdd} 13650p {vdd} 13700p 0 14900p 0 14950p {vdd}
+ 16150p {vdd} 16200p 0)
Rdata_e data_e_src data_e 50
Vdata_o data_o_src 0 pwl(
+ 0 0 1775p 0 1825p {vdd} 3025p {vdd} 3075p 0 5525p 0 5575p {vdd} 6775p {vdd} 6825p 0
+ 10525p 0 10575p {vdd} 11775p {vdd} 11825p 0 14275p 0 14325p {vdd} 18025p {vdd} 18075p 0
+ 19275p 0 19325p {vdd})
Rdata_o data_o_src data_o 50
Xsource_e even decide_e data_e vsource vsource 0 sg13g2_dfrbpq_1
Xsource_o odd decide_o data_o vsource vsource 0 sg13g2_dfrbpq_1

Xdut even odd decide_e decide_o rst_b word15 word14 word13 word12 word11 word10 word9 word8 word7 word6 word5 word4 word3 word2 word1 word0 word_clk vdd 0 deserializer

* lane loads
Cload0 word0 0 10f
Cload1 word1 0 10f
Cload2 word2 0 10f
Cload3 word3 0 10f
Cload4 word4 0 10f
Cload5 word5 0 10f
Cload6 word6 0 10f
Cload7 word7 0 10f
Cload8 word8 0 10f
Cload9 word9 0 10f
Cload10 word10 0 10f
Cload11 word11 0 10f
Cload12 word12 0 10f
Cload13 word13 0 10f
Cload14 word14 0 10f
Cload15 word15 0 10f
Cload_word_clk word_clk 0 10f

.control
set noaskquit
tran 20p 22.6n

let supply = v(vdd)[0]
let half = supply/2

* words after the loads at decide_e edges 10 and 18
compose first values 1 0 1 1 0 0 1 0 1 1 1 0 0 0 1 0
compose second values 0 1 1 0 1 0 0 1 1 1 0 1 0 0 0 1
let word_errors = 0
let i = 0
while i < 16
  meas tran level_first find v(word$&i) at=12.4n
  meas tran level_second find v(word$&i) at=22.4n
  if (level_first gt half) ne first[i]
    let word_errors = word_errors + 1
  end
  if (level_second gt half) ne second[i]
    let word_errors = word_errors + 1
  end
  let i = i + 1
end

* word clock
meas tran t_word_fall when v(word_clk)=$&half fall=1 td=11n
meas tran t_word_rise when v(word_clk)=$&half rise=1 td=$&t_word_fall
meas tran t_word_next when v(word_clk)=$&half fall=1 td=$&t_word_rise
meas tran t_load_edge when v(decide_e)=$&half rise=1 td=21.2n
let word_clk_period_ps = (t_word_next - t_word_fall)*1e12
let word_clk_high_ps = (t_word_next - t_word_rise)*1e12
let word_clk_delay_ps = (t_word_next - t_load_edge)*1e12

* power over one word period
meas tran supply_current avg i(Vdd) from=12.4n to=22.4n
let power_uw = -supply_current*supply*1e6

echo "word_errors = $&word_errors"
echo "word_clk_period_ps = $&word_clk_period_ps"
echo "word_clk_high_ps = $&word_clk_high_ps"
echo "word_clk_delay_ps = $&word_clk_delay_ps"
echo "power_uw = $&power_uw"
.endc
