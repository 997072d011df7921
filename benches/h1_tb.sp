* slicer threshold over the h1 codes around a +40 mV trim and from trim code 0, the DR1 decision at
* 120 mV and the DR7 h1 code

.include $ROOT/circuits/slicer.sp
.include $ROOT/benches/channel_levels.sp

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

* What is measured: each code's threshold is the pad level at which both edges of the
* slicer reach its comparator together, at mid-rail. Each cycle the pad sits on the
* threshold predicted for the tracked slicer's code, and the threshold is that pad level
* less the slicer's edge skew over the converter pair's slope, so one cycle gives one code.
* The comparator decides a little later than that: it needs the reference edge about 0.5 ps
* ahead at code 0 and more as the heavier codes slow that edge, so the true threshold rises
* a few mV faster than this one over the range. The DR1 case finds the true threshold by
* the comparator's decisions and prints the difference there.
* Codes are written just after a retime edge, when the trim delays' internal nodes are low,
* and the pad follows VREF as sampled in each cycle, since VREF settles over the first
* tens of ns.
* Stages: 0, code 0 on both slicers. 1, up: the plus slicer from code 1, the trim code t
* is the one nearest +40 mV, and the minus slicer follows t - h1 from there, until
* h1 = 46, which covers 120 mV and the DR7 codes. 2, the plus slicer at 63. 3, the minus
* slicer at t - 63. 4, back: the minus slicer from eight codes past 120 mV below t, and t
* codes further, so that it passes 120 mV below code 0 as well, up to code -1, since codes
* t - h1 of 0 and above are the plus slicer's from the way up. 5, both
* slicers at t again. 6, DR1: the plus slicer at the code nearest 120 mV above t, its
* threshold after a 0 by five halvings from 8 mV under to 40 mV over the edge threshold.
* 7, after one more 0, the pad 5 mV above that threshold, and the decision against the
* retime edge. 8, DR7: at gain 2 the plus slicer's codes at the threshold nearest VREF and at
* two static levels 200 and 120 mV above VREF, the (1, 1) and (1, 0) levels of a 40 mV h1.
* Code 63 is read first, and a level above its threshold ends DR7 unmeasured. At gain 2 that
* threshold is about 238 mV at slow and 225 mV at fast, so the levels sit below the plan's
* first estimate of 240 and 160 mV. The same run then brackets the (1, 0) and (1, 1) levels
* that the project's channel gives at the eye centre, which the generated channel levels file
* picks by VDDQ. A channel level above code 63's threshold, or a VDDQ of no corner, leaves the
* channel case unmeasured and the static case as it is.
* Only the vectors read below are kept.
save v(vdd) v(vref) v(retime) v(in_en) v(q_plus) v(qb_plus) v(xmux.plus_r)
save v(xplus.late_sig) v(xplus.late_ref) v(xplus.edge_sig) v(xplus.edge_ref)
save v(xminus.late_sig) v(xminus.late_ref) v(xminus.edge_sig) v(xminus.edge_ref)
let period = 1250e-12
let first_stop = 1420e-12
stop when time > $&first_stop
* The run stops itself after the DR7 cycles; held codes at slow can take it past 200 ns.
* The step stays at 10 ps. At slow, 15, 20 and 25 ps took the largest h1 step from 7.90 to
* 7.93, 8.08 and 8.12 mV and moved the DR1 slack by 2 to 8 ps, while 5 ps moved them by
* 0.01 mV and 0.6 ps.
tran 10p 400n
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

* thresholds in mV against VREF by code, at index code + 63
let threshold = vector(127)
let known = vector(127)*0
let trim = -1
let reach = 46
let back_reach = reach
let back_start = -reach
let pad_mv = 0
let step_mv = 3
let slope = 0.5
let previous_pad = 0
let previous_pair = 0
let previous_threshold = 0
let stage = 0
let repeats = 2
let plus = 0
let minus = 0
let tracked = 1
let dr1_code = 0
let low = 0
let high = 0
let decided = 0
let return_mv = 0
let dr1_slack_ps = 0
let dr1_decided = 0
let dr1_retimed = 0
let dr1_threshold = 0
let dr1_overdrive_mv = 0
let preset_mv = 0
let presets_missed = 0
let last_preset = 0
let qb_at_retime = 0
let low_mv = -170
let high_mv = 300
let minus_top_bound = 0
let fresh = 1
let holds = 0
let hold = 0
let cycle = 0
let slope_floor = 0.2

* DR7 state: gain-2 thresholds of the plus slicer by code, the target being bracketed
* (0 for the threshold nearest VREF, then the two levels) and its lower code
let gain2_threshold = vector(127)*0
let gain2_known = vector(127)*0
let level11 = 200
let level10 = 120
let dr7_phase = 0
let dr7_first = 0
let dr7_failed = 0
let dr7_reads = 0
let dr7_next = 0
let last_code = 0
let last_value = 0
let previous_code = 0
let previous_value = 0
let local_step = 6
let step1 = 3
let step2 = 6
let target = 0
let bracket_low = 0
let trim2 = 0
let level10_codes = 0
let level11_codes = 0
let dr7_read_limit = 40

* channel case state, its levels 0 at a VDDQ that no corner has
let channel11 = channel_level11_mv
let channel10 = channel_level10_mv
let channel_failed = (channel10 le 0) or (channel11 le channel10)
let channel10_codes = 0
let channel11_codes = 0
if channel_failed
  echo "dr7 channel case not run: VDDQ $&channel_vddq V is none of the corners' 1.14, 1.2 and 1.26 V"
end
while stage lt 9
  * pad range, above the point where the signal detector fires as soon as it is enabled
  if pad_mv lt low_mv
    let pad_mv = low_mv
  end
  if pad_mv gt high_mv
    let pad_mv = high_mv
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

  * one cycle, then the tracked slicer's edges, VREF at its sampling instant and the decision
  * A cycle's edges are looked for from 300 ps after the previous retime edge, once the
  * reset has cleared a late edge of the previous cycle and before the next sample. The
  * DR1 cycle runs on past its retime edge to read the retime flop.
  if dr7_first eq 1
    let read_at = read_at - 300e-12
    let dr7_first = 0
  end
  let start = read_at + 300e-12
  let read_at = read_at + period
  if stage eq 7
    let read_at = read_at + 300e-12
  end
  delete all
  stop when time > $&read_at
  resume
  let last = length(time) - 1
  let decided = v(q_plus)[last] gt half
  meas tran vref_sampled find v(vref) when v(in_en)=$&half fall=1 td=$&start

  * Edge differences are measured directly, since absolute times late in the run keep too
  * few digits.
  * An edge that never comes before the retime edge leaves the sentinel of 1 s. Only the
  * minus slicer at t - 63 can lose one, its delayed signal edge, and its threshold then lies
  * under the pad range.
  let skew_s = 1
  let pair_s = 1
  if tracked eq 1
    meas tran skew_s trig v(xplus.late_ref) val=$&half rise=1 td=$&start targ v(xplus.late_sig) val=$&half rise=1 td=$&start
    meas tran pair_s trig v(xplus.edge_ref) val=$&half rise=1 td=$&start targ v(xplus.edge_sig) val=$&half rise=1 td=$&start
    let code = plus
  else
    meas tran skew_s trig v(xminus.late_ref) val=$&half rise=1 td=$&start targ v(xminus.late_sig) val=$&half rise=1 td=$&start
    meas tran pair_s trig v(xminus.edge_ref) val=$&half rise=1 td=$&start targ v(xminus.edge_sig) val=$&half rise=1 td=$&start
    let code = minus
  end
  let missing = (skew_s eq 1) or (pair_s eq 1)
  if missing
    let skew_s = 1e-9
    let pair_s = previous_pair*1e-12
  end
  let skew = skew_s*1e12
  let pair = pair_s*1e12
  let applied_mv = (pad_level - vref_sampled)*1000
  if (fresh eq 0) and (missing eq 0) and (abs(applied_mv - previous_pad) gt 2)
    let new_slope = (pair - previous_pair)/(applied_mv - previous_pad)
    if (new_slope gt slope_floor) and (new_slope lt 1.5)
      let slope = new_slope
    end
  end
  let previous_pad = applied_mv
  let previous_pair = pair
  let fresh = 0
  let measured = applied_mv - skew/slope
  let vref_level = vref_sampled
  echo "cycle $&cycle stage $&stage codes $&plus $&minus pad $&applied_mv skew $&skew threshold $&measured decision $&decided"
  let cycle = cycle + 1
  let repeats = repeats - 1

  * a code held for more than one cycle is read on the last
  if (repeats gt 0) and (stage lt 6)
    let pad_mv = measured
  end
  if (repeats le 0) or (stage ge 6)
    let next_stage = stage

    * A 1 that is never decided leaves the slack unprinted, so the row fails as not measured.
    if stage eq 7
      * A pair near balance lifts both outputs for a while, so the decision is q's last rise.
      meas tran q_peak max v(q_plus) from=$&start to=$&read_at
      if q_peak gt half
        meas tran retime_rise when v(retime)=$&half rise=1 from=$&start to=$&read_at
        meas tran q_rise when v(q_plus)=$&half rise=last from=$&start to=$&read_at
        let dr1_slack_ps = (retime_rise - q_rise)*1e12
        meas tran qb_at_retime find v(qb_plus) at=$&retime_rise
        let dr1_decided = 1
      end
      let dr1_retimed = v(xmux.plus_r)[last] gt half
      let dr1_overdrive_mv = applied_mv - dr1_threshold

      * DR7 starts at gain 2 with the plus slicer at code 0. The converter's slope halves, so
      * the slope starts afresh from half the gain-1 value and may fall further.
      alter @vgain2[dc] = $&supply
      let dr7_first = 1
      let plus = 0
      let tracked = 1
      let step1 = (threshold[71] - threshold[63])/8
      let pad_mv = threshold[63]
      let slope = slope/2
      let slope_floor = 0.05
      let fresh = 1
      let holds = 0
      let next_stage = 8
    end

    * DR7: each code is read again until the pad sits within 0.5 mV of its threshold, since
    * at slow the converter keeps about a third of a pad step into the next cycle.
    if stage eq 8
      if (abs(measured - applied_mv) gt 0.5) and (holds lt 5) and (missing eq 0)
        let holds = holds + 1
        let pad_mv = measured
      else
        let holds = 0
        if dr7_phase le 4
          let dr7_failed = dr7_failed + missing
        else
          let channel_failed = channel_failed + missing
        end
        let dr7_reads = dr7_reads + 1
        let gain2_threshold[plus + 63] = measured
        let gain2_known[plus + 63] = 1
        let previous_code = last_code
        let previous_value = last_value
        let last_code = plus
        let last_value = measured
        if dr7_phase eq 1
          let step2 = (gain2_threshold[126] - gain2_threshold[63])/63
          let target = 0
          let dr7_phase = 2
          if gain2_threshold[126] le channel11
            let channel_failed = 1
          end
          if (step2 le 0) or (gain2_threshold[126] le level11)
            let dr7_failed = 1
            let dr7_phase = 7
          end
        end
        if dr7_phase eq 0
          let dr7_next = 63
          let dr7_phase = 1
        end

        * The target lies between codes k and k + 1, read once each, the next code from a secant
        * through the last two codes read. Phases 2 to 4 are the static case, 5 and 6 the
        * channel's, which may read 16 codes more.
        let local_step = step2
        if (dr7_phase ge 2) and (last_code ne previous_code)
          let local_step = (last_value - previous_value)/(last_code - previous_code)
          if local_step le 0
            let local_step = step2
          end
        end
        let bracket_low = last_code + floor((target - last_value)/local_step)
        let resolving = (dr7_phase ge 2) and (dr7_phase le 6)
        while resolving
          let k = bracket_low
          if (k lt -63) or (k gt 62) or (dr7_reads gt dr7_read_limit)
            if dr7_phase le 4
              let dr7_failed = 1
            end
            let channel_failed = 1
            let dr7_phase = 7
            break
          end
          if gain2_known[k + 63] eq 0
            let dr7_next = k
            break
          end
          if gain2_known[k + 64] eq 0
            let dr7_next = k + 1
            break
          end
          if gain2_threshold[k + 63] gt target
            let bracket_low = k - 1
          else
            if gain2_threshold[k + 64] le target
              let bracket_low = k + 1
            else
              let fraction = (target - gain2_threshold[k + 63])/(gain2_threshold[k + 64] - gain2_threshold[k + 63])
              if dr7_phase eq 6
                let channel11_codes = k + fraction
              end
              if dr7_phase eq 5
                let channel10_codes = k + fraction
                let target = channel11
              end
              if dr7_phase eq 4
                let level11_codes = k + fraction
                let target = channel10
                let dr7_read_limit = dr7_reads + 16
              end
              if dr7_phase eq 3
                let level10_codes = k + fraction
                let target = level11
              end
              if dr7_phase eq 2
                let trim2 = k + (fraction gt 0.5)
                let target = level10
              end
              let dr7_phase = dr7_phase + 1
              if (dr7_phase eq 5) and channel_failed
                let dr7_phase = 7
              end
              let bracket_low = last_code + floor((target - last_value)/local_step)
            end
          end
          let resolving = (dr7_phase ge 2) and (dr7_phase le 6)
        end

        if dr7_phase ge 7
          alter @vgain2[dc] = 0
          let next_stage = 9
        else
          let plus = dr7_next
          if dr7_phase eq 1
            let pad_mv = level11 + 10
          else
            let pad_mv = last_value + (dr7_next - last_code)*local_step
          end
        end
      end
    end

    * The comparator leans toward its previous decision, and a 1 after a 0 is the late case, so
    * every DR1 trial follows a cycle with the pad 40 mV under the edge threshold, a sure 0.
    * The first cycle settles the new code, then come five halvings, each a preset cycle and
    * a trial, and a last preset before the DR1 cycle.
    if stage eq 6
      if (repeats % 2) eq 0
        let presets_missed = presets_missed + decided
        let last_preset = decided
      end
      if ((repeats % 2) eq 1) and (repeats lt 10)
        if decided
          let high = pad_mv
        else
          let low = pad_mv
        end
      end
      if (repeats % 2) eq 0
        let pad_mv = (low + high)/2
      else
        let pad_mv = preset_mv
      end
      if repeats eq 0
        let dr1_threshold = (low + high)/2
        let pad_mv = dr1_threshold + 5
        let next_stage = 7
      end
    end

    if stage eq 5
      let return_mv = measured
      let best = 1000
      let h = 0
      while h le reach
        if known[trim + h + 63] eq 1
          let distance = abs(threshold[trim + h + 63] - threshold[trim + 63] - 120)
          if distance lt best
            let best = distance
            let dr1_code = trim + h
          end
        end
        let h = h + 1
      end
      let plus = dr1_code
      let minus = 2*trim - dr1_code
      let tracked = 1
      let low = threshold[dr1_code + 63] - 8
      let high = threshold[dr1_code + 63] + 40
      let preset_mv = threshold[dr1_code + 63] - 40
      let pad_mv = preset_mv
      let repeats = 11
      let next_stage = 6
    end

    * A code whose pad missed its threshold by more than 0.5 mV is held for up to five more
    * cycles, since at slow the pad settles slowly after a jump or a stretch at the range's end.
    let hold = (stage eq 4) and (abs(measured - applied_mv) gt 0.5) and (holds lt 5) and (measured gt low_mv)
    if hold
      let holds = holds + 1
      let pad_mv = measured
      let repeats = 1
    end
    if (stage eq 4) and (hold eq 0)
      let holds = 0
      let threshold[code + 63] = measured
      let known[code + 63] = 1
      let step_mv = 3
      if code gt back_start
        let step_mv = measured - previous_threshold
      end
      let previous_threshold = measured
      let minus = minus + 1
      let plus = 2*trim - minus
      let pad_mv = measured + step_mv
      let repeats = 1
      if minus ge 0
        let minus = trim
        let plus = trim
        let pad_mv = threshold[trim + 63]
        let repeats = 2
        let next_stage = 5
      end
    end

    * The back sweep starts after a long jump of the pad, which takes a few cycles to settle at
* slow, so its first code gets six cycles, it starts eight codes past 120 mV, and its slope
* starts afresh rather than from the far end of the converter.
    * A threshold below the pad range is taken at its end, as a lower bound on the shift.
    if stage eq 3
      let threshold[code + 63] = measured
      let known[code + 63] = 1
      if measured lt low_mv
        let threshold[code + 63] = low_mv
        let minus_top_bound = 1
      end
      let h = reach
      while h ge 0
        if threshold[trim + h + 63] - threshold[trim + 63] gt 120
          let back_reach = h + 8
        end
        let h = h - 1
      end
      if back_reach gt reach
        let back_reach = reach
      end
      * The sweep starts trim codes further down, so that it also reaches 120 mV below code 0,
      * and the pad starts on the mean step of the plus side for those codes.
      let back_extra = trim
      if trim - back_reach - back_extra lt -63
        let back_extra = trim - back_reach + 63
      end
      let back_start = trim - back_reach - back_extra
      let minus = back_start
      let plus = 2*trim - back_start
      let pad_mv = 2*threshold[trim + 63] - threshold[trim + back_reach + 63]
      let pad_mv = pad_mv - back_extra*(threshold[trim + back_reach + 63] - threshold[trim + 63])/back_reach
      let repeats = 6
      let slope = 0.5
      let fresh = 1
      let next_stage = 4
    end

    if stage eq 2
      let threshold[126] = measured
      let known[126] = 1
      let minus = trim - 63
      let tracked = 2
      let pad_mv = 2*threshold[trim + 63] - measured
      let repeats = 2
      let next_stage = 3
    end

    if stage eq 1
      let threshold[code + 63] = measured
      let known[code + 63] = 1
      let step_mv = measured - previous_threshold
      let previous_threshold = measured
      if (trim lt 0) and (measured - threshold[63] ge 40)
        let trim = code
        if (measured - threshold[63] - 40) gt (40 - threshold[code + 62] + threshold[63])
          let trim = code - 1
        end
      end
      let plus = code + 1
      let minus = plus
      if trim ge 0
        let minus = 2*trim - plus
      end
      let pad_mv = measured + step_mv
      let repeats = 1
      if (plus gt 63) or ((trim ge 0) and (plus gt trim + reach))
        let plus = 63
        let minus = 2*trim - 63
        let pad_mv = measured + step_mv*(63 - code)
        let repeats = 2
        let next_stage = 2
      end
    end

    if stage eq 0
      let threshold[63] = measured
      let known[63] = 1
      let previous_threshold = measured
      let plus = 1
      let minus = 1
      let pad_mv = measured + 3
      let repeats = 1
      let next_stage = 1
    end
    if minus lt -63
      let minus = -63
    end
    if plus gt 63
      let plus = 63
    end
    let stage = next_stage
  end
end

* shifts from the trim code's threshold, h1 up on the plus side and down on the minus side
let base = threshold[trim + 63]
let plus_top_mv = threshold[126] - base
let minus_top_code = trim - 63
let minus_top_mv = base - threshold[minus_top_code + 63]
let range_mv = plus_top_mv
if minus_top_mv lt plus_top_mv
  let range_mv = minus_top_mv
end

* largest step between adjacent h1 codes while the shift is below 120 mV, both sides
let largest = 0
let counted = 0
let h = 0
while h lt reach
  let lower = trim + h + 63
  if (known[lower] eq 1) and (known[lower + 1] eq 1) and (threshold[lower] - base lt 120)
    let step = abs(threshold[lower + 1] - threshold[lower])
    let counted = counted + 1
    if step gt largest
      let largest = step
    end
  end
  let upper = trim - h + 63
  if (known[upper] eq 1) and (known[upper - 1] eq 1) and (base - threshold[upper] lt 120)
    let step = abs(threshold[upper] - threshold[upper - 1])
    let counted = counted + 1
    if step gt largest
      let largest = step
    end
  end
  let h = h + 1
end

* largest step between adjacent codes of a slicer with no offset to cancel: from trim code 0 the
* plus slicer up and the minus slicer down, every step until the shift has reached 120 mV. A side
* whose codes stop or leave a gap before 120 mV leaves the figure unprinted.
let base0 = threshold[63]
let largest_up0 = 0
let largest_down0 = 0
let counted0 = 0
let up_open = 1
let down_open = 1
let reached_up0 = 0
let reached_down0 = 0
let h = 0
while h lt 63
  if up_open eq 1
    let lower = h + 63
    if (known[lower] eq 0) or (known[lower + 1] eq 0)
      let up_open = 0
    else
      let step = abs(threshold[lower + 1] - threshold[lower])
      let counted0 = counted0 + 1
      if step gt largest_up0
        let largest_up0 = step
      end
      if threshold[lower + 1] - base0 ge 120
        let reached_up0 = 1
        let up_open = 0
      end
    end
  end
  if down_open eq 1
    let upper = 63 - h
    if (known[upper] eq 0) or (known[upper - 1] eq 0)
      let down_open = 0
    else
      let step = abs(threshold[upper] - threshold[upper - 1])
      let counted0 = counted0 + 1
      if step gt largest_down0
        let largest_down0 = step
      end
      if base0 - threshold[upper - 1] ge 120
        let reached_down0 = 1
        let down_open = 0
      end
    end
  end
  let h = h + 1
end
let largest0 = largest_up0
if largest_down0 gt largest0
  let largest0 = largest_down0
end

* DR7: the same code count at the trim code and 30 codes up, where the gain-2 levels sit
let dr7_codes = 1
let best = 1000
let h = 1
while h le 16
  let distance = abs(threshold[trim + h + 63] - base - 40)
  if distance lt best
    let best = distance
    let dr7_codes = h
  end
  let h = h + 1
end
let dr7_trim_mv = threshold[trim + dr7_codes + 63] - base
let dr7_levels_mv = threshold[trim + 30 + dr7_codes + 63] - threshold[trim + 30 + 63]

* DR7: the h1 code as the logic derives it from the gain-2 levels, with the gain-2 ratio
* measured on the (1, 0) level, applied at gain 1 about the gain-1 offset code. Its error
* is counted against the code count whose threshold shift is exactly half the level
* difference.
let trim1 = 0
let best = 1000
let c = 0
while (c le trim + reach) and (c le 63)
  if (known[c + 63] eq 1) and (abs(threshold[c + 63]) lt best)
    let best = abs(threshold[c + 63])
    let trim1 = c
  end
  let c = c + 1
end
* the static case at index 0, the channel's at 1
let case_level11 = vector(2)
let case_level10 = vector(2)
let case_level11_codes = vector(2)
let case_level10_codes = vector(2)
let case_done = vector(2)
let case_level11[0] = level11
let case_level10[0] = level10
let case_level11_codes[0] = level11_codes
let case_level10_codes[0] = level10_codes
let case_done[0] = (dr7_phase ge 5) and (dr7_failed eq 0)
let case_level11[1] = channel11
let case_level10[1] = channel10
let case_level11_codes[1] = channel11_codes
let case_level10_codes[1] = channel10_codes
let case_done[1] = (dr7_phase eq 7) and (dr7_failed eq 0) and (channel_failed eq 0)
let case_gain1_codes = vector(2)
let case_ratio = vector(2)
let case_h1 = vector(2)
let case_applied_mv = vector(2)
let case_true_mv = vector(2)
let case_ideal = vector(2)
let case_accepted = vector(2)
let dr7_case = 0
while dr7_case lt 2
  let target10 = case_level10[dr7_case]
  let target11 = case_level11[dr7_case]
  let gain1_codes = -1
  let c = trim1
  while (c lt trim + reach) and (c lt 63)
    if (known[c + 63] eq 1) and (known[c + 64] eq 1) and (threshold[c + 63] le target10) and (threshold[c + 64] gt target10)
      let gain1_codes = c + (target10 - threshold[c + 63])/(threshold[c + 64] - threshold[c + 63])
    end
    let c = c + 1
  end
  let stepped10 = case_level10_codes[dr7_case] - trim2
  let stepped10_gain1 = gain1_codes - trim1
  let difference = case_level11_codes[dr7_case] - case_level10_codes[dr7_case]
  let ratio = 0
  if stepped10 gt 0
    let ratio = stepped10_gain1/stepped10
  end
  let accepted = (case_done[dr7_case] eq 1) and (gain1_codes ge 0) and (stepped10 gt 0) and (difference gt 0) and (difference lt 2*stepped10)
  let h1_code = floor(difference/2*ratio + 0.5)
  if h1_code gt 63
    let h1_code = 63
  end
  let true_mv = (target11 - target10)/2
  let applied_mv = 0
  let ideal = -1
  if trim1 + h1_code gt 63
    let accepted = 0
  end
  if accepted
    let accepted = (known[trim1 + h1_code + 63] eq 1) and (known[trim1 - h1_code + 63] eq 1)
  end
  if accepted
    let applied_mv = (threshold[trim1 + h1_code + 63] - threshold[trim1 - h1_code + 63])/2
    let previous_shift = 0
    let x = 1
    while (x le 63) and (ideal lt 0)
      if (trim1 + x gt 63) or (trim1 - x lt -63)
        break
      end
      if (known[trim1 + x + 63] eq 0) or (known[trim1 - x + 63] eq 0)
        break
      end
      let shift = (threshold[trim1 + x + 63] - threshold[trim1 - x + 63])/2
      if shift ge true_mv
        let ideal = x - 1 + (true_mv - previous_shift)/(shift - previous_shift)
      end
      let previous_shift = shift
      let x = x + 1
    end
  end
  let case_gain1_codes[dr7_case] = gain1_codes
  let case_ratio[dr7_case] = ratio
  let case_h1[dr7_case] = h1_code
  let case_applied_mv[dr7_case] = applied_mv
  let case_true_mv[dr7_case] = true_mv
  let case_ideal[dr7_case] = ideal
  let case_accepted[dr7_case] = accepted and (ideal ge 0)
  let dr7_case = dr7_case + 1
end
let level10_gain1 = case_gain1_codes[0]
let dr7_ratio = case_ratio[0]
let dr7_h1 = case_h1[0]
let dr7_applied_mv = case_applied_mv[0]
let dr7_true_mv = case_true_mv[0]
let dr7_ideal = case_ideal[0]
let dr7_error_codes = abs(dr7_h1 - dr7_ideal)
let channel10_gain1 = case_gain1_codes[1]
let channel_ratio = case_ratio[1]
let channel_h1 = case_h1[1]
let channel_applied_mv = case_applied_mv[1]
let channel_true_mv = case_true_mv[1]
let channel_ideal = case_ideal[1]
let dr7_channel_error_codes = abs(channel_h1 - channel_ideal)

let code0_mv = threshold[63]
let trim_mv = base - code0_mv
let return_error_mv = return_mv - base
let dr1_h1_mv = threshold[dr1_code + 63] - base
let dr1_threshold_mv = dr1_threshold - code0_mv
let dr1_comparator_mv = dr1_threshold - threshold[dr1_code + 63]
echo "trim_code = $&trim"
echo "trim_mv = $&trim_mv"
echo "plus_top_mv = $&plus_top_mv"
echo "minus_top_mv = $&minus_top_mv"
echo "minus_top_lower_bound = $&minus_top_bound"
echo "range_mv = $&range_mv"
echo "steps_counted = $&counted"
echo "step_mv = $&largest"
echo "steps_counted_code0 = $&counted0"
echo "step_code0_plus_mv = $&largest_up0"
echo "step_code0_minus_mv = $&largest_down0"
if (reached_up0 eq 1) and (reached_down0 eq 1)
  echo "step_code0_mv = $&largest0"
end
echo "return_error_mv = $&return_error_mv"
echo "dr7_codes = $&dr7_codes"
echo "dr7_trim_mv = $&dr7_trim_mv"
echo "dr7_levels_mv = $&dr7_levels_mv"
echo "dr1_code = $&dr1_code"
echo "dr1_h1_mv = $&dr1_h1_mv"
echo "dr1_threshold_mv = $&dr1_threshold_mv"
echo "dr1_comparator_mv = $&dr1_comparator_mv"
echo "dr1_overdrive_mv = $&dr1_overdrive_mv"
echo "dr1_retimed = $&dr1_retimed"
echo "dr1_qb_at_retime_v = $&qb_at_retime"
* A DR1 cycle that does not follow a 0 is not the case, and its slack is left unprinted.
echo "dr1_presets_missed = $&presets_missed"
if (dr1_decided eq 1) and (last_preset eq 0)
  echo "dr1_slack_ps = $&dr1_slack_ps"
end
* A level out of reach, a lost edge or codes outside the sweeps leave the error unprinted.
let dr7_top_mv = gain2_threshold[126]
echo "dr7_gain2_top_mv = $&dr7_top_mv"
if case_accepted[0] eq 1
  echo "dr7_gain2_trim = $&trim2"
  echo "dr7_level11_codes = $&level11_codes"
  echo "dr7_level10_codes = $&level10_codes"
  echo "dr7_gain1_trim = $&trim1"
  echo "dr7_level10_gain1_codes = $&level10_gain1"
  echo "dr7_ratio = $&dr7_ratio"
  echo "dr7_h1_code = $&dr7_h1"
  echo "dr7_applied_mv = $&dr7_applied_mv"
  echo "dr7_true_mv = $&dr7_true_mv"
  echo "dr7_ideal_codes = $&dr7_ideal"
  echo "dr7_error_codes = $&dr7_error_codes"
end
echo "dr7_channel_level11_mv = $&channel11"
echo "dr7_channel_level10_mv = $&channel10"
if case_accepted[1] eq 1
  echo "dr7_channel_gain2_trim = $&trim2"
  echo "dr7_channel_level11_codes = $&channel11_codes"
  echo "dr7_channel_level10_codes = $&channel10_codes"
  echo "dr7_channel_gain1_trim = $&trim1"
  echo "dr7_channel_level10_gain1_codes = $&channel10_gain1"
  echo "dr7_channel_ratio = $&channel_ratio"
  echo "dr7_channel_h1_code = $&channel_h1"
  echo "dr7_channel_applied_mv = $&channel_applied_mv"
  echo "dr7_channel_true_mv = $&channel_true_mv"
  echo "dr7_channel_ideal_codes = $&channel_ideal"
  echo "dr7_channel_error_codes = $&dr7_channel_error_codes"
end
.endc
