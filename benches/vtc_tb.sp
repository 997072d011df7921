* converter bench: slicer cores at gain 1 and gain 2 side by side, converter pairs for the plates

* supplies, one per converter pair and ramp for its power
Vdd vdd 0 {vdd}
Vdd_g1 vdd_g1 0 {vdd}
Vdd_g2 vdd_g2 0 {vdd}
* VDDQ only as a level the control block reads
Vddq vddq 0 {vddq}
.param vref_level={0.7*vddq}
.param period=1250p

* bias and reference
Xbias nbias pbias vdd 0 bias
Vvref vref_src 0 {vref_level}
Rvref vref_src vref 1k
Cvref vref 0 2p

* pad behind 50 ohm with its 200 fF
* Each level is set while the cycle before tracks. Cycles 1-5 step from VREF - 160 mV to
* VREF + 160 mV, cycles 6-8 hold VREF + 100, 200 and 300 mV (the levels gain 2 serves),
* cycle 9 holds 0.4 VDDQ, cycles 10 and 11 slew at 2 mV/ps through VREF at the sampling
* instant, rising and then falling.
Vpad pad_src 0 PWL(
+ 0 {vref_level}
+ {0*period+950p} {vref_level} {0*period+1000p} {vref_level-0.16}
+ {1*period+950p} {vref_level-0.16} {1*period+1000p} {vref_level-0.08}
+ {2*period+950p} {vref_level-0.08} {2*period+1000p} {vref_level}
+ {3*period+950p} {vref_level} {3*period+1000p} {vref_level+0.08}
+ {4*period+950p} {vref_level+0.08} {4*period+1000p} {vref_level+0.16}
+ {5*period+950p} {vref_level+0.16} {5*period+1000p} {vref_level+0.10}
+ {6*period+950p} {vref_level+0.10} {6*period+1000p} {vref_level+0.20}
+ {7*period+950p} {vref_level+0.20} {7*period+1000p} {vref_level+0.30}
+ {8*period+950p} {vref_level+0.30} {8*period+1000p} {0.4*vddq}
+ {9*period+950p} {0.4*vddq} {9*period+1000p} {vref_level-0.3}
+ {10*period+90p-150p} {vref_level-0.3} {10*period+90p+150p} {vref_level+0.3}
+ {11*period+90p-150p} {vref_level+0.3} {11*period+90p+150p} {vref_level-0.3} )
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

* slicer cores at gain 1 and gain 2, each with its ramp and its trim delays at code 0
Xcore1 pad vref 0 0 top1 top_rst_b in_en cmp_en edge_sig1 edge_ref1 late_sig1 late_ref1 q1 qb1
+ vdd 0 slicer_core
Xramp1 top1 ramp_en 0 nbias vdd 0 ramp
Xtsig1 edge_sig1 0 0 0 0 0 0 0 0 nbias pbias late_sig1 vdd 0 trim_delay unit=1.35u
Xtref1 edge_ref1 vdd 0 0 0 0 0 0 0 nbias pbias late_ref1 vdd 0 trim_delay
Xcore2 pad vref 0 vdd top2 top_rst_b in_en cmp_en edge_sig2 edge_ref2 late_sig2 late_ref2 q2 qb2
+ vdd 0 slicer_core
Xramp2 top2 ramp_en vdd nbias vdd 0 ramp
Xtsig2 edge_sig2 0 0 0 0 0 0 0 0 nbias pbias late_sig2 vdd 0 trim_delay unit=1.35u
Xtref2 edge_ref2 vdd 0 0 0 0 0 0 0 nbias pbias late_ref2 vdd 0 trim_delay

* converter pairs whose bottom plates are read, at gain 1 and gain 2
Xsig1 pad vref 0 0 top3 top_rst_b in_en top_rst_b edge_sig3 vdd_g1 0 vtc
Xref1 vref vref 0 0 top3 top_rst_b in_en top_rst_b edge_ref3 vdd_g1 0 vtc
Xramp3 top3 ramp_en 0 nbias vdd_g1 0 ramp
Xtsig3 edge_sig3 0 0 0 0 0 0 0 0 nbias pbias late_sig3 vdd 0 trim_delay unit=1.35u
Xtref3 edge_ref3 vdd 0 0 0 0 0 0 0 nbias pbias late_ref3 vdd 0 trim_delay
Xsig2 pad vref 0 vdd top4 top_rst_b in_en top_rst_b edge_sig4 vdd_g2 0 vtc
Xref2 vref vref 0 vdd top4 top_rst_b in_en top_rst_b edge_ref4 vdd_g2 0 vtc
Xramp4 top4 ramp_en vdd nbias vdd_g2 0 ramp
Xtsig4 edge_sig4 0 0 0 0 0 0 0 0 nbias pbias late_sig4 vdd 0 trim_delay unit=1.35u
Xtref4 edge_ref4 vdd 0 0 0 0 0 0 0 nbias pbias late_ref4 vdd 0 trim_delay

* static converter for the detector trip, tracking with its detector enabled
Vdc_in dc_in 0 {vdd}
Xdc dc_in vref 0 0 vdd 0 vdd vdd edge_dc vdd 0 vtc
Xdc2 dc_in vref 0 vdd vdd 0 vdd vdd edge_dc2 vdd 0 vtc

* converter tracking with its top plate held, for the input switch's Ron Cs
* The sampling capacitor's own size beside it gives Cs at the corner.
Vtrk_in trk_in 0 {vref_level}
Xtrk trk_in vref 0 0 vdd 0 vdd 0 edge_trk vdd 0 vtc
Vcs cs_top 0 0
XCs_copy cs_top 0 cap_cmim w=7.3u l=7.3u

.control
* detector trip
dc Vdc_in 1.0 0.4 -0.001
let half = v(vdd)[0]/2
meas dc trip when v(edge_dc)=$&half
let margin = (0.7*v(vddq)[0] - 0.16 - trip)*1000
echo "trip_v = $&trip"
echo "trip_margin_mv = $&margin"
set trip_level = "$&trip"
meas dc trip_gain2 when v(edge_dc2)=$&half
let below_vref = (0.7*v(vddq)[0] - trip_gain2)*1000
echo "trip_gain2_below_vref_mv = $&below_vref"

* input switch: Ron from the in-phase current into the input at 100 MHz, bottom plate to the
* held top plate as the only load, at inputs from 0.55 V to VDDQ
* Each ac run starts a plot of its own, so the running worst is kept in set variables.
let supply = v(vddq)[0]
set supply_level = "$&supply"
set worst_ron = "0"
set worst_tau = "0"
foreach vin_level 0.55 0.6 0.65 0.7 0.75 0.8 0.85 0.9 0.95 1.0 1.05 1.1 1.15 1.2 1.25
  if $vin_level le $supply_level + 0.001
    alter Vtrk_in dc = $vin_level
    alter Vtrk_in acmag = 1
    alter Vcs acmag = 1
    ac lin 1 100meg 100meg
    let omega = 2*pi*1e8
    let ron = real(1 - v(xtrk.bp))/real(-i(vtrk_in))
    let tau = -imag(v(xtrk.bp))/real(v(xtrk.bp))/omega
    let cs = imag(-i(vcs))/omega
    let worst = max(ron, $worst_ron)
    set worst_ron = "$&worst"
    let worst = max(tau, $worst_tau)
    set worst_tau = "$&worst"
    set cs_value = "$&cs"
  end
end
let ron_cs = $worst_ron*$cs_value*1e12
let tau_ps = $worst_tau*1e12
let cs_ff = $cs_value*1e15
let ron_ohm = $worst_ron
echo "switch_ron_ohm = $&ron_ohm"
echo "cs_ff = $&cs_ff"
echo "switch_ron_cs_ps = $&ron_cs"
echo "tracking_tau_ps = $&tau_ps"

tran 4p 15n
let half = v(vdd)[0]/2
let trip = $trip_level
let level = vector(12)
let dt1 = vector(12)
let dt2 = vector(12)
let n = 1
while n le 11
  let tstart = n*1250e-12
  let tstop = tstart + 1250e-12
  meas tran ts when v(in_en)=$&half fall=1 from=$&tstart to=$&tstop
  meas tran es1 when v(edge_sig1)=$&half rise=1 from=$&tstart to=$&tstop
  meas tran er1 when v(edge_ref1)=$&half rise=1 from=$&tstart to=$&tstop
  meas tran es2 when v(edge_sig2)=$&half rise=1 from=$&tstart to=$&tstop
  meas tran er2 when v(edge_ref2)=$&half rise=1 from=$&tstart to=$&tstop
  meas tran vpad find v(pad) at=$&ts
  let level[n] = vpad*1000
  let dt1[n] = (es1 - er1)*1e12
  let dt2[n] = (es2 - er2)*1e12
  if n eq 5
    let edge_top = (es1 - ts)*1e12
  end
  let n = n + 1
end

* gain and linearity at gain 1 over VREF +/- 160 mV
let gain1 = (level[5] - level[1])/(dt1[5] - dt1[1])
let worst1 = 0
let i = 2
while i le 4
  let line1 = dt1[1] + (level[i] - level[1])/gain1
  let dev1 = abs(dt1[i] - line1)/abs(dt1[5] - dt1[1])*100
  if dev1 gt worst1
    let worst1 = dev1
  end
  let i = i + 1
end

* gain 2 over the levels it serves, VREF + 100 to + 300 mV
let gain2 = (level[8] - level[6])/(dt2[8] - dt2[6])
let ratio = gain2/gain1
let line2 = dt2[6] + (level[7] - level[6])/gain2
let worst2 = abs(dt2[7] - line2)/abs(dt2[8] - dt2[6])*100
echo "gain_mv_per_ps = $&gain1"
echo "gain2_mv_per_ps = $&gain2"
echo "gain2_ratio = $&ratio"
echo "linearity_pct = $&worst1"
echo "linearity_gain2_pct = $&worst2"
echo "edge_ps_at_vref_plus_160 = $&edge_top"

* detector delay on the ramp, VREF input at gain 1
let tstart = 3*1250e-12
let tstop = tstart + 1250e-12
meas tran fire find v(xsig1.bp) when v(edge_sig3)=$&half rise=1 from=$&tstart to=$&tstop
meas tran tcross when v(xsig1.bp)=$&trip fall=1 from=$&tstart to=$&tstop
meas tran tfire when v(edge_sig3)=$&half rise=1 from=$&tstart to=$&tstop
let delay = (tfire - tcross)*1e12
echo "fire_v = $&fire"
echo "detector_delay_ps = $&delay"

* ramp floor with 0.4 vddq held
let tstart = 9*1250e-12
let tstop = tstart + 1250e-12
meas tran low1 min v(xsig1.bp) from=$&tstart to=$&tstop
meas tran low2 min v(xsig2.bp) from=$&tstart to=$&tstop
echo "min_bottom_plate_v = $&low1"
echo "min_bottom_plate_gain2_v = $&low2"

* bottom-plate sampling: each slewing pad read through the static curve around VREF
* An aperture delay gives equal and opposite errors on the two slews, and the strobe sweep
* absorbs it. The falling error is therefore taken with its sign flipped, and what is left
* after the difference is direction- or level-dependent error.
let local = (level[4] - level[2])/(dt1[4] - dt1[2])
let rise_error = level[3] + (dt1[10] - dt1[3])*local - level[10]
let fall_error = level[3] + (dt1[11] - dt1[3])*local - level[11]
let error_diff = abs(rise_error - (-fall_error))
let aperture = (rise_error - fall_error)/4
echo "sample_error_rise_mv = $&rise_error"
echo "sample_error_fall_mv = $&fall_error"
echo "sample_error_diff_mv = $&error_diff"
echo "sample_aperture_ps = $&aperture"

* supply power of a converter pair and its ramp over cycles 1-5
meas tran i1 avg i(Vdd_g1) from=1.25n to=7.5n
meas tran i2 avg i(Vdd_g2) from=1.25n to=7.5n
let p1 = -i1*v(vdd)[0]*1e6
let p2 = -i2*v(vdd)[0]*1e6
echo "power_uw = $&p1"
echo "power_gain2_uw = $&p2"
.endc
