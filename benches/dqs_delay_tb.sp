* dqs_delay bench

* bias and supplies
Vdd vdd 0 {vdd}
Vline vdd_line 0 {vdd}
Xbias nbias pbias vdd 0 bias

* terminated strobe pads
* Three periods at 800 MHz and then six at 1 GHz, from 40 ohm pseudo-open-drain drivers with
* 100 ps edges through both packages into the strobe pads' 60 ohm to VDDQ, as in the strobe
* amplifier bench.
Vvddq vddq 0 {vddq}
Vdqs_t source_t 0 pwl(0 0 100p 0 200p {vddq} 725p {vddq} 825p 0 1350p 0 1450p {vddq} 1975p {vddq}
+ 2075p 0 2600p 0 2700p {vddq} 3225p {vddq} 3325p 0 3850p 0 3950p {vddq} 4350p {vddq} 4450p 0
+ 4850p 0 4950p {vddq} 5350p {vddq} 5450p 0 5850p 0 5950p {vddq} 6350p {vddq} 6450p 0 6850p 0
+ 6950p {vddq} 7350p {vddq} 7450p 0 7850p 0 7950p {vddq} 8350p {vddq} 8450p 0 8850p 0 8950p {vddq}
+ 9350p {vddq} 9450p 0)
Vdqs_c source_c 0 pwl(0 {vddq} 100p {vddq} 200p 0 725p 0 825p {vddq} 1350p {vddq} 1450p 0 1975p 0
+ 2075p {vddq} 2600p {vddq} 2700p 0 3225p 0 3325p {vddq} 3850p {vddq} 3950p 0 4350p 0 4450p {vddq}
+ 4850p {vddq} 4950p 0 5350p 0 5450p {vddq} 5850p {vddq} 5950p 0 6350p 0 6450p {vddq} 6850p {vddq}
+ 6950p 0 7350p 0 7450p {vddq} 7850p {vddq} 7950p 0 8350p 0 8450p {vddq} 8850p {vddq} 8950p 0
+ 9350p 0 9450p {vddq})
Rdqs_t source_t near_t 40
Rdqs_c source_c near_c 40
Cnear_t near_t 0 200f
Cnear_c near_c 0 200f
Lfar_t near_t ball_t 3n
Lfar_c near_c ball_c 3n
Cball_t ball_t 0 600f
Cball_c ball_c 0 600f
Rball_t ball_t dqs_t 5
Rball_c ball_c dqs_c 5
Cpad_t dqs_t 0 200f
Cpad_c dqs_c 0 200f
Xterm_t dqs_t vddq vdd 0 rx_term
Xterm_c dqs_c vddq vdd 0 rx_term
Xamp dqs_t dqs_c nbias strobe vdd 0 dqs_amp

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

* pad crossing, for the duty error of amplifier and line together
Epad pad 0 dqs_t dqs_c 1

.control
set noaskquit

* One run per code. The line starts from rest with the pads idle, so the n-th output rise
* belongs to the n-th strobe rise, and the second is taken so that the line has run one whole
* cycle. From 3.85 ns the strobe runs at 1 GHz, and the first three rises of delayed that the
* 1 GHz edges launch must be one period apart and high for half of it.
let delay = vector(32)
let skew = vector(32)
let duty = vector(32)
let path_duty = vector(32)
let carried = vector(32)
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
  save v(strobe) v(pad) v(delayed) v(delayed_b) i(vline) v(vdd_line)
  tran 10p 11.5n
  let supply = v(vdd_line)[0]
  let half = supply/2

  * 800 MHz
  meas tran strobe_rise when v(strobe)=$&half rise=2
  meas tran strobe_fall when v(strobe)=$&half fall=1 from=$&strobe_rise
  meas tran pad_rise when v(pad)=0 rise=2
  meas tran pad_fall when v(pad)=0 fall=1 from=$&pad_rise
  meas tran rise when v(delayed)=$&half rise=2
  meas tran fall when v(delayed)=$&half fall=1 from=$&rise
  meas tran rise_b when v(delayed_b)=$&half rise=1 from=$&rise
  let delay[code] = rise - strobe_rise
  let high = fall - rise
  let duty[code] = abs(high - (strobe_fall - strobe_rise))
  let path_duty[code] = abs(high - (pad_fall - pad_rise))
  let skew[code] = abs(rise_b - fall)
  let power_end = strobe_rise + 1.25e-9
  meas tran line_current avg i(vline) from=$&strobe_rise to=$&power_end
  let power[code] = -line_current*supply*1e6

  * 1 GHz
  let fast1 = -1
  let fast2 = -1
  let fast3 = -1
  let fast_fall = -1
  meas tran strobe_fast when v(strobe)=$&half rise=4
  let launched = strobe_fast + delay[code] - 150e-12
  meas tran fast1 when v(delayed)=$&half rise=1 from=$&launched
  meas tran fast2 when v(delayed)=$&half rise=2 from=$&launched
  meas tran fast3 when v(delayed)=$&half rise=3 from=$&launched
  meas tran fast_fall when v(delayed)=$&half fall=1 from=$&fast2
  let gap1 = abs(fast2 - fast1 - 1e-9)
  let gap2 = abs(fast3 - fast2 - 1e-9)
  let gap3 = abs(fast_fall - fast2 - 0.5e-9)
  let carried[code] = 0
  if gap1 < 100e-12
    if gap2 < 100e-12
      if gap3 < 100e-12
        let carried[code] = 1
      end
    end
  end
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
let path_duty_error_ps = vecmax(path_duty)*1e12
let codes_1ghz = mean(carried)*32
let power_uw = power[16]
echo "delay0_ps = $&delay0_ps"
echo "reach_ps = $&reach_ps"
echo "step_max_ps = $&step_max_ps"
echo "step_min_ps = $&step_min_ps"
echo "monotonic = $&monotonic"
echo "skew_ps = $&skew_ps"
echo "duty_error_ps = $&duty_error_ps"
echo "path_duty_error_ps = $&path_duty_error_ps"
echo "codes_1ghz = $&codes_1ghz"
echo "power_uw = $&power_uw"
.endc
