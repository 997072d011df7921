* ramp sink under its converter pair, gain 1 and gain 2 side by side

* supplies, one per ramp for its power
Vdd vdd 0 {vdd}
Vddq vddq 0 {vddq}
Vdd_r1 vdd_r1 0 {vdd}
Vdd_r2 vdd_r2 0 {vdd}
.param vref_level={0.7*vddq}
.param period=1250p

* bias and reference
Xbias nbias pbias vdd 0 bias
Xvref vddq vref vdd 0 vref_gen

* pad at VREF + 160 mV behind 50 ohm with its 200 fF
* The top of the linear range fires the signal converter last, so the ramp runs longest.
Vpad pad_src 0 {vref_level+0.16}
Rpad pad_src pad 50
Cpad pad 0 200f

* phase controls, 40 ps edges behind 50 ohm
* Sampling instant 70 ps into each cycle, ramp_en and cmp_en 20 ps later, both down at
* 850 ps, top_rst_b at 870 ps and in_en back at 900 ps.
Vrst rst_src 0 PULSE(0 {vdd} 20p 40p 40p 790p {period})
Vin in_src 0 PULSE({vdd} 0 50p 40p 40p 790p {period})
Vramp ramp_src 0 PULSE(0 {vdd} 70p 40p 40p 720p {period})
Vcmp cmp_src 0 PULSE(0 {vdd} 70p 40p 40p 720p {period})
Rrst rst_src top_rst_b 50
Rin in_src in_en 50
Rramp ramp_src ramp_en 50
Rcmp cmp_src cmp_en 50

* gain 1
Xsig1 pad vref 0 0 top1 top_rst_b in_en top_rst_b edge_sig1 vdd 0 vtc
Xref1 vref vref 0 0 top1 top_rst_b in_en top_rst_b edge_ref1 vdd 0 vtc
Xramp1 top1 ramp_en 0 nbias vdd_r1 0 ramp
Xtsig1 edge_sig1 0 0 0 0 0 0 0 0 nbias pbias late_sig1 vdd 0 trim_delay unit=1.35u
Xtref1 edge_ref1 vdd 0 0 0 0 0 0 0 nbias pbias late_ref1 vdd 0 trim_delay

* gain 2
Xsig2 pad vref 0 vdd top2 top_rst_b in_en top_rst_b edge_sig2 vdd 0 vtc
Xref2 vref vref 0 vdd top2 top_rst_b in_en top_rst_b edge_ref2 vdd 0 vtc
Xramp2 top2 ramp_en vdd nbias vdd_r2 0 ramp
Xtsig2 edge_sig2 0 0 0 0 0 0 0 0 nbias pbias late_sig2 vdd 0 trim_delay unit=1.35u
Xtref2 edge_ref2 vdd 0 0 0 0 0 0 0 nbias pbias late_ref2 vdd 0 trim_delay

.control
tran 4p 3.75n

* top fall rate in cycle 2
let tstart = 2*1250e-12
let tstop = tstart + 1250e-12
meas tran hi1 when v(top1)=1.0 fall=1 from=$&tstart to=$&tstop
meas tran lo1 when v(top1)=0.85 fall=1 from=$&tstart to=$&tstop
meas tran hi2 when v(top2)=1.0 fall=1 from=$&tstart to=$&tstop
meas tran lo2 when v(top2)=0.85 fall=1 from=$&tstart to=$&tstop
let slope1 = 150/((lo1 - hi1)*1e12)
let slope2 = 150/((lo2 - hi2)*1e12)
let ratio = slope2/slope1
echo "slope_mv_per_ps = $&slope1"
echo "slope2_mv_per_ps = $&slope2"
echo "slope_ratio = $&ratio"

* reference bottom plate from VREF - 20 mV to VREF - 180 mV
meas tran vr find v(vref) at=$&tstart
let upper = vr - 0.02
let lower = vr - 0.18
let tramp = tstart + 70e-12
meas tran bhi1 when v(xref1.bp)=$&upper fall=1 from=$&tramp to=$&tstop
meas tran blo1 when v(xref1.bp)=$&lower fall=1 from=$&tramp to=$&tstop
meas tran bhi2 when v(xref2.bp)=$&upper fall=1 from=$&tramp to=$&tstop
meas tran blo2 when v(xref2.bp)=$&lower fall=1 from=$&tramp to=$&tstop
let bottom1 = 160/((blo1 - bhi1)*1e12)
let bottom2 = 160/((blo2 - bhi2)*1e12)
let bottom_ratio = bottom2/bottom1
echo "bottom_slope_mv_per_ps = $&bottom1"
echo "bottom_slope2_mv_per_ps = $&bottom2"
echo "bottom_slope_ratio = $&bottom_ratio"

* ramp start: top 20 mV below its level at ramp_en's mid-rail crossing
let half = v(vdd)[0]/2
meas tran ton when v(ramp_en)=$&half rise=1 from=$&tstart to=$&tstop
meas tran top_on find v(top1) at=$&ton
let top_start = top_on - 0.02
meas tran tgo when v(top1)=$&top_start fall=1 from=$&ton to=$&tstop
let start = (tgo - ton)*1e12
echo "ramp_start_ps = $&start"

* overshoot after reset and steering
meas tran peak1 max v(top1) from=$&tstart to=$&tstop
meas tran peak2 max v(top2) from=$&tstart to=$&tstop
echo "top_peak_v = $&peak1"
echo "top_peak2_v = $&peak2"

* floor
meas tran floor1 min v(top1) from=$&tstart to=$&tstop
meas tran floor2 min v(top2) from=$&tstart to=$&tstop
echo "floor_v = $&floor1"
echo "floor2_v = $&floor2"

* ramp power alone, from its own supply, over cycles 1-2
meas tran i1 avg i(Vdd_r1) from=1.25n to=3.75n
meas tran i2 avg i(Vdd_r2) from=1.25n to=3.75n
let p1 = -i1*v(vdd)[0]*1e6
let p2 = -i2*v(vdd)[0]*1e6
echo "power_uw = $&p1"
echo "power2_uw = $&p2"
.endc
