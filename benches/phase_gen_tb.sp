* supplies
Vdd vdd 0 {vdd}
Vload vload 0 {vdd}

* strobe clock behind 50 ohm, 40 ps 10-90 edges
Vclk clk_src 0 pulse(0 {vdd} 200p 50p 50p 575p 1250p)
Rclk clk_src clk 50

Xdut clk top_rst_b in_en ramp_en cmp_en retime decide vdd 0 phase_gen

* top_rst_b load: 8 reset PMOS w=2u and wiring
Xrst_load vload top_rst_b vload vload sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=8
Cw_top_rst_b top_rst_b 0 8f

* in_en load: 4 switch inverters and their NMOS switches
Xin_inv1 in_en_b1 in_en vload 0 sg13g2_inv_2
Xin_inv2 in_en_b2 in_en vload 0 sg13g2_inv_2
Xin_inv3 in_en_b3 in_en vload 0 sg13g2_inv_2
Xin_inv4 in_en_b4 in_en vload 0 sg13g2_inv_2
Xin_switch 0 in_en 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=4
Cw_in_en in_en 0 6f

* ramp_en load: 2 ramp sinks and 4 join switches
Xramp_load 0 ramp_en 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=6
Cw_ramp_en ramp_en 0 6f

* cmp_en load: 2 time comparators and 4 crossing detector gates
Xcomparator1 0 0 cmp_en cmp_q1 cmp_qb1 vload 0 time_comparator
Xcomparator2 0 0 cmp_en cmp_q2 cmp_qb2 vload 0 time_comparator
Xdetector1 det_b1 cmp_en vload 0 sg13g2_inv_1
Xdetector2 det_b2 cmp_en vload 0 sg13g2_inv_1
Xdetector3 det_b3 cmp_en vload 0 sg13g2_inv_1
Xdetector4 det_b4 cmp_en vload 0 sg13g2_inv_1
Cw_cmp_en cmp_en 0 6f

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

.control
set noaskquit
tran 5p 5.2n

* reference edge
let supply = v(vdd)[0]
let half = supply/2
let low = supply*0.1
let high = supply*0.9
meas tran t_clk when v(clk)=$&half rise=3
let t_half = t_clk + 625p

* edges after the reference
meas tran top_rise when v(top_rst_b)=$&half rise=1 td=$&t_clk
meas tran top_fall when v(top_rst_b)=$&half fall=1 td=$&t_clk
meas tran in_fall when v(in_en)=$&half fall=1 td=$&t_clk
meas tran in_rise when v(in_en)=$&half rise=1 td=$&t_clk
meas tran ramp_rise when v(ramp_en)=$&half rise=1 td=$&t_clk
meas tran ramp_fall when v(ramp_en)=$&half fall=1 td=$&t_clk
meas tran cmp_rise when v(cmp_en)=$&half rise=1 td=$&t_clk
meas tran cmp_fall when v(cmp_en)=$&half fall=1 td=$&t_clk
meas tran ret_rise when v(retime)=$&half rise=1 td=$&t_clk
meas tran ret_fall when v(retime)=$&half fall=1 td=$&t_half
meas tran dec_rise when v(decide)=$&half rise=1 td=$&t_half
meas tran in_fall_next when v(in_en)=$&half fall=1 td=$&in_rise
meas tran top_rise_next when v(top_rst_b)=$&half rise=1 td=$&top_fall

* slews, worst of rise and fall
meas tran top_tr trig v(top_rst_b) val=$&low rise=1 td=$&t_clk targ v(top_rst_b) val=$&high rise=1 td=$&t_clk
meas tran top_tf trig v(top_rst_b) val=$&high fall=1 td=$&t_clk targ v(top_rst_b) val=$&low fall=1 td=$&t_clk
meas tran in_tr trig v(in_en) val=$&low rise=1 td=$&t_clk targ v(in_en) val=$&high rise=1 td=$&t_clk
meas tran in_tf trig v(in_en) val=$&high fall=1 td=$&t_clk targ v(in_en) val=$&low fall=1 td=$&t_clk
meas tran ramp_tr trig v(ramp_en) val=$&low rise=1 td=$&t_clk targ v(ramp_en) val=$&high rise=1 td=$&t_clk
meas tran ramp_tf trig v(ramp_en) val=$&high fall=1 td=$&t_clk targ v(ramp_en) val=$&low fall=1 td=$&t_clk
meas tran cmp_tr trig v(cmp_en) val=$&low rise=1 td=$&t_clk targ v(cmp_en) val=$&high rise=1 td=$&t_clk
meas tran cmp_tf trig v(cmp_en) val=$&high fall=1 td=$&t_clk targ v(cmp_en) val=$&low fall=1 td=$&t_clk
meas tran ret_tr trig v(retime) val=$&low rise=1 td=$&t_clk targ v(retime) val=$&high rise=1 td=$&t_clk
meas tran ret_tf trig v(retime) val=$&high fall=1 td=$&t_clk targ v(retime) val=$&low fall=1 td=$&t_clk
meas tran dec_tr trig v(decide) val=$&low rise=1 td=$&t_clk targ v(decide) val=$&high rise=1 td=$&t_clk
meas tran dec_tf trig v(decide) val=$&high fall=1 td=$&t_clk targ v(decide) val=$&low fall=1 td=$&t_clk

* supply power over two periods
let t_end = t_clk + 2500p
meas tran supply_current avg i(Vdd) from=$&t_clk to=$&t_end

* figures
let t_top_rst_rise_ps = (top_rise - t_clk)*1e12
let t_in_en_fall_ps = (in_fall - t_clk)*1e12
let t_ramp_en_rise_ps = (ramp_rise - t_clk)*1e12
let t_ramp_en_fall_ps = (ramp_fall - t_clk)*1e12
let t_top_rst_fall_ps = (top_fall - t_clk)*1e12
let t_in_en_rise_ps = (in_rise - t_clk)*1e12
let t_cmp_en_rise_ps = (cmp_rise - t_clk)*1e12
let t_cmp_en_fall_ps = (cmp_fall - t_clk)*1e12
let t_retime_rise_ps = (ret_rise - t_clk)*1e12
let t_retime_fall_ps = (ret_fall - t_clk)*1e12
let t_decide_rise_ps = (dec_rise - t_clk)*1e12
let track_ps = (in_fall_next - in_rise)*1e12
let reset_ps = (top_rise_next - top_fall)*1e12
let window_ps = t_retime_rise_ps - t_top_rst_rise_ps
let cmp_low_ps = (top_rise_next - cmp_fall)*1e12
let slew_top_rst_b_ps = top_tr gt top_tf ? top_tr*1e12 : top_tf*1e12
let slew_in_en_ps = in_tr gt in_tf ? in_tr*1e12 : in_tf*1e12
let slew_ramp_en_ps = ramp_tr gt ramp_tf ? ramp_tr*1e12 : ramp_tf*1e12
let slew_cmp_en_ps = cmp_tr gt cmp_tf ? cmp_tr*1e12 : cmp_tf*1e12
let slew_retime_ps = ret_tr gt ret_tf ? ret_tr*1e12 : ret_tf*1e12
let slew_decide_ps = dec_tr gt dec_tf ? dec_tr*1e12 : dec_tf*1e12
let power_uw = -supply_current*supply*1e6
let decide_skew_ps = t_decide_rise_ps - t_retime_fall_ps

* phase order
let order_ok = 1
if t_in_en_fall_ps lt t_top_rst_rise_ps + 15
  let order_ok = 0
end
if t_ramp_en_rise_ps lt t_in_en_fall_ps + 10
  let order_ok = 0
end
if abs(t_cmp_en_rise_ps - t_ramp_en_rise_ps) gt 20
  let order_ok = 0
end
if t_ramp_en_fall_ps gt t_top_rst_fall_ps - 20
  let order_ok = 0
end
if t_top_rst_fall_ps lt t_retime_rise_ps + 15
  let order_ok = 0
end
if t_in_en_rise_ps lt t_top_rst_fall_ps + 15
  let order_ok = 0
end
if t_cmp_en_fall_ps lt t_retime_rise_ps + 40
  let order_ok = 0
end
if cmp_low_ps lt 300
  let order_ok = 0
end
if window_ps lt 600
  let order_ok = 0
end
if track_ps lt 400
  let order_ok = 0
end
if reset_ps lt 100
  let order_ok = 0
end

echo "t_top_rst_rise_ps = $&t_top_rst_rise_ps"
echo "t_in_en_fall_ps = $&t_in_en_fall_ps"
echo "t_ramp_en_rise_ps = $&t_ramp_en_rise_ps"
echo "t_cmp_en_rise_ps = $&t_cmp_en_rise_ps"
echo "t_ramp_en_fall_ps = $&t_ramp_en_fall_ps"
echo "t_retime_rise_ps = $&t_retime_rise_ps"
echo "t_top_rst_fall_ps = $&t_top_rst_fall_ps"
echo "t_cmp_en_fall_ps = $&t_cmp_en_fall_ps"
echo "t_in_en_rise_ps = $&t_in_en_rise_ps"
echo "t_retime_fall_ps = $&t_retime_fall_ps"
echo "t_decide_rise_ps = $&t_decide_rise_ps"
echo "decide_skew_ps = $&decide_skew_ps"
echo "window_ps = $&window_ps"
echo "track_ps = $&track_ps"
echo "cmp_low_ps = $&cmp_low_ps"
echo "reset_ps = $&reset_ps"
echo "slew_top_rst_b_ps = $&slew_top_rst_b_ps"
echo "slew_in_en_ps = $&slew_in_en_ps"
echo "slew_ramp_en_ps = $&slew_ramp_en_ps"
echo "slew_cmp_en_ps = $&slew_cmp_en_ps"
echo "slew_retime_ps = $&slew_retime_ps"
echo "slew_decide_ps = $&slew_decide_ps"
echo "order_ok = $&order_ok"
echo "power_uw = $&power_uw"
.endc
