* vref_gen bench

Vq vq 0 {vddq}
Vd vd 0 {vdd}
Vlow low 0 0.6
Xvref vq vref vd 0 vref_gen

* switch drive, 1250 ps period from 5 ns
Vclk clk 0 pulse(0 {vdd} 5n 50p 50p 575p 1250p)
Xdrive_a gate_a clk vd 0 sg13g2_inv_4
Xdrive_b gate_b gate_a vd 0 sg13g2_inv_4

* eight sampling capacitors, on vref while gate_a is low, on 0.6 V while gate_b is low
.subckt kick_load vref low gate_a gate_b vdd
Xon_vref plate gate_a vref vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xon_low plate gate_b low vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xsample plate 0 cap_cmim w=6.3u l=6.3u
.ends kick_load
Xload1 vref low gate_a gate_b vd kick_load
Xload2 vref low gate_a gate_b vd kick_load
Xload3 vref low gate_a gate_b vd kick_load
Xload4 vref low gate_a gate_b vd kick_load
Xload5 vref low gate_a gate_b vd kick_load
Xload6 vref low gate_a gate_b vd kick_load
Xload7 vref low gate_a gate_b vd kick_load
Xload8 vref low gate_a gate_b vd kick_load

.control
op
let ratio = v(vref) / v(vq)
let vref_v = v(vref)
let power = -1e6 * (v(vq) * i(Vq))
echo "ratio = $&ratio"
echo "vref_v = $&vref_v"
echo "power_uw = $&power"

tran 2p 65n
meas tran vref_rest avg v(vref) from=3n to=5n
meas tran vref_min min v(vref) from=5n to=65n
meas tran vref_max max v(vref) from=5n to=65n
meas tran first_min min v(vref) from=5n to=6.25n
meas tran settled_avg avg v(vref) from=60n to=65n
meas tran settled_min min v(vref) from=60n to=65n
meas tran settled_max max v(vref) from=60n to=65n
let kick = 1e3 * max(abs(vref_rest - vref_min), abs(vref_max - vref_rest))
let first_step = 1e3 * (vref_rest - first_min)
let droop = 1e3 * (vref_rest - settled_avg)
let ripple = 1e3 * (settled_max - settled_min)
echo "kick_mv = $&kick"
echo "first_step_mv = $&first_step"
echo "droop_mv = $&droop"
echo "ripple_mv = $&ripple"
.endc
