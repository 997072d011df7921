* vtc: bottom-plate sampling voltage-to-time converter with gated crossing detector
.subckt vtc in vref cal gain2 top top_rst_b in_en det_en edge vdd vss

* input select
* The NMOS switch gates follow in_en through pass gates steered by cal, and the PMOS switch
* gates come from NAND gates on in_en, so both switches open within one stage of in_en and
* before the ramp current is steered onto the top plates. Through an inverter and a pass gate
* the 32 um PMOS stayed on for the first 50 ps of the ramp at slow and took a third of the gain.
Xcal_inv cal_b cal vdd vss sg13g2_inv_1
XMs_nin_n ng_in cal_b in_en vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.68p as=1.36p pd=4.68u ps=9.36u
XMs_nin_p ng_in cal in_en vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.68p as=1.36p pd=4.68u ps=9.36u
XMs_nin_off ng_in cal vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMs_nref_n ng_ref cal in_en vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMs_nref_p ng_ref cal_b in_en vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMs_nref_off ng_ref cal_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* pg_in = NAND(in_en, cal_b), the static input at the bottom of the stack
XMs_pin_p pg_in in_en vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.36p as=2.72p pd=8.68u ps=17.36u
XMs_pin_c pg_in cal_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMs_pin_n pg_in in_en pin_s vss sg13_lv_nmos w=6u l=0.13u ng=2 ad=1.02p as=2.04p pd=6.68u ps=13.36u
XMs_pin_s pin_s cal_b vss vss sg13_lv_nmos w=6u l=0.13u ng=2 ad=1.02p as=2.04p pd=6.68u ps=13.36u
* pg_ref = NAND(in_en, cal)
XMs_pref_p pg_ref in_en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMs_pref_c pg_ref cal vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMs_pref_n pg_ref in_en pref_s vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMs_pref_s pref_s cal vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* input switches
* The PMOS sits in a well of its own tied to its input, which takes its body effect away, and
* the NMOS carries the inputs below about 0.65 V. At slow Ron Cs is at most about 50 ps from
* 0.55 V to VDDQ, so the bottom plate keeps under 0.2% of the last sample after 400 ps of
* tracking. Twice as wide met 30 ps, but its bottom-plate junctions and overlap cost a third of
* the converter's slope and 80 ps of decision time at slow.
XMin_n bp ng_in in vss sg13_lv_nmos w=8u l=0.13u ng=4 ad=1.160p as=1.740p pd=9.160u ps=13.740u
XMin_p bp pg_in in in sg13_lv_pmos w=16u l=0.13u ng=8 ad=2.320p as=2.900p pd=18.320u ps=22.900u
* vref switch: DC input only, kept small to load the bottom plate less
XMref_n bp ng_ref vref vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMref_p bp pg_ref vref vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* sampling capacitor, 80 fF, top plate on the shared ramp node
XCs bp top cap_cmim w=7.3u l=7.3u
* one of two in parallel on top, resets the node in 100 ps and holds it at VDD while the
* bottom plates track, since their current returns through it
XMrst top top_rst_b vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.16p as=2.32p pd=9.16u ps=18.32u

* crossing detector
* Ratioed first stage: at the trip the NMOS on the plate carries the full load current, so the
* stage keeps its gain and speed at the slow corner, where a CMOS inverter at 0.6 V runs near
* threshold. It draws current only while det_en is high and the plate is above the trip.
* drives the detector's resets as well as its load
Xdet_inv det_b det_en vdd vss sg13g2_inv_2
* Two fingers on a shared drain halve the junction on cross. Split in two, the device is weaker
* and trips about 17 mV higher at slow, so it is 6.7 um wide to keep the trip margin.
XMd_n cross bp vss vss sg13_lv_nmos w=6.7u l=0.13u ng=2 ad=1.139p as=2.278p pd=7.38u ps=14.76u
* load, sets the trip near 0.6 V at slow
XMd_load cross det_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMd_rst cross det_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* second load at gain 2
* Gain 2 ramps the plates twice as fast, and with one load the detector still fired 180 ps after
* its trip at slow, after the ramp had reached its floor, so the upper levels fired on resting
* plates and gain 2 bent above VREF + 150 mV. A second 1 um load doubles the current that
* charges cross and lifts the trip by 80 to 95 mV (VREF - 113 mV at slow, - 163 mV at fast), which
* gain 2 can spare, since it serves levels from VREF + 100 mV up.
Xboost_nand boost_b det_en gain2 vdd vss sg13g2_nand2_1
XMd_boost cross boost_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* skewed toward the rising cross and the rising edge
* The 4 um NMOS answers cross lower on its slow rise: against 2 um the edge comes about 15 ps
* sooner at slow on the drawn core.
XMd2_p fire cross vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMd2_n fire cross vss vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.68p as=1.36p pd=4.68u ps=9.36u
* clears the edge as soon as det_en falls, so the trim delay precharges in time
XMd2_rst fire det_en vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
* drives one trim delay input and its wire; at 6 um against 4 um the edge is about 7 ps sooner
* and its steeper rise takes another 7 ps off the trim delay at slow
XMd3_p edge fire vdd vdd sg13_lv_pmos w=6u l=0.13u ng=3 ad=1.36p as=1.36p pd=9.36u ps=9.36u
XMd3_n edge fire vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* edge reset on the detector's own phase, so the trim delay starts its precharge at once
XMd3_rst edge det_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

.ends vtc
