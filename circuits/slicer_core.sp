* slicer_core: converter pair and time comparator of one slicer
.subckt slicer_core pad vref cal gain2 top top_rst_b in_en cmp_en edge_sig edge_ref late_sig late_ref
+ q qb vdd vss

* converters
* The detectors run from the top-plate release, about 50 ps before the ramp starts, so each
* has settled when its plate starts to move, whatever the sampled level.
Xsig pad vref cal gain2 top top_rst_b in_en top_rst_b edge_sig vdd vss vtc
Xref vref vref cal gain2 top top_rst_b in_en top_rst_b edge_ref vdd vss vtc

* decision
Xcmp late_sig late_ref cmp_en q qb vdd vss time_comparator

.ends slicer_core
