strobe_path_duty_error, attempt 3
=================================

Tried: six stages, 2.15 um units, and each stage rearmed two gates after its reset (commit 2fecce6, not kept, because the lane then took 8.26 pJ/bit at typical against 8).

Figure: 59.4 ps at slow, 56.6 ps at fast and 51.9 ps at typical.

Run: dqs_delay bench, schematic, signoff sim at the three corners on the netlist committed as 2fecce6.
