* slicer: core, ramp and trim delays
.subckt slicer pad vref cal gain2 top_rst_b in_en ramp_en cmp_en nbias pbias
+ sign m5 m4 m3 m2 m1 m0 q qb vdd vss

* converters and comparator
Xcore pad vref cal gain2 top top_rst_b in_en cmp_en edge_sig edge_ref late_sig late_ref q qb vdd vss
+ slicer_core
Xramp top ramp_en gain2 nbias vdd vss ramp

* trim, sign and magnitude
* A negative code delays the signal edge and moves the threshold below VREF, where the converter
* gives fewer ps per mV, so the signal side's units are 1.35 um: its steps are about 20% shorter
* in time and close to the reference side's in mV, and every h1 step from code 0 stays under 8 mV.
Xtsig edge_sig vss sign m5 m4 m3 m2 m1 m0 nbias pbias late_sig vdd vss trim_delay unit=1.35u
Xtref edge_ref vdd sign m5 m4 m3 m2 m1 m0 nbias pbias late_ref vdd vss trim_delay
.ends slicer
