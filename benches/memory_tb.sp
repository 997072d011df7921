* slicer memory at trim codes -63, +63 and 0, in data mode

.include $ROOT/circuits/slicer.sp

* KLU costs 5 to 15% less CPU than the default solver and moves no threshold by a search step.
* At typical it also finds the operating point by stepping, where the default solver fell back
* to a transient one.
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

* The slicer's VREF input is vref_gen's output moved by a series source, so that a threshold
* beyond VREF +/- 300 mV (trim codes +/-63 at slow reach about 400 mV) is met with both inputs
* inside the input range: the pad moves by half the trial's difference and this input by the
* other half the other way, and vref_gen's own output impedance stays in the path.
Vshift vref_in vref 0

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
Vcal cal 0 0
Vgain2 gain2 0 0
Vsign sign 0 0
Vm5 m5 0 0
Vm4 m4 0 0
Vm3 m3 0 0
Vm2 m2 0 0
Vm1 m1 0 0
Vm0 m0 0 0

* slicer under test
* The phase's second slicer is left out, as in the offset bench.
Xplus pad vref_in cal gain2 top_rst_b in_en ramp_en cmp_en nbias pbias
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

* One transient runs every search. It stops just after each retime edge, reads the
* comparator's held decision there and sets the code and pad level for the next cycle, as
* the offset bench does. The run ends with the last decision it needs, well before the
* transient's stop time.
let period = 1250e-12
let first_stop = 1420e-12
stop when time > $&first_stop
* The step stays at 10 ps. At slow, 15 and 20 ps put 2.5 and 3.75 mV of memory at code +63
* against 1.25 mV, and 5 ps gave 1.25 mV.
tran 10p 200n
let last = length(time) - 1
let supply = v(vdd)[last]
let half = supply/2
meas tran retime_edge when v(retime)=$&half rise=1
let read_at = retime_edge + period + 10e-12
delete all
stop when time > $&read_at
resume
let last = length(time) - 1

* At each trim code, -63, +63 and 0 in turn, the threshold (pad less the slicer's VREF input)
* by six halvings of +/-40 mV about the code's own threshold, once with each trial after a
* cycle 64 mV above it (after a 1) and once after a cycle 64 mV below it (after a 0).
* Codes -63 and +63 first get a coarse threshold from six trials between 100 and 550 mV
* from VREF on their side, each trial after the last. A coarse search that ends on an edge
* of that span leaves the threshold unbracketed, and its fine searches are skipped. One
* unbracketed code leaves the memory unprinted, so the codes after it are skipped. Code
* -63 comes first because its threshold lies furthest from VREF.
* Each code first runs 24 cycles of alternate bits about its span's middle. After a step
* of the code the long trim cell's local bias settles over about 10 ns, and vref_gen's
* output, lifted about 30 mV by the first conversions, falls back over about 45 ns. At slow
* that drift put 10 mV between two fine searches run one after the other, so the two are
* interleaved instead: every four cycles hold a trial after a 1 and one after a 0, in the
* order 1-0 and 0-1 by turns, and a steady drift falls on both alike.
let window = 0.040
let memory_code = vector(3)*0
let memory_code[0] = -63
let memory_code[1] = 63
let memory_stop = 0
let memory_one = vector(3)*0
let memory_zero = vector(3)*0
let memory_bracketed = vector(3)*0
let memory = 0
let memory_stage = 0
let memory_step = 0
let settle = 24
let centre = 0
let near = 0.100
let far = 0.550
let side = 1
let memory_low = vector(2)*0
let memory_high = vector(2)*0
let search = 0
let trial = 0
let middle = 0
let done = 0

while done eq 0
  * the next code's searches start here
  while (memory_stage eq 0) and (memory lt 3)
    if memory_stop
      let memory = memory + 1
    else
      let code = memory_code[memory]
      let memory_step = 0
      let memory_stage = 3
      let centre = 0
      let side = 0
      let near = 0.100
      let far = 0.550
      if code ne 0
        let side = code/63
      end
    end
  end
  if memory ge 3
    let done = 1
    break
  end
  let code = memory_code[memory]
  let pad_offset = 0
  if memory_stage eq 3
    let pad_offset = side*(near + far)/2 + 0.064*(1 - 2*(memory_step % 2))
  end
  if memory_stage eq 1
    let pad_offset = side*(near + far)/2
  end
  if memory_stage eq 2
    if memory_step eq 0
      let memory_low = vector(2)*0 + centre - window
      let memory_high = vector(2)*0 + centre + window
    end
    let search = (floor(memory_step/2) + floor(memory_step/4)) % 2
    let trial = memory_step % 2
    let middle = (memory_low[search] + memory_high[search])/2
    let pad_offset = middle
    if trial eq 0
      let pad_offset = centre + 0.064*(1 - 2*search)
    end
  end
  let pad_level = v(vref)[last] + pad_offset/2
  alter @vpad[dc] = $&pad_level
  let shift_level = -pad_offset/2
  alter @vshift[dc] = $&shift_level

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

  * settling cycles, then the coarse search or, at code 0, the fine searches
  if memory_stage eq 3
    let memory_step = memory_step + 1
    if memory_step eq settle
      let memory_step = 0
      let memory_stage = 1 + (code eq 0)
    end
    continue
  end

  * coarse trials move the near or far end of the span, in magnitude from VREF
  if memory_stage eq 1
    if decision eq (side gt 0)
      let far = (near + far)/2
    else
      let near = (near + far)/2
    end
    let memory_step = memory_step + 1
    if memory_step eq 6
      let memory_step = 0
      let memory_stage = 2
      let centre = side*(near + far)/2
      if (near eq 0.100) or (far eq 0.550)
        let memory_one[memory] = centre
        let memory_zero[memory] = centre
        let memory_bracketed[memory] = 0
        let memory_stop = 1
        let memory = memory + 1
        let memory_stage = 0
      end
    end
  else
    if trial eq 1
      if decision
        let memory_high[search] = middle
      else
        let memory_low[search] = middle
      end
    end
    let memory_step = memory_step + 1
    if memory_step eq 24
      let memory_one[memory] = (memory_low[0] + memory_high[0])/2
      let memory_zero[memory] = (memory_low[1] + memory_high[1])/2
      let memory_bracketed[memory] = (memory_low[0] gt centre - window) and (memory_high[0] lt centre + window) and (memory_low[1] gt centre - window) and (memory_high[1] lt centre + window)
      let memory_stop = memory_bracketed[memory] eq 0
      let memory = memory + 1
      let memory_stage = 0
    end
  end
end

* thresholds against VREF after a 1 and after a 0 at each memory code, for the memory script
let memory_one = memory_one*1000
let memory_zero = memory_zero*1000
let one = memory_one[2]
let zero = memory_zero[2]
let flag = memory_bracketed[2]
echo "memory_code0_after_one_mv = $&one"
echo "memory_code0_after_zero_mv = $&zero"
echo "memory_code0_bracketed = $&flag"
let one = memory_one[1]
let zero = memory_zero[1]
let flag = memory_bracketed[1]
echo "memory_up63_after_one_mv = $&one"
echo "memory_up63_after_zero_mv = $&zero"
echo "memory_up63_bracketed = $&flag"
let one = memory_one[0]
let zero = memory_zero[0]
let flag = memory_bracketed[0]
echo "memory_down63_after_one_mv = $&one"
echo "memory_down63_after_zero_mv = $&zero"
echo "memory_down63_bracketed = $&flag"
.endc
