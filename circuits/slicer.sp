* slicer: converter pair, ramp, trim delays and time comparator
.subckt slicer pad vref cal gain2 top_rst_b in_en ramp_en cmp_en nbias pbias
+ sign m5 m4 m3 m2 m1 m0 q qb vdd vss

* converters
Xsig pad vref cal top top_rst_b in_en ramp_en cmp_en edge_sig vdd vss vtc
Xref vref vref cal top top_rst_b in_en ramp_en cmp_en edge_ref vdd vss vtc
Xramp top ramp_en gain2 nbias vdd vss ramp

* trim, sign and magnitude
Xtsig edge_sig vss sign m5 m4 m3 m2 m1 m0 nbias pbias late_sig vdd vss trim_delay
Xtref edge_ref vdd sign m5 m4 m3 m2 m1 m0 nbias pbias late_ref vdd vss trim_delay

* decision
Xcmp late_sig late_ref cmp_en q qb vdd vss time_comparator
.ends slicer
