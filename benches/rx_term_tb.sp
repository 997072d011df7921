* rx_term bench

* static resistance
Vq_dc vq_dc 0 {vddq}
Vd_dc vd_dc 0 {vdd}
Vpad_dc pad_dc 0 0.48
Xdc pad_dc vq_dc vd_dc 0 rx_term

* 40 ohm pseudo-open-drain driver with 50 ps edges, pad and channel end at 200 fF
Vq vq 0 {vddq}
Vd vd 0 {vdd}
Vdrive drive 0 pwl(0 0 1n 0 1.05n 1 1.625n 1 1.675n 0 2.25n 0 2.3n 1 2.875n 1 2.925n 0 3.5n 0)
Gdrv pad 0 cur='v(pad) * v(drive) / 40'
Cpad pad 0 200f
Xtr pad vq vd 0 rx_term

.control
dc Vpad_dc 0.48 1.1 0.62
let r_term = (v(vq_dc) - v(pad_dc)) / (-i(Vq_dc))
let r_low = r_term[0]
let r_high = r_term[1]
let i_low = -1e3 * i(Vq_dc)[0]
echo "r_ohm = $&r_low"
echo "r_ohm_pad_1v1 = $&r_high"
echo "i_low_ma = $&i_low"

tran 1p 3.5n
meas tran pad_low_v avg v(pad) from=1.5n to=1.62n
meas tran pad_high_v avg v(pad) from=2.1n to=2.24n
let level_20 = pad_low_v + 0.2 * (pad_high_v - pad_low_v)
let level_80 = pad_low_v + 0.8 * (pad_high_v - pad_low_v)
set level_20_v = $&level_20
set level_80_v = $&level_80
meas tran rise_ps trig v(pad) val=$level_20_v rise=1 targ v(pad) val=$level_80_v rise=1
meas tran fall_ps trig v(pad) val=$level_80_v fall=2 targ v(pad) val=$level_20_v fall=2
let rise = rise_ps * 1e12
let fall = fall_ps * 1e12
echo "pad_low_v = $&pad_low_v"
echo "pad_high_v = $&pad_high_v"
echo "rise_20_80_ps = $&rise"
echo "fall_80_20_ps = $&fall"
.endc
