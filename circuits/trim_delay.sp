* trim_delay: 6-bit current-starved delay with binary switched MIM load
.subckt trim_delay in side sign code5 code4 code3 code2 code1 code0 nbias pbias out vdd vss unit=1.5u
* unit is the side of the square MIM unit of the switched load, which sets the step per code

* code steering
Xapply apply sign side vdd vss sg13g2_xor2_1
Xgate5 on5 code5 apply vdd vss sg13g2_and2_1
Xgate4 on4 code4 apply vdd vss sg13g2_and2_1
Xgate3 on3 code3 apply vdd vss sg13g2_and2_1
Xgate2 on2 code2 apply vdd vss sg13g2_and2_1
Xgate1 on1 code1 apply vdd vss sg13g2_and2_1
Xgate0 on0 code0 apply vdd vss sg13g2_and2_1

* local bias
* The sink copies pbias through a local diode, so its large gate and the kick from x stay off the shared bias.
* half of the 20 uA reference
XMref nloc pbias vdd vdd sg13_lv_pmos w=3u l=1u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
* 1:34 with the sink
XMdiode nloc nloc vss vss sg13_lv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* 220 fF holds the sink gate against the step of x at each edge
Xdecap nloc vss cap_cmim w=12u l=12u
Cw_nloc nloc vss 2f

* starved discharge
* 34 copies of the local 10 uA set the step
XMsink x nloc vss vss sg13_lv_nmos w=1u l=1u ng=1 m=34 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* 8 um, so the sink and not the switch sets the current at every corner; at 3.5 um the switch
* limited it at slow, and the step at slow was 2.3 times that at fast while the converter's
* gain moves by 10%
XMsw a in x vss sg13_lv_nmos w=8u l=0.13u ng=4 ad=0.68p as=1.36p pd=4.68u ps=9.36u
* returns a to vdd between conversions, at code 63 within 1 mV by 100 ps before the next sample at slow
* Switch and precharge have two fingers on a shared drain to keep a light at code 0.
XMpre a in vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.36p as=2.72p pd=8.68u ps=17.36u
Cw_x x vss 1f
Cw_a a vss 3f

* switched load, bottom-plate switches
* An off unit still loads a through its floating bottom plate and the switch junction. The bottom plates
* settle to their working level during the first edge, so the first edge after power-up comes about 20 ps late.
* Bit 0 is two units in series. Its switch is trimmed to 0.22 um to make its step half of bit 1.
Xc0a a h0 cap_cmim w={unit} l={unit}
Xc0b h0 f0 cap_cmim w={unit} l={unit}
XMs0 f0 on0 vss vss sg13_lv_nmos w=0.22u l=0.13u ng=1 ad=0.0748p as=0.0748p pd=1.12u ps=1.12u
* The series midpoint gets its DC level through one small off junction.
XMh0 h0 vss vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
* 1.5 um MIM unit (3.7 fF) by default and a 1.2 um switch per unit, near 5 ps of switch time constant
Xc1 a f1 cap_cmim w={unit} l={unit} m=1
XMs1 f1 on1 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=2 m=1 ad=0.204p as=0.408p pd=1.88u ps=3.76u
Xc2 a f2 cap_cmim w={unit} l={unit} m=2
XMs2 f2 on2 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=2 m=2 ad=0.204p as=0.408p pd=1.88u ps=3.76u
Xc3 a f3 cap_cmim w={unit} l={unit} m=4
XMs3 f3 on3 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=2 m=4 ad=0.204p as=0.408p pd=1.88u ps=3.76u
Xc4 a f4 cap_cmim w={unit} l={unit} m=8
XMs4 f4 on4 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=2 m=8 ad=0.204p as=0.408p pd=1.88u ps=3.76u
Xc5 a f5 cap_cmim w={unit} l={unit} m=16
XMs5 f5 on5 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=2 m=16 ad=0.204p as=0.408p pd=1.88u ps=3.76u

* output stage
* skewed toward the rising out, so a trips it early in its fall, and drives one time_comparator input and its wire
* 1 um, because at slow 0.4 um left the comparator input high at the next cmp_en and the
* comparator followed its last decision. It costs 4 ps of decision time there.
XMn_out out a vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* 5 um: with the comparator's 6 um inputs on out, 6 um took the delay's power at code 32 to
* 151 uW at typical against 150; 5 um costs about 1.5 ps at code 0.
XMp_out out a vdd vdd sg13_lv_pmos w=5u l=0.13u ng=2 ad=0.85p as=1.7p pd=5.68u ps=11.36u
Cw_out out vss 5f
.ends trim_delay
