* slicer core decision time, threshold at VREF + 160 mV, pad 5 mV above it

* blocks outside the core
.include $ROOT/circuits/bias.sp
.include $ROOT/circuits/ramp.sp
.include $ROOT/circuits/trim_delay.sp

* supplies, one each for core, ramp and trim delays
Vdd vdd 0 {vdd}
Vdd_core vdd_core 0 {vdd}
Vdd_ramp vdd_ramp 0 {vdd}
Vdd_trim vdd_trim 0 {vdd}
.param vref_level={0.7*vddq}
.param period=1250p

* bias and reference
Xbias nbias pbias vdd 0 bias
Vvref vref_src 0 {vref_level}
Rvref vref_src vref 1k
Cvref vref 0 2p

* pad behind 50 ohm with its 200 fF, at VREF + 160 mV moved by lift
* The first two cycles convert the prior level, which sets the previous decision, and the pad
* moves to the level under test while the second cycle tracks.
Vlift lift 0 0
Vprior prior 0 0
Bpad pad_src 0 V = {vref_level} + 0.16 + v(prior)
+ + (v(lift) - v(prior))*min(max((time - 2250p)/50p, 0), 1)
Rpad pad_src pad 50
Cpad pad 0 200f

* phase controls as the phase generator gives them at slow, 40 ps edges behind 50 ohm
* Sampling instant 90 ps into each cycle, ramp_en and cmp_en 20 ps later, both down at
* 810 ps (retime), top_rst_b down at 830 ps and in_en back at 930 ps.
Vrst rst_src 0 PULSE(0 {vdd} 30p 40p 40p 780p {period})
Vin in_src 0 PULSE({vdd} 0 70p 40p 40p 840p {period})
Vramp ramp_src 0 PULSE(0 {vdd} 90p 40p 40p 700p {period})
Vcmp cmp_src 0 PULSE(0 {vdd} 90p 40p 40p 700p {period})
Rrst rst_src top_rst_b 50
Rin in_src in_en 50
Rramp ramp_src ramp_en 50
Rcmp cmp_src cmp_en 50

* reference trim code, sign 0
Vm5 m5 0 0
Vm4 m4 0 0
Vm3 m3 0 0
Vm2 m2 0 0
Vm1 m1 0 0
Vm0 m0 0 0

* core with its ramp and trim delays
Xcore pad vref 0 0 top top_rst_b in_en cmp_en edge_sig edge_ref late_sig late_ref q qb vdd_core 0
+ slicer_core
Xramp top ramp_en 0 nbias vdd_ramp 0 ramp
Xtsig edge_sig 0 0 m5 m4 m3 m2 m1 m0 nbias pbias late_sig vdd_trim 0 trim_delay unit=1.35u
Xtref edge_ref vdd 0 m5 m4 m3 m2 m1 m0 nbias pbias late_ref vdd_trim 0 trim_delay

* next stage, the dfe_mux retime flop D inputs
Xq_load q_flop 0 q vdd vdd 0 sg13g2_dfrbpq_1
Xqb_load qb_flop 0 qb vdd vdd 0 sg13g2_dfrbpq_1

.control
* Runs 1 and 2 are two cycles each: the first settles the trim delays' floating bottom plates,
* the second is measured. The threshold runs and the decision runs are three cycles: two at
* the prior level and the third, measured, at the level under test.
let c2 = 1250e-12
let c3 = 2500e-12
let c4 = 3750e-12

* run 1: shortest delays, pad at VREF + 160 mV
alter @vprior[dc] = 0
tran 2p 2.5n
let supply = v(vdd)[0]
let half = supply/2
meas tran es_a when v(edge_sig)=$&half rise=1 from=$&c2 to=$&c3
meas tran ls when v(late_sig)=$&half rise=1 from=$&c2 to=$&c3
meas tran lr when v(late_ref)=$&half rise=1 from=$&c2 to=$&c3
set edge_pass = "$&es_a"
let skew0 = (ls - lr)*1e12
set skew_pass = "$&skew0"

* run 2: code 48, pad at VREF + 100 mV, for the gain and the trim step
alter @vm5[dc] = $&supply
alter @vm4[dc] = $&supply
alter @vlift[dc] = -0.06
alter @vprior[dc] = -0.06
tran 2p 2.5n
let supply = v(vdd)[0]
let half = supply/2
meas tran es_b when v(edge_sig)=$&half rise=1 from=$&c2 to=$&c3
meas tran ls when v(late_sig)=$&half rise=1 from=$&c2 to=$&c3
meas tran lr when v(late_ref)=$&half rise=1 from=$&c2 to=$&c3
let gain = 60/(($edge_pass - es_b)*1e12)
let step = ($skew_pass - 60/gain - (ls - lr)*1e12)/48
let code = floor($skew_pass/step + 0.5)
let step_mv = step*gain
set gain_pass = "$&gain"
set step_pass = "$&step"
set step_mv_pass = "$&step_mv"
set code_pass = "$&code"

* reference code for VREF + 160 mV
let bits = vector(6)
let rest = code
let k = 5
while k ge 0
  let weight = 2^k
  if rest ge weight
    let bits[k] = supply
    let rest = rest - weight
  else
    let bits[k] = 0
  end
  let k = k - 1
end
let b5 = bits[5]
let b4 = bits[4]
let b3 = bits[3]
let b2 = bits[2]
let b1 = bits[1]
let b0 = bits[0]
alter @vm5[dc] = $&b5
alter @vm4[dc] = $&b4
alter @vm3[dc] = $&b3
alter @vm2[dc] = $&b2
alter @vm1[dc] = $&b1
alter @vm0[dc] = $&b0

* threshold that code sets, found by the comparator itself in five halvings of +/-16 mV,
* once after a 1 (prior 150 mV above VREF + 160 mV) and once after a 0 (150 mV below)
* A pad above the threshold fires the reference edge first, and q is then high at retime,
* 720 ps after the sampling instant at slow.
foreach prior 0.15 -0.15
  set low_pass = "-0.016"
  set high_pass = "0.016"
  alter @vprior[dc] = $prior
  repeat 5
    let low = $low_pass
    let high = $high_pass
    let middle = (low + high)/2
    set middle_pass = "$&middle"
    alter @vlift[dc] = $&middle
    tran 2p 3.75n
    let half = v(vdd)[0]/2
    meas tran ts when v(in_en)=$&half fall=1 from=$&c3 to=$&c4
    let tend = ts + 720e-12
    meas tran q_end find v(q) at=$&tend
    if q_end gt half
      set high_pass = "$middle_pass"
    else
      set low_pass = "$middle_pass"
    end
  end
  let threshold = 160 + ($low_pass + $high_pass)/2*1000
  if $prior gt 0
    set threshold_1 = "$&threshold"
  else
    set threshold_0 = "$&threshold"
  end
end

* decision runs: pad 5 mV above each threshold, after a 1 and after a 0
* A pair close to metastable can lift both outputs for a while, so the decision is q's last
* rise before retime, with q and qb at clear logic levels then.
set decision_pass = "0"
set settled_pass = "1"
foreach prior 0.15 -0.15
  if $prior gt 0
    let lift = ($threshold_1 + 5 - 160)/1000
  else
    let lift = ($threshold_0 + 5 - 160)/1000
  end
  alter @vlift[dc] = $&lift
  alter @vprior[dc] = $prior
  tran 2p 3.75n
  let supply = v(vdd)[0]
  let half = supply/2
  meas tran ts when v(in_en)=$&half fall=1 from=$&c3 to=$&c4
  let tend = ts + 720e-12
  meas tran tq when v(q)=$&half rise=last from=$&ts to=$&tend
  meas tran q_end find v(q) at=$&tend
  meas tran qb_end find v(qb) at=$&tend
  let settled = (q_end gt 0.75*supply) and (qb_end lt 0.25*supply)
  let decision = (tq - ts)*1e12
  let later = max(decision, $decision_pass)
  set decision_pass = "$&later"
  let both = settled and $settled_pass
  set settled_pass = "$&both"
  if $prior gt 0
    set decision_1 = "$&decision"
  else
    set decision_0 = "$&decision"
  end
end

* edges, resolve and power in the last run, the one after a 0
meas tran es when v(edge_sig)=$&half rise=1 from=$&c3 to=$&c4
meas tran er when v(edge_ref)=$&half rise=1 from=$&c3 to=$&c4
meas tran ls when v(late_sig)=$&half rise=1 from=$&c3 to=$&c4
meas tran lr when v(late_ref)=$&half rise=1 from=$&c3 to=$&c4
let glitch_end = tq + 100e-12
meas tran qb_peak max v(qb) from=$&ts to=$&glitch_end
let edge_sig = (es - ts)*1e12
let edge_ref = (er - ts)*1e12
let late_skew = (ls - lr)*1e12
let resolve = (tq - ls)*1e12
let trim_shortest = (ls - es)*1e12
meas tran i_core avg i(Vdd_core) from=$&c3 to=$&c4
meas tran i_ramp avg i(Vdd_ramp) from=$&c3 to=$&c4
meas tran i_trim avg i(Vdd_trim) from=$&c3 to=$&c4
let p_core = -i_core*supply*1e6
let p_ramp = -i_ramp*supply*1e6
let p_trim = -i_trim*supply*1e6

let gain = $gain_pass
let step = $step_pass
let step_mv = $step_mv_pass
let code = $code_pass
let threshold_after_one = $threshold_1
let threshold_after_zero = $threshold_0
let memory = threshold_after_one - threshold_after_zero
let decision = $decision_pass
let decision_after_one = $decision_1
let decision_after_zero = $decision_0
let settled = $settled_pass

* A code outside 0 to 63 cannot set the threshold, and an unsettled or wrong decision is no
* decision. The decision time is then left unprinted, so that the row fails as not measured.
if (code le 63) and (code ge 0) and (settled eq 1)
  echo "decision_ps = $&decision"
end
echo "decision_after_one_ps = $&decision_after_one"
echo "decision_after_zero_ps = $&decision_after_zero"
echo "edge_sig_ps = $&edge_sig"
echo "edge_ref_ps = $&edge_ref"
echo "trim_shortest_ps = $&trim_shortest"
echo "late_skew_ps = $&late_skew"
echo "resolve_ps = $&resolve"
echo "loser_peak_v = $&qb_peak"
echo "settled = $&settled"
echo "gain_mv_per_ps = $&gain"
echo "trim_step_ps = $&step"
echo "trim_step_mv = $&step_mv"
echo "code = $&code"
echo "threshold_after_one_mv = $&threshold_after_one"
echo "threshold_after_zero_mv = $&threshold_after_zero"
echo "memory_mv = $&memory"
echo "power_core_uw = $&p_core"
echo "power_ramp_uw = $&p_ramp"
echo "power_trim_uw = $&p_trim"
.endc
