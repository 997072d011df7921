* supplies
Vdd vdd 0 {vdd}

* comparator enable as phase_gen drives it, high from 0.1 ns to 0.805 ns of each 1.25 ns cycle
* each comparator gets its own inv_4, a phase_gen output buffer shared by two comparators and four detectors
Ven en_s 0 pulse({vdd} 0 0.1n 40p 40p 665p 1.25n)
Ren en_s en_r 50

* Each instance gets ref at 0.3 ns (1.55 ns) and sig skewed by t_sig - t_ref, then the opposite skew in
* the second cycle. Edges are 40 ps behind 50 ohm into a kit inverter, as from a trim delay.
* Both inputs stay high until 345 ps after en falls, as the trim outputs of a slicer do at slow
* at their highest codes, so the second decision follows a precharge with the inputs still on.
.param t1=0.3n t2=1.55n
.subckt skew_pair sig ref en_r q qb vdd vss skew=0
Xen_drv en en_r vdd vss sg13g2_inv_4
Vsig sig_s vss pwl(0 {vdd} {t1+skew} {vdd} {t1+skew+40p} 0 {t1+0.85n} 0 {t1+0.89n} {vdd}
+ {t2-skew} {vdd} {t2-skew+40p} 0 {t2+0.85n} 0 {t2+0.89n} {vdd})
Vref ref_s vss pwl(0 {vdd} {t1} {vdd} {t1+40p} 0 {t1+0.85n} 0 {t1+0.89n} {vdd}
+ {t2} {vdd} {t2+40p} 0 {t2+0.85n} 0 {t2+0.89n} {vdd})
Rsig sig_s sig_r 50
Rref ref_s ref_r 50
Xsig_drv sig sig_r vdd vss sg13g2_inv_1
Xref_drv ref ref_r vdd vss sg13g2_inv_1
Vdut vdd dut_vdd 0
Xdut sig ref en q qb dut_vdd vss time_comparator
* next stage, the dfe_mux retime flop D inputs
Xq_load q_flop 0 q vdd vdd vss sg13g2_dfrbpq_1
Xqb_load qb_flop 0 qb vdd vdd vss sg13g2_dfrbpq_1
.ends skew_pair

Xm20 sig0 ref0 en_r q0 qb0 vdd 0 skew_pair skew=-20p
Xm5 sig1 ref1 en_r q1 qb1 vdd 0 skew_pair skew=-5p
Xm1 sig2 ref2 en_r q2 qb2 vdd 0 skew_pair skew=-1p
Xp1 sig3 ref3 en_r q3 qb3 vdd 0 skew_pair skew=1p
Xp5 sig4 ref4 en_r q4 qb4 vdd 0 skew_pair skew=5p
Xp20 sig5 ref5 en_r q5 qb5 vdd 0 skew_pair skew=20p

.control
tran 2p 2.6n
let half = mean(v(vdd)) / 2
let skews = vector(6)
let skews[0] = -20
let skews[1] = -5
let skews[2] = -1
let skews[3] = 1
let skews[4] = 5
let skews[5] = 20
let wrong = 0
let worst = 0
let energy = 0
let glitch = 0
set labels = ( m20 m5 m1 p1 p5 p20 )

* decisions and resolve times, both cycles
* The losing output can rise part way while the pair is metastable, and its peak is printed.
let k = 0
foreach label $labels
  set kk = "$&k"
  meas tran t_sig1 when v(sig$kk)=$&half rise=1
  meas tran t_ref1 when v(ref$kk)=$&half rise=1
  meas tran t_sig2 when v(sig$kk)=$&half rise=2
  meas tran t_ref2 when v(ref$kk)=$&half rise=2
  meas tran q_held1 find v(q$kk) at=0.75n
  meas tran qb_held1 find v(qb$kk) at=0.75n
  meas tran q_held2 find v(q$kk) at=2.0n
  meas tran qb_held2 find v(qb$kk) at=2.0n
  meas tran q_reset find v(q$kk) at=1.2n
  meas tran qb_reset find v(qb$kk) at=1.2n
  let skew_in = (t_sig1 - t_ref1) * 1e12
  let decision = q_held1 gt half
  let expect1 = skews[k] gt 0
  let expect2 = skews[k] lt 0
  let split1 = (q_held1 gt half) and (qb_held1 lt half)
  let split2 = (q_held2 gt half) and (qb_held2 lt half)
  let split1b = (q_held1 lt half) and (qb_held1 gt half)
  let split2b = (q_held2 lt half) and (qb_held2 gt half)
  let good1 = expect1 * split1 + (1 - expect1) * split1b
  let good2 = expect2 * split2 + (1 - expect2) * split2b
  let cleared = (q_reset lt 0.1) and (qb_reset lt 0.1)
  let wrong = wrong + (1 - good1) + (1 - good2) + (1 - cleared)
  if expect1
    meas tran t_out1 when v(q$kk)=$&half rise=1
    meas tran t_out2 when v(qb$kk)=$&half rise=1
    meas tran glitch1 max v(qb$kk) from=0.1n to=1.3n
    meas tran glitch2 max v(q$kk) from=1.35n to=2.3n
  else
    meas tran t_out1 when v(qb$kk)=$&half rise=1
    meas tran t_out2 when v(q$kk)=$&half rise=1
    meas tran glitch1 max v(q$kk) from=0.1n to=1.3n
    meas tran glitch2 max v(qb$kk) from=1.35n to=2.3n
  end
  if glitch1 gt glitch
    let glitch = glitch1
  end
  if glitch2 gt glitch
    let glitch = glitch2
  end
  let first1 = t_sig1
  if t_ref1 lt t_sig1
    let first1 = t_ref1
  end
  let first2 = t_sig2
  if t_ref2 lt t_sig2
    let first2 = t_ref2
  end
  let resolve1 = (t_out1 - first1) * 1e12
  let resolve2 = (t_out2 - first2) * 1e12
  if resolve1 gt worst
    let worst = resolve1
  end
  if resolve2 gt worst
    let worst = resolve2
  end
  meas tran i_dut avg i(v.x{$label}.vdut) from=0.1n to=1.35n
  let energy = energy + i_dut
  echo "skew_in_{$label}_ps = $&skew_in"
  echo "q_{$label} = $&decision"
  echo "resolve_{$label}_ps = $&resolve1"
  let k = k + 1
end

let power = energy / 6 * mean(v(vdd)) * 1e6
echo "wrong_decisions = $&wrong"
echo "worst_resolve_ps = $&worst"
echo "loser_peak_v = $&glitch"
echo "power_uw = $&power"
.endc
