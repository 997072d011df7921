* slicer offset left after the calibration search, in data mode

.include $ROOT/circuits/slicer.sp

* KLU costs 5 to 15% less CPU than the default solver and moves no threshold by a search step.
.option klu

* supplies
Vdd vdd 0 {vdd}
Vddq vddq 0 {vddq}

* references and bias
Xvref vddq vref vdd 0 vref_gen
Xbias nbias pbias vdd 0 bias

* pad behind 50 ohm with its 200 fF
Vpad pad_src 0 {0.7*vddq}
Rpad pad_src pad 50
Cpad pad 0 200f

* strobe behind 50 ohm, 50 ps edges
Vclk clk_src 0 PULSE(0 {vdd} 200p 50p 50p 575p 1250p)
Rclk clk_src clk 50
Xphase clk in_en_o top_rst_b in_en ramp_en cmp_en retime decide vdd 0 phase_gen

* the other phase: a twin generator on the complementary strobe, with a phase's slicer loads
.include $ROOT/benches/phase_loads.sp
Vclk_o clk_o_src 0 PULSE({vdd} 0 200p 50p 50p 575p 1250p)
Rclk_o clk_o_src clk_o 50
Xphase_o clk_o in_en top_rst_b_o in_en_o ramp_en_o cmp_en_o retime_o decide_o vdd 0 phase_gen
Xloads_o top_rst_b_o in_en_o ramp_en_o cmp_en_o vref nbias vdd 0 phase_loads

* static controls from the logic's registers
Vcal cal 0 {vdd}
Vgain2 gain2 0 0
Vsign sign 0 0
Vm5 m5 0 0
Vm4 m4 0 0
Vm3 m3 0 0
Vm2 m2 0 0
Vm1 m1 0 0
Vm0 m0 0 0

* slicer under test
* The phase's second slicer is left out, which saves about 40% of each sample's CPU time.
* The calibration search and the data-mode threshold see the same loads, so its kick on pad
* and VREF would largely cancel.
Xplus pad vref cal gain2 top_rst_b in_en ramp_en cmp_en nbias pbias
+ sign m5 m4 m3 m2 m1 m0 q_plus qb_plus vdd 0 slicer

* retime flops and select of the phase, the deserializer's decide pins as kit inverters
Xmux q_plus 0 0 retime decide vdd 0 dfe_q vdd 0 dfe_mux
Xdecide_pin1 pin1 decide vdd 0 sg13g2_inv_1
Xdecide_pin2 pin2 decide vdd 0 sg13g2_inv_1
Cw_decide decide 0 10f

.control
set num_threads=1

* Only the vectors read below are kept.
save v(vdd) v(retime) v(q_plus) v(vref)

* One transient runs the whole search. It stops just after each retime edge, reads the
* comparator's held decision there and sets the code, mode and pad level for the next
* cycle. The trim delays' internal nodes are low at that point, so a unit switched off
* leaves no charge on its floating plate; a code written during the precharge makes the
* next edge up to 9 ps late. Without noise every decision at one code is the same, so one
* cycle stands for the logic's 64. The run ends with the last decision, short of the
* transient's stop time.
let period = 1250e-12
let first_stop = 1420e-12
stop when time > $&first_stop
* The step stays at 10 ps. At slow, 15 and 20 ps moved the trim code or the residual of
* mismatch samples 1 and 3 by a search step, and 5 ps gave the figures of 10 ps.
tran 10p 44.5n
let last = length(time) - 1
let supply = v(vdd)[last]
let half = supply/2
meas tran retime_edge when v(retime)=$&half rise=1
let read_at = retime_edge + period + 10e-12
delete all
stop when time > $&read_at
resume
let last = length(time) - 1

* steps 0 to 6: offset search in calibration mode, one trial bit each
* steps 7 and 8: the codes on both sides of the split
* steps 9 to 32: data mode at the found code, threshold against VREF by six halvings of
* +/-40 mV, once after a 1 and once after a 0
* At slow the time comparator leans toward its previous decision by several mV, so each
* trial follows a cycle with the pad 64 mV above VREF (a sure 1) in the first search, or
* 64 mV below (a sure 0) in the second. The offset is the middle of the two thresholds,
* and half their distance is printed as the hysteresis.
let sar = 0
let bit = 64
let below = 0
let above = 0
let trim = 0
let window = 0.040
let low = vector(2)*0 - window
let high = vector(2)*0 + window
let search = 0
let trial = 0
let step = 0
while step lt 33
  if step lt 7
    let code = sar + bit - 64
  end
  if (step eq 7) or (step eq 8)
    let code = sar - 64 + step - 7
  end
  if step eq 9
    if sar eq 127
      let trim = 63
    else
      if (sar ne 0) and (below + above lt 64)
        let trim = sar - 64
      else
        let trim = sar - 63
      end
    end
    let code = trim
    alter @vcal[dc] = 0
  end
  if code gt 63
    let code = 63
  end
  if code lt -63
    let code = -63
  end
  if step ge 9
    let search = floor((step - 9)/12)
    let trial = (step - 9) % 2
    let middle = (low[search] + high[search])/2
    let pad_offset = middle
    if trial eq 0
      let pad_offset = 0.064*(1 - 2*search)
    end
    let pad_level = v(vref)[last] + pad_offset
    alter @vpad[dc] = $&pad_level
  end

  * sign and magnitude
  let sign_level = supply*(code lt 0)
  alter @vsign[dc] = $&sign_level
  let rest = abs(code)
  let level5 = supply*(rest ge 32)
  let rest = rest - 32*(rest ge 32)
  let level4 = supply*(rest ge 16)
  let rest = rest - 16*(rest ge 16)
  let level3 = supply*(rest ge 8)
  let rest = rest - 8*(rest ge 8)
  let level2 = supply*(rest ge 4)
  let rest = rest - 4*(rest ge 4)
  let level1 = supply*(rest ge 2)
  let rest = rest - 2*(rest ge 2)
  let level0 = supply*(rest ge 1)
  alter @vm5[dc] = $&level5
  alter @vm4[dc] = $&level4
  alter @vm3[dc] = $&level3
  alter @vm2[dc] = $&level2
  alter @vm1[dc] = $&level1
  alter @vm0[dc] = $&level0

  * one cycle, then its decision at the retime edge
  let read_at = read_at + period
  delete all
  stop when time > $&read_at
  resume
  let last = length(time) - 1
  let decision = v(q_plus)[last] gt half
  let ones = 64*decision

  if step lt 7
    if ones gt 32
      let sar = sar + bit
    end
    let bit = bit/2
  end
  if step eq 7
    let below = ones
  end
  if step eq 8
    let above = ones
  end
  if (step ge 9) and (trial eq 1)
    if decision
      let high[search] = middle
    else
      let low[search] = middle
    end
  end
  let step = step + 1
end

* A threshold on the window's edge lies outside it, and its size is then unknown.
let after_one_mv = (low[0] + high[0])/2*1000
let after_zero_mv = (low[1] + high[1])/2*1000
let threshold_mv = (after_one_mv + after_zero_mv)/2
let hysteresis_mv = (after_zero_mv - after_one_mv)/2
let residual_mv = abs(threshold_mv)
let bracketed = (low[0] gt -window) and (high[0] lt window) and (low[1] gt -window) and (high[1] lt window)
let flagged = (sar eq 127) or (sar eq 0)
echo "trim_code = $&trim"
echo "cal_flag = $&flagged"
echo "threshold_after_one_mv = $&after_one_mv"
echo "threshold_after_zero_mv = $&after_zero_mv"
echo "threshold_mv = $&threshold_mv"
echo "hysteresis_mv = $&hysteresis_mv"
if bracketed
  echo "residual_mv = $&residual_mv"
end
.endc
