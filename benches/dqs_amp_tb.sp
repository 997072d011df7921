* dqs_amp bench

* bias and supplies
Vdd vdd 0 {vdd}
Vamp vdd_amp 0 {vdd}
Xbias nbias pbias vdd 0 bias

* terminated strobe pads, 800 MHz
* Each 40 ohm pseudo-open-drain driver switches between 0 and VDDQ with 100 ps edges and
* reaches the pad through both packages, against the strobe pads' 60 ohm to VDDQ, so the pad
* swings between 0.4 VDDQ and VDDQ.
Vvddq vddq 0 {vddq}
Vdqs_t source_t 0 pulse(0 {vddq} 100p 100p 100p 525p 1250p)
Vdqs_c source_c 0 pulse({vddq} 0 100p 100p 100p 525p 1250p)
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

* lossy channel case, +/-200 mV differential around 0.7 VDDQ
Vsmall_t source_small_t 0 pulse({0.7*vddq-0.1} {0.7*vddq+0.1} 100p 100p 100p 525p 1250p)
Vsmall_c source_small_c 0 pulse({0.7*vddq+0.1} {0.7*vddq-0.1} 100p 100p 100p 525p 1250p)
Rsmall_t source_small_t small_t 60
Rsmall_c source_small_c small_c 60
Csmall_t small_t 0 200f
Csmall_c small_c 0 200f

* receivers, each loaded by the delay line at mid code and phase_gen clock input stages
Xamp dqs_t dqs_c nbias strobe vdd_amp 0 dqs_amp
Xline strobe vdd 0 0 0 0 nbias pbias delayed delayed_b vdd 0 dqs_delay
Xload clk_e delayed vdd 0 sg13g2_inv_2
Xloadb clk_o delayed_b vdd 0 sg13g2_inv_2
Xamp_small small_t small_c nbias strobe_small vdd 0 dqs_amp
Xline_small strobe_small vdd 0 0 0 0 nbias pbias delayed_small delayed_b_small vdd 0 dqs_delay
Xload_small clk_e_small delayed_small vdd 0 sg13g2_inv_2
Xloadb_small clk_o_small delayed_b_small vdd 0 sg13g2_inv_2

.tran 5p 3.9n

.control
run
meas tran supply avg v(vdd) from=0 to=1n
let half = supply/2

* third strobe cycle
meas tran cross_rise when v(dqs_t)=v(dqs_c) rise=3
meas tran cross_fall when v(dqs_t)=v(dqs_c) fall=3
meas tran strobe_rise when v(strobe)=$&half rise=3
meas tran strobe_fall when v(strobe)=$&half fall=3
meas tran small_rise when v(small_t)=v(small_c) rise=3
meas tran small_fall when v(small_t)=v(small_c) fall=3
meas tran strobe_small_rise when v(strobe_small)=$&half rise=3
meas tran strobe_small_fall when v(strobe_small)=$&half fall=3

* figures
let delay_ps = (strobe_rise - cross_rise)*1e12
let delay_fall_ps = (strobe_fall - cross_fall)*1e12
let duty_error_ps = abs((strobe_fall - strobe_rise) - (cross_fall - cross_rise))*1e12
let delay_small_ps = (strobe_small_rise - small_rise)*1e12
let duty_error_small_ps = abs((strobe_small_fall - strobe_small_rise) - (small_fall - small_rise))*1e12
let cycle_end = cross_rise + 1.25e-9
meas tran amp_current avg i(vamp) from=$&cross_rise to=$&cycle_end
let power_uw = -amp_current*supply*1e6
echo "delay_ps = $&delay_ps"
echo "delay_fall_ps = $&delay_fall_ps"
echo "duty_error_ps = $&duty_error_ps"
echo "delay_small_ps = $&delay_small_ps"
echo "duty_error_small_ps = $&duty_error_small_ps"
echo "power_uw = $&power_uw"
.endc
