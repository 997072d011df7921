* supplies and bias
Vdd vdd 0 {vdd}
Xbias nbias pbias vdd 0 bias

* one edge pair per 1.25 ns cycle, 40 ps edges behind 50 ohm into a kit inverter per cell
Vstim stim_s 0 pulse({vdd} 0 50p 40p 40p 450p 1.25n)
Rstim stim_s stim 50

* comparator enable, high across each cycle's edge
Ven en_s 0 pulse(0 {vdd} 0 40p 40p 900p 1.25n)
Ren en_s en 50

.subckt trim_path stim en side sign code5 code4 code3 code2 code1 code0 nbias pbias vdd vss
Xdrive in stim vdd vss sg13g2_inv_1
Vmeter vdd cell_vdd 0
Xtrim in side sign code5 code4 code3 code2 code1 code0 nbias pbias out cell_vdd vss trim_delay
Xload out vss en load_q load_qb vdd vss time_comparator
.ends trim_path

* reference cell (side = vdd) with positive codes 0 to 63
Xc0 stim en vdd 0 0 0 0 0 0 0 nbias pbias vdd 0 trim_path
Xc1 stim en vdd 0 0 0 0 0 0 vdd nbias pbias vdd 0 trim_path
Xc2 stim en vdd 0 0 0 0 0 vdd 0 nbias pbias vdd 0 trim_path
Xc3 stim en vdd 0 0 0 0 0 vdd vdd nbias pbias vdd 0 trim_path
Xc4 stim en vdd 0 0 0 0 vdd 0 0 nbias pbias vdd 0 trim_path
Xc5 stim en vdd 0 0 0 0 vdd 0 vdd nbias pbias vdd 0 trim_path
Xc6 stim en vdd 0 0 0 0 vdd vdd 0 nbias pbias vdd 0 trim_path
Xc7 stim en vdd 0 0 0 0 vdd vdd vdd nbias pbias vdd 0 trim_path
Xc8 stim en vdd 0 0 0 vdd 0 0 0 nbias pbias vdd 0 trim_path
Xc9 stim en vdd 0 0 0 vdd 0 0 vdd nbias pbias vdd 0 trim_path
Xc10 stim en vdd 0 0 0 vdd 0 vdd 0 nbias pbias vdd 0 trim_path
Xc11 stim en vdd 0 0 0 vdd 0 vdd vdd nbias pbias vdd 0 trim_path
Xc12 stim en vdd 0 0 0 vdd vdd 0 0 nbias pbias vdd 0 trim_path
Xc13 stim en vdd 0 0 0 vdd vdd 0 vdd nbias pbias vdd 0 trim_path
Xc14 stim en vdd 0 0 0 vdd vdd vdd 0 nbias pbias vdd 0 trim_path
Xc15 stim en vdd 0 0 0 vdd vdd vdd vdd nbias pbias vdd 0 trim_path
Xc16 stim en vdd 0 0 vdd 0 0 0 0 nbias pbias vdd 0 trim_path
Xc17 stim en vdd 0 0 vdd 0 0 0 vdd nbias pbias vdd 0 trim_path
Xc18 stim en vdd 0 0 vdd 0 0 vdd 0 nbias pbias vdd 0 trim_path
Xc19 stim en vdd 0 0 vdd 0 0 vdd vdd nbias pbias vdd 0 trim_path
Xc20 stim en vdd 0 0 vdd 0 vdd 0 0 nbias pbias vdd 0 trim_path
Xc21 stim en vdd 0 0 vdd 0 vdd 0 vdd nbias pbias vdd 0 trim_path
Xc22 stim en vdd 0 0 vdd 0 vdd vdd 0 nbias pbias vdd 0 trim_path
Xc23 stim en vdd 0 0 vdd 0 vdd vdd vdd nbias pbias vdd 0 trim_path
Xc24 stim en vdd 0 0 vdd vdd 0 0 0 nbias pbias vdd 0 trim_path
Xc25 stim en vdd 0 0 vdd vdd 0 0 vdd nbias pbias vdd 0 trim_path
Xc26 stim en vdd 0 0 vdd vdd 0 vdd 0 nbias pbias vdd 0 trim_path
Xc27 stim en vdd 0 0 vdd vdd 0 vdd vdd nbias pbias vdd 0 trim_path
Xc28 stim en vdd 0 0 vdd vdd vdd 0 0 nbias pbias vdd 0 trim_path
Xc29 stim en vdd 0 0 vdd vdd vdd 0 vdd nbias pbias vdd 0 trim_path
Xc30 stim en vdd 0 0 vdd vdd vdd vdd 0 nbias pbias vdd 0 trim_path
Xc31 stim en vdd 0 0 vdd vdd vdd vdd vdd nbias pbias vdd 0 trim_path
Xc32 stim en vdd 0 vdd 0 0 0 0 0 nbias pbias vdd 0 trim_path
Xc33 stim en vdd 0 vdd 0 0 0 0 vdd nbias pbias vdd 0 trim_path
Xc34 stim en vdd 0 vdd 0 0 0 vdd 0 nbias pbias vdd 0 trim_path
Xc35 stim en vdd 0 vdd 0 0 0 vdd vdd nbias pbias vdd 0 trim_path
Xc36 stim en vdd 0 vdd 0 0 vdd 0 0 nbias pbias vdd 0 trim_path
Xc37 stim en vdd 0 vdd 0 0 vdd 0 vdd nbias pbias vdd 0 trim_path
Xc38 stim en vdd 0 vdd 0 0 vdd vdd 0 nbias pbias vdd 0 trim_path
Xc39 stim en vdd 0 vdd 0 0 vdd vdd vdd nbias pbias vdd 0 trim_path
Xc40 stim en vdd 0 vdd 0 vdd 0 0 0 nbias pbias vdd 0 trim_path
Xc41 stim en vdd 0 vdd 0 vdd 0 0 vdd nbias pbias vdd 0 trim_path
Xc42 stim en vdd 0 vdd 0 vdd 0 vdd 0 nbias pbias vdd 0 trim_path
Xc43 stim en vdd 0 vdd 0 vdd 0 vdd vdd nbias pbias vdd 0 trim_path
Xc44 stim en vdd 0 vdd 0 vdd vdd 0 0 nbias pbias vdd 0 trim_path
Xc45 stim en vdd 0 vdd 0 vdd vdd 0 vdd nbias pbias vdd 0 trim_path
Xc46 stim en vdd 0 vdd 0 vdd vdd vdd 0 nbias pbias vdd 0 trim_path
Xc47 stim en vdd 0 vdd 0 vdd vdd vdd vdd nbias pbias vdd 0 trim_path
Xc48 stim en vdd 0 vdd vdd 0 0 0 0 nbias pbias vdd 0 trim_path
Xc49 stim en vdd 0 vdd vdd 0 0 0 vdd nbias pbias vdd 0 trim_path
Xc50 stim en vdd 0 vdd vdd 0 0 vdd 0 nbias pbias vdd 0 trim_path
Xc51 stim en vdd 0 vdd vdd 0 0 vdd vdd nbias pbias vdd 0 trim_path
Xc52 stim en vdd 0 vdd vdd 0 vdd 0 0 nbias pbias vdd 0 trim_path
Xc53 stim en vdd 0 vdd vdd 0 vdd 0 vdd nbias pbias vdd 0 trim_path
Xc54 stim en vdd 0 vdd vdd 0 vdd vdd 0 nbias pbias vdd 0 trim_path
Xc55 stim en vdd 0 vdd vdd 0 vdd vdd vdd nbias pbias vdd 0 trim_path
Xc56 stim en vdd 0 vdd vdd vdd 0 0 0 nbias pbias vdd 0 trim_path
Xc57 stim en vdd 0 vdd vdd vdd 0 0 vdd nbias pbias vdd 0 trim_path
Xc58 stim en vdd 0 vdd vdd vdd 0 vdd 0 nbias pbias vdd 0 trim_path
Xc59 stim en vdd 0 vdd vdd vdd 0 vdd vdd nbias pbias vdd 0 trim_path
Xc60 stim en vdd 0 vdd vdd vdd vdd 0 0 nbias pbias vdd 0 trim_path
Xc61 stim en vdd 0 vdd vdd vdd vdd 0 vdd nbias pbias vdd 0 trim_path
Xc62 stim en vdd 0 vdd vdd vdd vdd vdd 0 nbias pbias vdd 0 trim_path
Xc63 stim en vdd 0 vdd vdd vdd vdd vdd vdd nbias pbias vdd 0 trim_path

* steering: negative code on the reference cell, positive and negative code on the signal cell
Xoff_ref stim en vdd vdd vdd vdd vdd vdd vdd vdd nbias pbias vdd 0 trim_path
Xoff_sig stim en 0 0 vdd vdd vdd vdd vdd vdd nbias pbias vdd 0 trim_path
Xon_sig stim en 0 vdd vdd vdd vdd vdd vdd vdd nbias pbias vdd 0 trim_path

.control
* The run ends 900 ps after the second edge. At slow and 0 C the cells from code 52 up
* took more than the 400 ps it once had.
tran 10p 2.25n
let half = mean(v(vdd)) / 2

* delays on the second edge, after the floating bottom plates have settled
let delay = vector(64)
let n = 0
while n lt 64
  set cell = "$&n"
  meas tran d trig v(xc{$cell}.in) val=$&half rise=2 targ v(xc{$cell}.out) val=$&half rise=2
  let delay[n] = d * 1e12
  let n = n + 1
end
meas tran d_off_ref trig v(xoff_ref.in) val=$&half rise=2 targ v(xoff_ref.out) val=$&half rise=2
meas tran d_off_sig trig v(xoff_sig.in) val=$&half rise=2 targ v(xoff_sig.out) val=$&half rise=2
meas tran d_on_sig trig v(xon_sig.in) val=$&half rise=2 targ v(xon_sig.out) val=$&half rise=2

* step statistics
let step_mean = (delay[63] - delay[0]) / 63
let step_min = delay[1] - delay[0]
let step_max = step_min
let monotonic = 1
let n = 1
while n lt 64
  let step = delay[n] - delay[n - 1]
  if step lt step_min
    let step_min = step
  end
  if step gt step_max
    let step_max = step
  end
  if step le 0
    let monotonic = 0
  end
  let n = n + 1
end

* 16-code windows against the window centred on code 32
let step_mid = (delay[40] - delay[24]) / 16
let worst_ratio = 0
let n = 0
while n le 47
  let ratio = 100 * abs((delay[n + 16] - delay[n]) / 16 / step_mid - 1)
  if ratio gt worst_ratio
    let worst_ratio = ratio
  end
  let n = n + 1
end

* power over one cycle, one rising and one falling edge
meas tran i_code0 avg i(v.xc0.vmeter) from=0.25n to=1.5n
meas tran i_code32 avg i(v.xc32.vmeter) from=0.25n to=1.5n
meas tran i_code63 avg i(v.xc63.vmeter) from=0.25n to=1.5n
let supply = mean(v(vdd))
let power_code0 = i_code0 * supply * 1e6
let power_code32 = i_code32 * supply * 1e6
let power_code63 = i_code63 * supply * 1e6

let delay0 = delay[0]
let delay63 = delay[63]
let off_ref = d_off_ref * 1e12
let off_sig = d_off_sig * 1e12
let on_sig = d_on_sig * 1e12
echo "delay0_ps = $&delay0"
echo "step_ps = $&step_mean"
echo "step_min_ps = $&step_min"
echo "step_max_ps = $&step_max"
echo "worst_16code_ratio_pct = $&worst_ratio"
echo "monotonic = $&monotonic"
echo "delay_code63_ps = $&delay63"
echo "off_delay_ps = $&off_ref"
echo "off_delay_sig_ps = $&off_sig"
echo "on_delay_sig_code63_ps = $&on_sig"
echo "power_code0_uw = $&power_code0"
echo "power_code32_uw = $&power_code32"
echo "power_uw = $&power_code63"
.endc
