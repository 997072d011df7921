* phase_gen bench: control edges against the strobe clock

* supplies
Vdd vdd 0 {vdd}
Vload vload 0 {vdd}

* strobe clock behind 50 ohm, 40 ps 10-90 edges
Vclk clk_src 0 pulse(0 {vdd} 200p 50p 50p 575p 1250p)
Rclk clk_src clk 50

.include $ROOT/benches/phase_loads.sp

* bias and VREF for the slicer loads
Xbias nbias pbias vload 0 bias
Vvref vref_src 0 {0.7*vddq}
Rvref vref_src vref 1k
Cvref vref 0 2p

Xdut clk other top_rst_b in_en ramp_en cmp_en retime decide vdd 0 phase_gen
Xloads top_rst_b in_en ramp_en cmp_en vref nbias vload 0 phase_loads

* the other phase, a twin on the complementary clock with the same slicer loads
Vclk_o clk_o_src 0 pulse({vdd} 0 200p 50p 50p 575p 1250p)
Rclk_o clk_o_src clk_o 50
Xtwin clk_o in_en top_rst_b_o other ramp_en_o cmp_en_o retime_o decide_o vload 0 phase_gen
Xloads_o top_rst_b_o other ramp_en_o cmp_en_o vref nbias vload 0 phase_loads

* retime and decide loads: the phase's dfe_mux and the deserializer's decide_e pins
* Each flop clock pin is an inv_1-sized inverter, so 12 inv_1 stand for the 12 flops on decide_e.
Xdfe_mux 0 0 0 retime decide 0 0 dfe_q vload 0 dfe_mux
Xclock_pin1 pin_b1 decide vload 0 sg13g2_inv_1
Xclock_pin2 pin_b2 decide vload 0 sg13g2_inv_1
Xclock_pin3 pin_b3 decide vload 0 sg13g2_inv_1
Xclock_pin4 pin_b4 decide vload 0 sg13g2_inv_1
Xclock_pin5 pin_b5 decide vload 0 sg13g2_inv_1
Xclock_pin6 pin_b6 decide vload 0 sg13g2_inv_1
Xclock_pin7 pin_b7 decide vload 0 sg13g2_inv_1
Xclock_pin8 pin_b8 decide vload 0 sg13g2_inv_1
Xclock_pin9 pin_b9 decide vload 0 sg13g2_inv_1
Xclock_pin10 pin_b10 decide vload 0 sg13g2_inv_1
Xclock_pin11 pin_b11 decide vload 0 sg13g2_inv_1
Xclock_pin12 pin_b12 decide vload 0 sg13g2_inv_1
Xclock_latch latch_q 0 decide vload 0 sg13g2_dlhq_1
Xclock_gate gate_y decide 0 vload 0 sg13g2_nand2b_1
Cw_retime retime 0 4f
Cw_decide decide 0 10f

* The slicer loads' sampling plates float behind open switches at the operating point; the
* node shunts and gmin stepping settle them, as in the lane.
.option rshunt=1e10 itl1=300 gminsteps=100

.control
set noaskquit
tran 5p 4.2n

* one cycle, from the second rising clock crossing: this phase's sample, the other phase's
* sample half a period later, retime, reset, tracking and the next sample
let supply = v(vdd)[0]
let half = supply/2
meas tran t_clk when v(clk)=$&half rise=2
meas tran top_rise when v(top_rst_b)=$&half rise=1 td=$&t_clk
meas tran in_fall when v(in_en)=$&half fall=1 td=$&t_clk
meas tran ramp_rise when v(ramp_en)=$&half rise=1 td=$&t_clk
meas tran cmp_rise when v(cmp_en)=$&half rise=1 td=$&t_clk
meas tran other_fall when v(other)=$&half fall=1 td=$&in_fall
meas tran ret_rise when v(retime)=$&half rise=1 td=$&other_fall
meas tran ramp_fall when v(ramp_en)=$&half fall=1 td=$&other_fall
meas tran cmp_fall when v(cmp_en)=$&half fall=1 td=$&other_fall
meas tran top_fall when v(top_rst_b)=$&half fall=1 td=$&other_fall
meas tran in_rise when v(in_en)=$&half rise=1 td=$&other_fall
meas tran in_fall_next when v(in_en)=$&half fall=1 td=$&in_rise
meas tran top_rise_next when v(top_rst_b)=$&half rise=1 td=$&in_rise
meas tran dec_rise when v(decide)=$&half rise=1 td=$&ret_rise
meas tran dec_fall when v(decide)=$&half fall=1 td=$&ret_rise
let decide_low_ps = (dec_rise - dec_fall)*1e12
echo "decide_low_ps = $&decide_low_ps"

* supply power over two periods
let t_end = t_clk + 2500p
meas tran supply_current avg i(Vdd) from=$&t_clk to=$&t_end

* figures
let t_s_ps = (in_fall - t_clk)*1e12
let in_en_lag_ps = (in_fall - top_rise)*1e12
let ramp_en_lag_ps = (ramp_rise - in_fall)*1e12
let cmp_en_skew_ps = abs(cmp_rise - ramp_rise)*1e12
let retime_after_other_ps = (ret_rise - other_fall)*1e12
let decide_after_retime_ps = (dec_rise - ret_rise)*1e12
let ramp_en_hold_ps = (ramp_fall - ret_rise)*1e12
let cmp_en_hold_ps = (cmp_fall - ret_rise)*1e12
let top_rst_hold_ps = (top_fall - ret_rise)*1e12
let top_rst_lag_ps = (top_fall - ramp_fall)*1e12
let in_en_release_ps = (in_rise - top_fall)*1e12
let reset_ps = (in_rise - ret_rise)*1e12
let track_ps = (in_fall_next - in_rise)*1e12
let top_release_lead_ps = (in_fall_next - top_rise_next)*1e12
let power_uw = -supply_current*supply*1e6

* timing contract
* The top plates are released before the input switch opens, and the ramp and comparator
* start after it. The reset phases start at retime, after it so that the retime flops still
* see the decision, and within 50 ps of it. The ramp stops before the top plates are reset,
* and the top plates are reset before the input switch closes.
let order_ok = 1
if in_en_lag_ps lt 20 or in_en_lag_ps gt 40
  let order_ok = 0
end
if ramp_en_lag_ps lt 10 or ramp_en_lag_ps gt 40
  let order_ok = 0
end
if ramp_en_hold_ps lt 0 or ramp_en_hold_ps gt 50
  let order_ok = 0
end
if cmp_en_hold_ps lt 0 or cmp_en_hold_ps gt 50
  let order_ok = 0
end
if top_rst_hold_ps lt 0 or top_rst_hold_ps gt 50
  let order_ok = 0
end
if top_rst_lag_ps lt 0
  let order_ok = 0
end
if in_en_release_ps lt 20
  let order_ok = 0
end
if decide_after_retime_ps lt 610 or decide_after_retime_ps gt 640
  let order_ok = 0
end
if reset_ps lt 100 or track_ps lt 400
  let order_ok = 0
end

echo "t_s_ps = $&t_s_ps"
echo "in_en_lag_ps = $&in_en_lag_ps"
echo "ramp_en_lag_ps = $&ramp_en_lag_ps"
echo "cmp_en_skew_ps = $&cmp_en_skew_ps"
echo "retime_after_other_ps = $&retime_after_other_ps"
echo "decide_after_retime_ps = $&decide_after_retime_ps"
echo "ramp_en_hold_ps = $&ramp_en_hold_ps"
echo "cmp_en_hold_ps = $&cmp_en_hold_ps"
echo "top_rst_hold_ps = $&top_rst_hold_ps"
echo "top_rst_lag_ps = $&top_rst_lag_ps"
echo "in_en_release_ps = $&in_en_release_ps"
echo "reset_ps = $&reset_ps"
echo "track_ps = $&track_ps"
echo "top_release_lead_ps = $&top_release_lead_ps"
echo "order_ok = $&order_ok"
echo "power_uw = $&power_uw"
.endc
