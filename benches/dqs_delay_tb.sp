* dqs_delay bench

* bias and supplies
Vdd vdd 0 {vdd}
Vline vdd_line 0 {vdd}
Xbias nbias pbias vdd 0 bias

* strobe, 800 MHz, one kit inverter per line
Vclk clk0 0 pulse(0 {vdd} 100p 40p 40p 585p 1250p)
Xpredrive clk1 clk0 vdd 0 sg13g2_inv_8

* one line per code
* Each output drives sg13g2_inv_2, the clock input stage of phase_gen. Code 16 has its own
* supply for the power figure.
Xdrive0 strobe0 clk1 vdd 0 sg13g2_inv_1
Xline0 strobe0 0 0 0 0 0 nbias pbias delayed0 delayed_b0 vdd 0 dqs_delay
Xload0 clk_e0 delayed0 vdd 0 sg13g2_inv_2
Xloadb0 clk_o0 delayed_b0 vdd 0 sg13g2_inv_2
Xdrive1 strobe1 clk1 vdd 0 sg13g2_inv_1
Xline1 strobe1 0 0 0 0 vdd nbias pbias delayed1 delayed_b1 vdd 0 dqs_delay
Xload1 clk_e1 delayed1 vdd 0 sg13g2_inv_2
Xloadb1 clk_o1 delayed_b1 vdd 0 sg13g2_inv_2
Xdrive2 strobe2 clk1 vdd 0 sg13g2_inv_1
Xline2 strobe2 0 0 0 vdd 0 nbias pbias delayed2 delayed_b2 vdd 0 dqs_delay
Xload2 clk_e2 delayed2 vdd 0 sg13g2_inv_2
Xloadb2 clk_o2 delayed_b2 vdd 0 sg13g2_inv_2
Xdrive3 strobe3 clk1 vdd 0 sg13g2_inv_1
Xline3 strobe3 0 0 0 vdd vdd nbias pbias delayed3 delayed_b3 vdd 0 dqs_delay
Xload3 clk_e3 delayed3 vdd 0 sg13g2_inv_2
Xloadb3 clk_o3 delayed_b3 vdd 0 sg13g2_inv_2
Xdrive4 strobe4 clk1 vdd 0 sg13g2_inv_1
Xline4 strobe4 0 0 vdd 0 0 nbias pbias delayed4 delayed_b4 vdd 0 dqs_delay
Xload4 clk_e4 delayed4 vdd 0 sg13g2_inv_2
Xloadb4 clk_o4 delayed_b4 vdd 0 sg13g2_inv_2
Xdrive5 strobe5 clk1 vdd 0 sg13g2_inv_1
Xline5 strobe5 0 0 vdd 0 vdd nbias pbias delayed5 delayed_b5 vdd 0 dqs_delay
Xload5 clk_e5 delayed5 vdd 0 sg13g2_inv_2
Xloadb5 clk_o5 delayed_b5 vdd 0 sg13g2_inv_2
Xdrive6 strobe6 clk1 vdd 0 sg13g2_inv_1
Xline6 strobe6 0 0 vdd vdd 0 nbias pbias delayed6 delayed_b6 vdd 0 dqs_delay
Xload6 clk_e6 delayed6 vdd 0 sg13g2_inv_2
Xloadb6 clk_o6 delayed_b6 vdd 0 sg13g2_inv_2
Xdrive7 strobe7 clk1 vdd 0 sg13g2_inv_1
Xline7 strobe7 0 0 vdd vdd vdd nbias pbias delayed7 delayed_b7 vdd 0 dqs_delay
Xload7 clk_e7 delayed7 vdd 0 sg13g2_inv_2
Xloadb7 clk_o7 delayed_b7 vdd 0 sg13g2_inv_2
Xdrive8 strobe8 clk1 vdd 0 sg13g2_inv_1
Xline8 strobe8 0 vdd 0 0 0 nbias pbias delayed8 delayed_b8 vdd 0 dqs_delay
Xload8 clk_e8 delayed8 vdd 0 sg13g2_inv_2
Xloadb8 clk_o8 delayed_b8 vdd 0 sg13g2_inv_2
Xdrive9 strobe9 clk1 vdd 0 sg13g2_inv_1
Xline9 strobe9 0 vdd 0 0 vdd nbias pbias delayed9 delayed_b9 vdd 0 dqs_delay
Xload9 clk_e9 delayed9 vdd 0 sg13g2_inv_2
Xloadb9 clk_o9 delayed_b9 vdd 0 sg13g2_inv_2
Xdrive10 strobe10 clk1 vdd 0 sg13g2_inv_1
Xline10 strobe10 0 vdd 0 vdd 0 nbias pbias delayed10 delayed_b10 vdd 0 dqs_delay
Xload10 clk_e10 delayed10 vdd 0 sg13g2_inv_2
Xloadb10 clk_o10 delayed_b10 vdd 0 sg13g2_inv_2
Xdrive11 strobe11 clk1 vdd 0 sg13g2_inv_1
Xline11 strobe11 0 vdd 0 vdd vdd nbias pbias delayed11 delayed_b11 vdd 0 dqs_delay
Xload11 clk_e11 delayed11 vdd 0 sg13g2_inv_2
Xloadb11 clk_o11 delayed_b11 vdd 0 sg13g2_inv_2
Xdrive12 strobe12 clk1 vdd 0 sg13g2_inv_1
Xline12 strobe12 0 vdd vdd 0 0 nbias pbias delayed12 delayed_b12 vdd 0 dqs_delay
Xload12 clk_e12 delayed12 vdd 0 sg13g2_inv_2
Xloadb12 clk_o12 delayed_b12 vdd 0 sg13g2_inv_2
Xdrive13 strobe13 clk1 vdd 0 sg13g2_inv_1
Xline13 strobe13 0 vdd vdd 0 vdd nbias pbias delayed13 delayed_b13 vdd 0 dqs_delay
Xload13 clk_e13 delayed13 vdd 0 sg13g2_inv_2
Xloadb13 clk_o13 delayed_b13 vdd 0 sg13g2_inv_2
Xdrive14 strobe14 clk1 vdd 0 sg13g2_inv_1
Xline14 strobe14 0 vdd vdd vdd 0 nbias pbias delayed14 delayed_b14 vdd 0 dqs_delay
Xload14 clk_e14 delayed14 vdd 0 sg13g2_inv_2
Xloadb14 clk_o14 delayed_b14 vdd 0 sg13g2_inv_2
Xdrive15 strobe15 clk1 vdd 0 sg13g2_inv_1
Xline15 strobe15 0 vdd vdd vdd vdd nbias pbias delayed15 delayed_b15 vdd 0 dqs_delay
Xload15 clk_e15 delayed15 vdd 0 sg13g2_inv_2
Xloadb15 clk_o15 delayed_b15 vdd 0 sg13g2_inv_2
Xdrive16 strobe16 clk1 vdd 0 sg13g2_inv_1
Xline16 strobe16 vdd 0 0 0 0 nbias pbias delayed16 delayed_b16 vdd_line 0 dqs_delay
Xload16 clk_e16 delayed16 vdd 0 sg13g2_inv_2
Xloadb16 clk_o16 delayed_b16 vdd 0 sg13g2_inv_2
Xdrive17 strobe17 clk1 vdd 0 sg13g2_inv_1
Xline17 strobe17 vdd 0 0 0 vdd nbias pbias delayed17 delayed_b17 vdd 0 dqs_delay
Xload17 clk_e17 delayed17 vdd 0 sg13g2_inv_2
Xloadb17 clk_o17 delayed_b17 vdd 0 sg13g2_inv_2
Xdrive18 strobe18 clk1 vdd 0 sg13g2_inv_1
Xline18 strobe18 vdd 0 0 vdd 0 nbias pbias delayed18 delayed_b18 vdd 0 dqs_delay
Xload18 clk_e18 delayed18 vdd 0 sg13g2_inv_2
Xloadb18 clk_o18 delayed_b18 vdd 0 sg13g2_inv_2
Xdrive19 strobe19 clk1 vdd 0 sg13g2_inv_1
Xline19 strobe19 vdd 0 0 vdd vdd nbias pbias delayed19 delayed_b19 vdd 0 dqs_delay
Xload19 clk_e19 delayed19 vdd 0 sg13g2_inv_2
Xloadb19 clk_o19 delayed_b19 vdd 0 sg13g2_inv_2
Xdrive20 strobe20 clk1 vdd 0 sg13g2_inv_1
Xline20 strobe20 vdd 0 vdd 0 0 nbias pbias delayed20 delayed_b20 vdd 0 dqs_delay
Xload20 clk_e20 delayed20 vdd 0 sg13g2_inv_2
Xloadb20 clk_o20 delayed_b20 vdd 0 sg13g2_inv_2
Xdrive21 strobe21 clk1 vdd 0 sg13g2_inv_1
Xline21 strobe21 vdd 0 vdd 0 vdd nbias pbias delayed21 delayed_b21 vdd 0 dqs_delay
Xload21 clk_e21 delayed21 vdd 0 sg13g2_inv_2
Xloadb21 clk_o21 delayed_b21 vdd 0 sg13g2_inv_2
Xdrive22 strobe22 clk1 vdd 0 sg13g2_inv_1
Xline22 strobe22 vdd 0 vdd vdd 0 nbias pbias delayed22 delayed_b22 vdd 0 dqs_delay
Xload22 clk_e22 delayed22 vdd 0 sg13g2_inv_2
Xloadb22 clk_o22 delayed_b22 vdd 0 sg13g2_inv_2
Xdrive23 strobe23 clk1 vdd 0 sg13g2_inv_1
Xline23 strobe23 vdd 0 vdd vdd vdd nbias pbias delayed23 delayed_b23 vdd 0 dqs_delay
Xload23 clk_e23 delayed23 vdd 0 sg13g2_inv_2
Xloadb23 clk_o23 delayed_b23 vdd 0 sg13g2_inv_2
Xdrive24 strobe24 clk1 vdd 0 sg13g2_inv_1
Xline24 strobe24 vdd vdd 0 0 0 nbias pbias delayed24 delayed_b24 vdd 0 dqs_delay
Xload24 clk_e24 delayed24 vdd 0 sg13g2_inv_2
Xloadb24 clk_o24 delayed_b24 vdd 0 sg13g2_inv_2
Xdrive25 strobe25 clk1 vdd 0 sg13g2_inv_1
Xline25 strobe25 vdd vdd 0 0 vdd nbias pbias delayed25 delayed_b25 vdd 0 dqs_delay
Xload25 clk_e25 delayed25 vdd 0 sg13g2_inv_2
Xloadb25 clk_o25 delayed_b25 vdd 0 sg13g2_inv_2
Xdrive26 strobe26 clk1 vdd 0 sg13g2_inv_1
Xline26 strobe26 vdd vdd 0 vdd 0 nbias pbias delayed26 delayed_b26 vdd 0 dqs_delay
Xload26 clk_e26 delayed26 vdd 0 sg13g2_inv_2
Xloadb26 clk_o26 delayed_b26 vdd 0 sg13g2_inv_2
Xdrive27 strobe27 clk1 vdd 0 sg13g2_inv_1
Xline27 strobe27 vdd vdd 0 vdd vdd nbias pbias delayed27 delayed_b27 vdd 0 dqs_delay
Xload27 clk_e27 delayed27 vdd 0 sg13g2_inv_2
Xloadb27 clk_o27 delayed_b27 vdd 0 sg13g2_inv_2
Xdrive28 strobe28 clk1 vdd 0 sg13g2_inv_1
Xline28 strobe28 vdd vdd vdd 0 0 nbias pbias delayed28 delayed_b28 vdd 0 dqs_delay
Xload28 clk_e28 delayed28 vdd 0 sg13g2_inv_2
Xloadb28 clk_o28 delayed_b28 vdd 0 sg13g2_inv_2
Xdrive29 strobe29 clk1 vdd 0 sg13g2_inv_1
Xline29 strobe29 vdd vdd vdd 0 vdd nbias pbias delayed29 delayed_b29 vdd 0 dqs_delay
Xload29 clk_e29 delayed29 vdd 0 sg13g2_inv_2
Xloadb29 clk_o29 delayed_b29 vdd 0 sg13g2_inv_2
Xdrive30 strobe30 clk1 vdd 0 sg13g2_inv_1
Xline30 strobe30 vdd vdd vdd vdd 0 nbias pbias delayed30 delayed_b30 vdd 0 dqs_delay
Xload30 clk_e30 delayed30 vdd 0 sg13g2_inv_2
Xloadb30 clk_o30 delayed_b30 vdd 0 sg13g2_inv_2
Xdrive31 strobe31 clk1 vdd 0 sg13g2_inv_1
Xline31 strobe31 vdd vdd vdd vdd vdd nbias pbias delayed31 delayed_b31 vdd 0 dqs_delay
Xload31 clk_e31 delayed31 vdd 0 sg13g2_inv_2
Xloadb31 clk_o31 delayed_b31 vdd 0 sg13g2_inv_2

.tran 10p 7n

.control
run
meas tran supply avg v(vdd) from=0 to=1n
let half = supply/2

* second strobe edges, so every line runs; the n-th output edge belongs to the n-th strobe edge
meas tran strobe_rise when v(strobe0)=$&half rise=2
meas tran strobe_fall when v(strobe0)=$&half fall=2
let strobe_high = strobe_fall - strobe_rise

* edges per code
* skew is the larger of |delayed_b fall - delayed rise| and |delayed_b rise - delayed fall|,
* and the duty error is the change of the high time from strobe to delayed.
let delay = vector(32)
let skew = vector(32)
let duty = vector(32)
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  meas tran rise_$code when v(delayed$code)=$&half rise=2
  meas tran fall_$code when v(delayed$code)=$&half fall=2
  meas tran fall_b_$code when v(delayed_b$code)=$&half fall=2
  meas tran rise_b_$code when v(delayed_b$code)=$&half rise=2
  let delay[$code] = rise_$code - strobe_rise
  let skew[$code] = max(abs(fall_b_$code - rise_$code), abs(rise_b_$code - fall_$code))
  let duty[$code] = abs(fall_$code - rise_$code - strobe_high)
end

* figures
let steps = delay[1,31] - delay[0,30]
let delay0_ps = delay[0]*1e12
let reach_ps = (delay[31] - delay[0])*1e12
let step_max_ps = vecmax(steps)*1e12
let step_min_ps = vecmin(steps)*1e12
let monotonic = 0
if step_min_ps > 0
  let monotonic = 1
end
let skew_ps = vecmax(skew)*1e12
let duty_error_ps = vecmax(duty)*1e12
let power_end = strobe_rise + 2.5e-9
meas tran line_current avg i(vline) from=$&strobe_rise to=$&power_end
let power_uw = -line_current*supply*1e6
echo "delay0_ps = $&delay0_ps"
echo "reach_ps = $&reach_ps"
echo "step_max_ps = $&step_max_ps"
echo "step_min_ps = $&step_min_ps"
echo "monotonic = $&monotonic"
echo "skew_ps = $&skew_ps"
echo "duty_error_ps = $&duty_error_ps"
echo "power_uw = $&power_uw"
.endc
