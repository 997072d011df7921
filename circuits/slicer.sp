* slicer: core, ramp and trim delays
.subckt slicer pad vref cal gain2 top_rst_b in_en ramp_en cmp_en nbias pbias
+ sign m5 m4 m3 m2 m1 m0 q qb vdd vss

* converters and comparator
Xcore pad vref cal gain2 top top_rst_b in_en cmp_en edge_sig edge_ref late_sig late_ref q qb vdd vss
+ slicer_core
Xramp top ramp_en gain2 nbias vdd vss ramp

* trim, sign and magnitude
Xtsig edge_sig vss sign m5 m4 m3 m2 m1 m0 nbias pbias late_sig vdd vss trim_delay
Xtref edge_ref vdd sign m5 m4 m3 m2 m1 m0 nbias pbias late_ref vdd vss trim_delay
.ends slicer
