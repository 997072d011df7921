* bias bench

* supply, ramped from 0 over 100 ns for the start-up check
Vd vd 0 dc {vdd} pwl(0 0 100n {vdd})
Vload vload 0 dc {vdd} pwl(0 0 100n {vdd})
Xbias nbias pbias vd 0 bias

* mirror loads, one NMOS drawing from vdd and one PMOS into vss
Vsense_n vload drain_n 0
Xmirror_n drain_n nbias 0 0 sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Vsense_p drain_p 0 0
Xmirror_p drain_p pbias vload vload sg13_lv_pmos w=6u l=1u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u

* the same mirrors with drain at gate voltage, reading the diode current itself
Ecopy_n copy_n 0 nbias 0 1
Vsense_n_copy copy_n drain_n_copy 0
Xmatch_n drain_n_copy nbias 0 0 sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Ecopy_p copy_p 0 pbias 0 1
Vsense_p_copy drain_p_copy copy_p 0
Xmatch_p drain_p_copy pbias vload vload sg13_lv_pmos w=6u l=1u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u

.control
op
let i_n_dc = 1e6 * i(Vsense_n)
let i_p_dc = 1e6 * i(Vsense_p)
let power = -1e6 * v(vd) * i(Vd)
let nbias_dc = v(nbias)
let pbias_dc = v(vd) - v(pbias)
echo "i_nbias_ua = $&i_n_dc"
echo "i_pbias_ua = $&i_p_dc"
let i_n_diode = 1e6 * i(Vsense_n_copy)
let i_p_diode = 1e6 * i(Vsense_p_copy)
echo "i_nbias_diode_ua = $&i_n_diode"
echo "i_pbias_diode_ua = $&i_p_diode"
echo "power_uw = $&power"
echo "nbias_v = $&nbias_dc"
echo "pbias_vsg_v = $&pbias_dc"
set i_n_ref = $&i_n_dc
set i_p_ref = $&i_p_dc
let i_n_90 = 0.9e-6 * i_n_dc
set i_n_90_ref = $&i_n_90

tran 0.2n 400n
meas tran i_n_end avg i(Vsense_n) from=380n to=400n
meas tran i_p_end avg i(Vsense_p) from=380n to=400n
let n_error = abs(1e6 * i_n_end / $i_n_ref - 1)
let p_error = abs(1e6 * i_p_end / $i_p_ref - 1)
let startup = (n_error lt 0.02) * (p_error lt 0.02)
echo "startup_ok = $&startup"
meas tran t_settle_n when i(Vsense_n)=$i_n_90_ref rise=1
let settle = t_settle_n * 1e9
echo "startup_90pct_ns = $&settle"
.endc
