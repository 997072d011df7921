* slicer loads of one phase: two slicer cores with their ramps, edges held low

.subckt phase_loads top_rst_b in_en ramp_en cmp_en vref nbias vdd vss
Xcore_plus vref vref vss vss top_plus top_rst_b in_en cmp_en edge_sig_plus edge_ref_plus vss vss
+ q_plus qb_plus vdd vss slicer_core
Xramp_plus top_plus ramp_en vss nbias vdd vss ramp
Xcore_minus vref vref vss vss top_minus top_rst_b in_en cmp_en edge_sig_minus edge_ref_minus vss vss
+ q_minus qb_minus vdd vss slicer_core
Xramp_minus top_minus ramp_en vss nbias vdd vss ramp
.ends phase_loads
