* dqs_delay bench

* bias and supplies
Vdd vdd 0 {vdd}
Vline vdd_line 0 {vdd}
Xbias nbias pbias vdd 0 bias

* strobe, 800 MHz, through kit inverters
Vclk clk0 0 pulse(0 {vdd} 100p 40p 40p 585p 1250p)
Xpredrive clk1 clk0 vdd 0 sg13g2_inv_8
Xdrive strobe clk1 vdd 0 sg13g2_inv_1

* code bits, static register levels set for each run
.param b4=0 b3=0 b2=0 b1=0 b0=0
Vcode4 code4 0 {b4*vdd}
Vcode3 code3 0 {b3*vdd}
Vcode2 code2 0 {b2*vdd}
Vcode1 code1 0 {b1*vdd}
Vcode0 code0 0 {b0*vdd}

* the line, its outputs loaded by the clock inputs of phase_gen: an inv_4, an inv_2 and the
* decide switch pair, which loads like another inv_2
Xline strobe code4 code3 code2 code1 code0 nbias pbias delayed delayed_b vdd_line 0 dqs_delay
Xload clk_e delayed vdd 0 sg13g2_inv_4
Xretime clk_e_r delayed vdd 0 sg13g2_inv_2
Xswitch clk_e_s delayed vdd 0 sg13g2_inv_2
Xloadb clk_o delayed_b vdd 0 sg13g2_inv_4
Xretimeb clk_o_r delayed_b vdd 0 sg13g2_inv_2
Xswitchb clk_o_s delayed_b vdd 0 sg13g2_inv_2

.control
set noaskquit

* One run per code. The n-th output edge belongs to the n-th strobe edge, and the second
* edges are taken so that the line has run one whole cycle.
let delay = vector(32)
let skew = vector(32)
let duty = vector(32)
let power = vector(32)
let code = 0
while code < 32
  let bit4 = floor(code/16)
  let bit3 = floor(code/8) - 2*floor(code/16)
  let bit2 = floor(code/4) - 2*floor(code/8)
  let bit1 = floor(code/2) - 2*floor(code/4)
  let bit0 = code - 2*floor(code/2)
  alterparam b4 = $&bit4
  alterparam b3 = $&bit3
  alterparam b2 = $&bit2
  alterparam b1 = $&bit1
  alterparam b0 = $&bit0
  reset
  tran 10p 7n
  let supply = v(vdd)[0]
  let half = supply/2
  meas tran strobe_rise when v(strobe)=$&half rise=2
  meas tran strobe_fall when v(strobe)=$&half fall=2
  meas tran rise when v(delayed)=$&half rise=2
  meas tran fall when v(delayed)=$&half fall=2
  meas tran fall_b when v(delayed_b)=$&half fall=2
  meas tran rise_b when v(delayed_b)=$&half rise=2
  let delay[code] = rise - strobe_rise
  let skew[code] = max(abs(fall_b - rise), abs(rise_b - fall))
  let duty[code] = abs((fall - rise) - (strobe_fall - strobe_rise))
  let power_end = strobe_rise + 2.5e-9
  meas tran line_current avg i(vline) from=$&strobe_rise to=$&power_end
  let power[code] = -line_current*supply*1e6
  let code = code + 1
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
let power_uw = power[16]
echo "delay0_ps = $&delay0_ps"
echo "reach_ps = $&reach_ps"
echo "step_max_ps = $&step_max_ps"
echo "step_min_ps = $&step_min_ps"
echo "monotonic = $&monotonic"
echo "skew_ps = $&skew_ps"
echo "duty_error_ps = $&duty_error_ps"
echo "power_uw = $&power_uw"
.endc
