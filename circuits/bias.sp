* bias: resistor-referenced 20 uA nbias and pbias
.subckt bias nbias pbias vdd vss
* beta multiplier core, 20 uA per branch
Xcore_n core_n core_n vss vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* 4x the diode so the core drops about 120 mV across the resistor
Xcore_k core_p core_n degen vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=4
* length trimmed for 20 uA at typical
Xdegen degen vss vss rppd w=1u l=23.45u
Xcore_pd core_p core_p vdd vdd sg13_lv_pmos w=6u l=1u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
Xcore_pm core_n core_p vdd vdd sg13_lv_pmos w=6u l=1u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u

* start-up
* The pull-up is a weak long PMOS, about 1.5 uA, so the sense device holds start low once the core runs.
Xstart_pu start vss vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
Xstart_sense start core_n vss vss sg13_lv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xstart_kick core_p start core_n vss sg13_lv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* output diodes, kept out of the core loop so consumer kicks do not reach it
Xn_source nbias core_p vdd vdd sg13_lv_pmos w=6u l=1u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
Xn_diode nbias nbias vss vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xp_sink pbias core_n vss vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xp_diode pbias pbias vdd vdd sg13_lv_pmos w=6u l=1u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u

* decoupling, 1 pF each, pbias to vdd so it rides supply steps
Xdecouple_n nbias vss cap_cmim w=25.5u l=25.5u
Xdecouple_p vdd pbias cap_cmim w=25.5u l=25.5u
Cw_nbias nbias vss 10f
Cw_pbias pbias vss 10f
.ends bias
