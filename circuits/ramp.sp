* ramp: running sink steered onto the shared top-plate node, with floor clamp
.subckt ramp top ramp_en gain2 nbias vdd vss

* steering
* The sink runs all the time and ramp_en only moves its current from vdd onto top, so the
* ramp starts with ramp_en's edge and without a kick from a starting mirror. The idle side
* sits on a fixed 0.7 VDD, so the current changes sides about two thirds of the way up ramp_en's edge.
* The pair is 12 um wide so that the tail stays high enough for the sinks at twice the current:
* at 4 um the tail fell to 0.26 V at gain 2 at slow, and gain 2 gave 1.65 times the current.
XMon top ramp_en tail vss sg13_lv_nmos w=12u l=0.13u ng=4 ad=1.74p as=2.61p pd=13.74u ps=20.61u
XMoff vdd vsteer tail vss sg13_lv_nmos w=12u l=0.13u ng=4 ad=1.74p as=2.61p pd=13.74u ps=20.61u
XRsteer_hi vdd vsteer vss rhigh w=0.5u l=30u
XRsteer_lo vsteer vss vss rhigh w=0.5u l=70u
XCsteer vsteer vss cap_cmim w=6u l=6u

* mirror gate filter
XRf nbias g vss rhigh w=0.5u l=15u
XCf g vss cap_cmim w=10u l=10u

* sinks, 18.9 times the 20 uA bias diode each
* Seven more copies than the schematic alone needed: the drawn core's plate wiring takes about a
* third of the converter gain, and the slow corner's decision needs part of it back. More would
* also raise the trim step in mV (6.3 mV at slow with 18) toward the h1 step limit.
* The second leg has its own static switch, and the first an identical one held on, so
* gain 2 doubles the current exactly.
XS1 tail vdd x1 vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XM1 x1 g vss vss sg13_lv_nmos w=2.1u l=1u ng=1 m=18 ad=0.714p as=0.714p pd=4.88u ps=4.88u
XS2 tail gain2 x2 vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XM2 x2 g vss vss sg13_lv_nmos w=2.1u l=1u ng=1 m=18 ad=0.714p as=0.714p pd=4.88u ps=4.88u

* floor clamp
* Source follower from the steering level: it takes the whole sink current once top reaches
* about 0.2 V, so a plate holding 0.4 VDDQ stays near -0.2 V. Wider, it held top at 0.3 V at
* slow, where the detector still needed the plate to fall another 0.2 V, and the upper levels
* fired late.
* At gain 2 the ramp reaches this floor about 330 ps into the cycle at slow, before the
* detectors fire (about 180 ps after their trip), so VREF + 300 mV fires on a plate resting only
* 140 mV below the trip and gain 2 falls well short of twice gain 1 there. Even an ideal linear
* sink stopping near this floor gives only 1.15 times gain 1 at slow, and a lower floor is ruled
* out because the plate at 0.4 VDDQ already falls below -0.2 V.
XMfloor vdd vsteer top vss sg13_lv_nmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u

* wire loads
Cw_top top vss 3f
Cw_tail tail vss 1f
.ends ramp
