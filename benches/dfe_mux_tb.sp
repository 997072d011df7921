* dfe_mux bench: unrolled tap in data mode, forced select and loop timing

* supplies
Vdd vdd 0 {vdd}
Vload vload 0 {vdd}

* complementary strobe phases behind 50 ohm, 40 ps 10-90 edges
Vclk_e clk_e_src 0 pulse(0 {vdd} 200p 50p 50p 575p 1250p)
Rclk_e clk_e_src clk_e 50
Vclk_o clk_o_src 0 pulse({vdd} 0 200p 50p 50p 575p 1250p)
Rclk_o clk_o_src clk_o 50
Xphase_e clk_e in_o top_e in_e ramp_e cmp_e retime_e decide_e vdd 0 phase_gen
Xphase_o clk_o in_e top_o in_o ramp_o cmp_o retime_o decide_o vdd 0 phase_gen

* a twin of the even phase generator clocks the forced muxes and the probes, so the data-mode
* pair sees the clock loads of the lane
Xphase_x clk_e in_o top_x in_x ramp_x cmp_x retime_x decide_x vdd 0 phase_gen

* comparator decisions, high from cmp_en rising to cmp_en falling in the cycles set by each level
Vplus_e plus_e_level_src 0 pwl(
+ 0 {vdd} 1350p {vdd} 1400p 0 2600p 0 2650p {vdd} 5100p {vdd} 5150p 0 6350p 0 6400p {vdd}
+ 7600p {vdd} 7650p 0 8850p 0 8900p {vdd})
Rplus_e plus_e_level_src plus_e_level 50
Xplus_e plus_e cmp_e plus_e_level vdd 0 sg13g2_and2_1
Vminus_e minus_e_level_src 0 pwl(
+ 0 {vdd} 2600p {vdd} 2650p 0 6350p 0 6400p {vdd} 8850p {vdd} 8900p 0)
Rminus_e minus_e_level_src minus_e_level 50
Xminus_e minus_e cmp_e minus_e_level vdd 0 sg13g2_and2_1
Vplus_o plus_o_level_src 0 pwl(
+ 0 0 1975p 0 2025p {vdd} 4475p {vdd} 4525p 0 5725p 0 5775p {vdd} 6975p {vdd} 7025p 0
+ 8225p 0 8275p {vdd})
Rplus_o plus_o_level_src plus_o_level 50
Xplus_o plus_o cmp_o plus_o_level vdd 0 sg13g2_and2_1
Vminus_o minus_o_level_src 0 pwl(
+ 0 {vdd} 1975p {vdd} 2025p 0 4475p 0 4525p {vdd} 6975p {vdd} 7025p 0 9475p 0 9525p {vdd})
Rminus_o minus_o_level_src minus_o_level 50
Xminus_o minus_o cmp_o minus_o_level vdd 0 sg13g2_and2_1

* static force levels
Vhigh high 0 {vdd}
Vlow low 0 0

* data mode, each sel driven by the other phase's q
Xmux_ea plus_e minus_e q_oa retime_e decide_e low low q_ea vdd 0 dfe_mux
Xmux_oa plus_o minus_o q_ea retime_o decide_o low low q_oa vdd 0 dfe_mux
Xdes_ea des_ea decide_e q_ea vload vload 0 sg13g2_dfrbpq_1
Xdes_oa des_oa decide_o q_oa vload vload 0 sg13g2_dfrbpq_1

* forced plus and forced minus on the even phase
Xmux_eb plus_e minus_e q_oa retime_x decide_x low high q_eb vdd 0 dfe_mux
Xmux_ec plus_e minus_e q_oa retime_x decide_x high low q_ec vdd 0 dfe_mux

* loop probes: plus high, minus low, sel toggled 420 ps down to 75 ps before the typical decide_e edge
Vsel_probe0 sel_probe0_src 0 pwl(
+ 0 0 2390p 0 2440p {vdd} 3685p {vdd} 3735p 0 4980p 0 5030p {vdd} 6275p {vdd} 6325p 0
+ 7570p 0 7620p {vdd} 8865p {vdd} 8915p 0 10160p 0 10210p {vdd} 11455p {vdd} 11505p 0)
Rsel_probe0 sel_probe0_src sel_probe0 50
Xprobe0 high low sel_probe0 retime_x decide_x low low q_probe0 vdd 0 dfe_mux
Vsel_probe1 sel_probe1_src 0 pwl(
+ 0 0 2405p 0 2455p {vdd} 3700p {vdd} 3750p 0 4995p 0 5045p {vdd} 6290p {vdd} 6340p 0
+ 7585p 0 7635p {vdd} 8880p {vdd} 8930p 0 10175p 0 10225p {vdd} 11470p {vdd} 11520p 0)
Rsel_probe1 sel_probe1_src sel_probe1 50
Xprobe1 high low sel_probe1 retime_x decide_x low low q_probe1 vdd 0 dfe_mux
Vsel_probe2 sel_probe2_src 0 pwl(
+ 0 0 2420p 0 2470p {vdd} 3715p {vdd} 3765p 0 5010p 0 5060p {vdd} 6305p {vdd} 6355p 0
+ 7600p 0 7650p {vdd} 8895p {vdd} 8945p 0 10190p 0 10240p {vdd} 11485p {vdd} 11535p 0)
Rsel_probe2 sel_probe2_src sel_probe2 50
Xprobe2 high low sel_probe2 retime_x decide_x low low q_probe2 vdd 0 dfe_mux

* deserializer clock pins on each decide, eleven besides des_ea and des_oa
* Each flop clock pin is an inv_1-sized inverter.
Xwords_e1 words_e1 decide_e vload 0 sg13g2_inv_1
Xwords_e2 words_e2 decide_e vload 0 sg13g2_inv_1
Xwords_e3 words_e3 decide_e vload 0 sg13g2_inv_1
Xwords_e4 words_e4 decide_e vload 0 sg13g2_inv_1
Xwords_e5 words_e5 decide_e vload 0 sg13g2_inv_1
Xwords_e6 words_e6 decide_e vload 0 sg13g2_inv_1
Xwords_e7 words_e7 decide_e vload 0 sg13g2_inv_1
Xwords_e8 words_e8 decide_e vload 0 sg13g2_inv_1
Xwords_e9 words_e9 decide_e vload 0 sg13g2_inv_1
Xwords_e10 words_e10 decide_e vload 0 sg13g2_inv_1
Xwords_e11 words_e11 decide_e vload 0 sg13g2_inv_1
Xwords_o1 words_o1 decide_o vload 0 sg13g2_inv_1
Xwords_o2 words_o2 decide_o vload 0 sg13g2_inv_1
Xwords_o3 words_o3 decide_o vload 0 sg13g2_inv_1
Xwords_o4 words_o4 decide_o vload 0 sg13g2_inv_1
Xwords_o5 words_o5 decide_o vload 0 sg13g2_inv_1
Xwords_o6 words_o6 decide_o vload 0 sg13g2_inv_1
Xwords_o7 words_o7 decide_o vload 0 sg13g2_inv_1
Xwords_o8 words_o8 decide_o vload 0 sg13g2_inv_1
Xwords_o9 words_o9 decide_o vload 0 sg13g2_inv_1
Xwords_o10 words_o10 decide_o vload 0 sg13g2_inv_1
Xwords_o11 words_o11 decide_o vload 0 sg13g2_inv_1

.control
set noaskquit
tran 10p 12.7n

let supply = v(vdd)[0]
let half = supply/2

* decisions against the expected sequences
let errors = 0
let errors_q_ea = 0
let errors_q_oa = 0
let errors_q_eb = 0
let errors_q_ec = 0
compose want values 1 1 1 1 0 1 1 1
let k = 0
while k < 8
  let t_sample = 2375p + 1250p*k
  meas tran level find v(q_ea) at=$&t_sample
  let bit = level gt half
  if bit ne want[k]
    let errors = errors + 1
    let errors_q_ea = errors_q_ea + 1
  end
  let k = k + 1
end
compose want values 0 1 1 0 1 0 1 1
let k = 0
while k < 8
  let t_sample = 3000p + 1250p*k
  meas tran level find v(q_oa) at=$&t_sample
  let bit = level gt half
  if bit ne want[k]
    let errors = errors + 1
    let errors_q_oa = errors_q_oa + 1
  end
  let k = k + 1
end
compose want values 1 0 1 1 0 1 0 1
let k = 0
while k < 8
  let t_sample = 2375p + 1250p*k
  meas tran level find v(q_eb) at=$&t_sample
  let bit = level gt half
  if bit ne want[k]
    let errors = errors + 1
    let errors_q_eb = errors_q_eb + 1
  end
  let k = k + 1
end
compose want values 1 1 0 0 0 1 1 0
let k = 0
while k < 8
  let t_sample = 2375p + 1250p*k
  meas tran level find v(q_ec) at=$&t_sample
  let bit = level gt half
  if bit ne want[k]
    let errors = errors + 1
    let errors_q_ec = errors_q_ec + 1
  end
  let k = k + 1
end

* smallest sel lead still registered by decide_e
* Without a failing lead in the sweep the boundary is unknown, so the figure is voided.
let mux_setup_ps = 1000
let failed = 0
let level = 0
let k = 0
while k < 8
  let level = 1 - level
  let t_window = 2.4n + 1250p*k
  meas tran t_decide when v(decide_x)=$&half rise=1 td=$&t_window
  let t_check = t_decide + 450p
  let lead0 = t_decide - (2.835n + 1250p*k - 420p + 45p*k)
  let lead1 = lead0 - 15p
  let lead2 = lead0 - 30p
  meas tran q0 find v(q_probe0) at=$&t_check
  meas tran q1 find v(q_probe1) at=$&t_check
  meas tran q2 find v(q_probe2) at=$&t_check
  if (q0 gt half) eq level
    if lead0*1e12 lt mux_setup_ps
      let mux_setup_ps = lead0*1e12
    end
  else
    let failed = 1
  end
  if (q1 gt half) eq level
    if lead1*1e12 lt mux_setup_ps
      let mux_setup_ps = lead1*1e12
    end
  else
    let failed = 1
  end
  if (q2 gt half) eq level
    if lead2*1e12 lt mux_setup_ps
      let mux_setup_ps = lead2*1e12
    end
  else
    let failed = 1
  end
  let k = k + 1
end
if failed eq 0
  let mux_setup_ps = 1000
end

* clock-to-q of the decision flop into its lane load, both edges
meas tran t_fall_clock when v(decide_e)=$&half rise=1 td=6.4n
meas tran t_fall_q when v(q_ea)=$&half fall=1 td=$&t_fall_clock
meas tran t_rise_clock when v(decide_e)=$&half rise=1 td=7.65n
meas tran t_rise_q when v(q_ea)=$&half rise=1 td=$&t_rise_clock
let clk_to_q_ps = 1e12*max(t_fall_q - t_fall_clock, t_rise_q - t_rise_clock)

* select mux alone, sel to the decision flop input
meas tran t_sel when v(sel_probe0)=$&half rise=1 td=2.4n
meas tran t_next when v(xprobe0.next)=$&half rise=1 td=2.4n
let mux_ps = (t_next - t_sel)*1e12

* one UI, from the odd decide edge to the even one
let t_before = t_rise_clock - 900p
meas tran t_decide_o when v(decide_o)=$&half rise=1 td=$&t_before
let ui_ps = (t_rise_clock - t_decide_o)*1e12
let dfe_loop_ps = clk_to_q_ps + mux_setup_ps
let loop_slack_ps = ui_ps - dfe_loop_ps

echo "errors = $&errors"
echo "errors_even_data = $&errors_q_ea"
echo "errors_odd_data = $&errors_q_oa"
echo "errors_forced_plus = $&errors_q_eb"
echo "errors_forced_minus = $&errors_q_ec"
echo "clk_to_q_ps = $&clk_to_q_ps"
echo "mux_ps = $&mux_ps"
echo "mux_setup_ps = $&mux_setup_ps"
echo "ui_ps = $&ui_ps"
echo "dfe_loop_ps = $&dfe_loop_ps"
echo "loop_slack_ps = $&loop_slack_ps"
.endc
