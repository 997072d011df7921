* slicer threshold moved by the trim code both ways, h1 at zero

.include $ROOT/circuits/slicer.sp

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

* data mode, gain 1
Vcal cal 0 0
Vgain2 gain2 0 0

* plus slicer codes
Vp_sign p_sign 0 0
Vp5 p5 0 0
Vp4 p4 0 0
Vp3 p3 0 0
Vp2 p2 0 0
Vp1 p1 0 0
Vp0 p0 0 0

* minus slicer codes
Vm_sign m_sign 0 0
Vm5 m5 0 0
Vm4 m4 0 0
Vm3 m3 0 0
Vm2 m2 0 0
Vm1 m1 0 0
Vm0 m0 0 0

* both slicers of the phase
Xplus pad vref cal gain2 top_rst_b in_en ramp_en cmp_en nbias pbias
+ p_sign p5 p4 p3 p2 p1 p0 q_plus qb_plus vdd 0 slicer
Xminus pad vref cal gain2 top_rst_b in_en ramp_en cmp_en nbias pbias
+ m_sign m5 m4 m3 m2 m1 m0 q_minus qb_minus vdd 0 slicer

* retime flops and select of the phase, the deserializer's decide pins as kit inverters
Xmux q_plus q_minus 0 retime decide vdd 0 dfe_q vdd 0 dfe_mux
Xdecide_pin1 pin1 decide vdd 0 sg13g2_inv_1
Xdecide_pin2 pin2 decide vdd 0 sg13g2_inv_1
Cw_decide decide 0 10f

.control
set num_threads=1

* What is measured: the pad level at which both edges of a slicer reach its comparator
* together at mid-rail, so the comparator's own offset is left out. It decides a few mV
* above that level at high positive codes, whose slower reference edge it needs further
* ahead, so the upward shift reads a little low. The pad is
* moved each cycle by a secant step on that slicer's edge skew at the comparator, and the
* threshold is the pad level less the last skew over the pair's slope. Phases: both slicers
* at code 0, then the plus slicer at +63 and the minus slicer at -63, first tracking the
* plus slicer's threshold and then the minus slicer's. Codes are written just after a
* retime edge, when the trim delays' internal nodes are low. The pad follows VREF as sampled
* in each cycle, since VREF settles over the first tens of ns. The run ends with the last
* cycle it reads.

* Only the vectors read below are kept.
save v(vdd) v(vref) v(retime) v(in_en)
save v(xplus.late_sig) v(xplus.late_ref) v(xplus.edge_sig) v(xplus.edge_ref)
save v(xminus.late_sig) v(xminus.late_ref) v(xminus.edge_sig) v(xminus.edge_ref)
let phases = 3
let per_phase = 6
let cycles = phases*per_phase
let down_beyond = 0
let lost_at_zero = 0

* pad range
* Below about VREF - 190 mV at slow the signal converter's detector fires as soon as it is
* enabled, or its edge comes too late, and no longer follows the pad. A threshold below that is taken there, so the
* downward shift is then a lower bound and flagged.
let low_mv = -170
let high_mv = 300
let period = 1250e-12
let first_stop = 1420e-12
stop when time > $&first_stop
tran 10p 26n
let last = length(time) - 1
let supply = v(vdd)[last]
let half = supply/2
meas tran retime_edge when v(retime)=$&half rise=1
let read_at = retime_edge + period + 10e-12
delete all
stop when time > $&read_at
resume
let last = length(time) - 1
let vref_level = v(vref)[last]

* pad level, pair slope in ps/mV, and each phase's last threshold for both slicers
let pad_mv = 0
let slope = 0.5
let previous_pad = 0
let previous_pair = 0
let results = vector(4)
let j = 0
while j lt cycles
  let phase = floor(j/per_phase)
  let plus = 0
  let minus = 0
  if phase ge 1
    let plus = 63
    let minus = -63
  end
  let pad_level = vref_level + pad_mv/1000
  alter @vpad[dc] = $&pad_level

  * sign and magnitude, plus slicer
  let sign_level = supply*(plus lt 0)
  alter @vp_sign[dc] = $&sign_level
  let rest = abs(plus)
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
  alter @vp5[dc] = $&level5
  alter @vp4[dc] = $&level4
  alter @vp3[dc] = $&level3
  alter @vp2[dc] = $&level2
  alter @vp1[dc] = $&level1
  alter @vp0[dc] = $&level0

  * sign and magnitude, minus slicer
  let sign_level = supply*(minus lt 0)
  alter @vm_sign[dc] = $&sign_level
  let rest = abs(minus)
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

  * one cycle, then the edge differences at the tracked slicer, and at both at code 0
  * A cycle's edges are looked for from 300 ps after the previous retime edge, once the
  * reset has cleared a late edge of the previous cycle and before the next sample.
  let start = read_at + 300e-12
  let read_at = read_at + period
  delete all
  stop when time > $&read_at
  resume
  * An edge that never comes before the retime edge leaves the sentinel of 1 s. It is the
  * delayed edge, so the threshold lies beyond the pad range on that code's side.
  let skew_s = 1
  let pair_s = 1
  if phase lt 2
    meas tran skew_s trig v(xplus.late_ref) val=$&half rise=1 td=$&start targ v(xplus.late_sig) val=$&half rise=1 td=$&start
    meas tran pair_s trig v(xplus.edge_ref) val=$&half rise=1 td=$&start targ v(xplus.edge_sig) val=$&half rise=1 td=$&start
  else
    meas tran skew_s trig v(xminus.late_ref) val=$&half rise=1 td=$&start targ v(xminus.late_sig) val=$&half rise=1 td=$&start
    meas tran pair_s trig v(xminus.edge_ref) val=$&half rise=1 td=$&start targ v(xminus.edge_sig) val=$&half rise=1 td=$&start
  end
  let missing = (skew_s eq 1) or (pair_s eq 1)
  if missing
    let skew_s = 1e-9*((phase eq 2) - (phase eq 1))
    let pair_s = previous_pair*1e-12
  end
  meas tran vref_sampled find v(vref) when v(in_en)=$&half fall=1 td=$&start
  let applied_mv = (pad_level - vref_sampled)*1000
  let vref_level = vref_sampled
  let skew = skew_s*1e12
  let pair = pair_s*1e12
  let skew_minus = skew
  if phase eq 0
    meas tran skew_m trig v(xminus.late_ref) val=$&half rise=1 td=$&start targ v(xminus.late_sig) val=$&half rise=1 td=$&start
    let skew_minus = skew_m*1e12
  end
  if (j gt 0) and (missing eq 0) and (abs(applied_mv - previous_pad) gt 4)
    let new_slope = (pair - previous_pair)/(applied_mv - previous_pad)
    if (new_slope gt 0.2) and (new_slope lt 1.5)
      let slope = new_slope
    end
  end
  let previous_pad = applied_mv
  let previous_pair = pair
  let tracked_mv = applied_mv - skew/slope
  let minus_mv = applied_mv - skew_minus/slope
  echo "cycle $&j codes $&plus $&minus pad $&applied_mv skew $&skew slope $&slope threshold $&tracked_mv $&minus_mv"

  * next pad level, on the tracked slicer's threshold
  * Only the tracked slicer's edges come before the retime edge for certain, so each phase
  * keeps the threshold of the slicer it tracks, and both at code 0.
  if phase eq 0
    let results[0] = tracked_mv
    let results[1] = minus_mv
    let pad_mv = tracked_mv
  end
  if phase eq 1
    let results[2] = tracked_mv
    let pad_mv = tracked_mv
  end
  if phase eq 2
    let results[3] = tracked_mv
    let pad_mv = tracked_mv
    let down_beyond = tracked_mv lt low_mv
    if down_beyond
      let results[3] = low_mv
    end
  end
  if j eq per_phase - 1
    let lost_at_zero = missing
    let pad_mv = results[0] + 63*3
  end
  if j eq 2*per_phase - 1
    let pad_mv = results[1] - (results[2] - results[0])
  end
  if pad_mv gt high_mv
    let pad_mv = high_mv
  end
  if pad_mv lt low_mv
    let pad_mv = low_mv
  end
  let j = j + 1
end

let zero_plus_mv = results[0]
let zero_minus_mv = results[1]
let up_mv = results[2] - results[0]
let down_mv = results[1] - results[3]
let range_mv = up_mv
if down_mv lt up_mv
  let range_mv = down_mv
end
echo "threshold_code0_plus_mv = $&zero_plus_mv"
echo "threshold_code0_minus_mv = $&zero_minus_mv"
echo "up_mv = $&up_mv"
echo "down_mv = $&down_mv"
echo "down_lower_bound = $&down_beyond"
* Both edges must come at code 0, so a lost one there leaves the range unprinted and the row
* fails as not measured.
if lost_at_zero eq 0
  echo "range_mv = $&range_mv"
end
.endc
