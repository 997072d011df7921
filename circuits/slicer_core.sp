* slicer_core: converter pair and time comparator of one slicer
.subckt slicer_core pad vref cal top top_rst_b in_en cmp_en edge_sig edge_ref late_sig late_ref
+ q qb vdd vss

* converters
Xsig pad vref cal top top_rst_b in_en cmp_en edge_sig vdd vss vtc
Xref vref vref cal top top_rst_b in_en cmp_en edge_ref vdd vss vtc

* decision
Xcmp late_sig late_ref cmp_en q qb vdd vss time_comparator

* wire loads
Cw_top top vss 4f
.ends slicer_core
