* vtc: bottom-plate sampling voltage-to-time converter with gated crossing detector
.subckt vtc in vref cal top top_rst_b in_en det_en edge vdd vss

* input select
* in_en reaches the switch gates through pass gates steered by cal, not through a logic stage,
* so the input switch opens before the ramp current is steered onto the top plates.
Xcal_inv cal_b cal vdd vss sg13g2_inv_1
Xtrack_inv in_en_b in_en vdd vss sg13g2_inv_2
XMs_nin_n ng_in cal_b in_en vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMs_nin_p ng_in cal in_en vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMs_nin_off ng_in cal vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMs_pin_n pg_in cal_b in_en_b vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMs_pin_p pg_in cal in_en_b vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMs_pin_off pg_in cal_b vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMs_nref_n ng_ref cal in_en vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMs_nref_p ng_ref cal_b in_en vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMs_nref_off ng_ref cal_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMs_pref_n pg_ref cal in_en_b vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMs_pref_p pg_ref cal_b in_en_b vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMs_pref_off pg_ref cal vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* input switches
* pad switch: PMOS twice the NMOS, the pad sits mostly above VREF - 160 mV
XMin_n bp ng_in in vss sg13_lv_nmos w=5u l=0.13u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
XMin_p bp pg_in in vdd sg13_lv_pmos w=10u l=0.13u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
* vref switch: DC input only, kept small to load the bottom plate less
XMref_n bp ng_ref vref vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMref_p bp pg_ref vref vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* sampling capacitor, 80 fF, top plate on the shared ramp node
XCs bp top cap_cmim w=7.3u l=7.3u
* one of two in parallel on top, resets the node in 100 ps
XMrst top top_rst_b vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* crossing detector
* Ratioed first stage: at the trip the NMOS on the plate carries the full load current, so the
* stage keeps its gain and speed at the slow corner, where a CMOS inverter at 0.6 V runs near
* threshold. It draws current only while det_en is high and the plate is above the trip.
Xdet_inv det_b det_en vdd vss sg13g2_inv_1
* Two fingers on a shared drain halve the junction on cross. Split in two, the device is weaker
* and trips about 17 mV higher at slow, so it is 6.7 um wide to keep the trip margin.
XMd_n cross bp vss vss sg13_lv_nmos w=6.7u l=0.13u ng=2 ad=1.139p as=2.278p pd=7.38u ps=14.76u
* load, sets the trip near 0.6 V at slow
XMd_load cross det_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMd_rst cross det_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* skewed toward the rising cross and the rising edge
XMd2_p fire cross vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMd2_n fire cross vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* clears the edge as soon as det_en falls, so the trim delay precharges in time
XMd2_rst fire det_en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* drives one trim delay input and its wire
XMd3_p edge fire vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMd3_n edge fire vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

.ends vtc
