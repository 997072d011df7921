strobe_line_duty_error, attempt 7
=================================

Tried: six stages, 2.15 um units, and each stage rearmed two gates after its reset (commit 2fecce6, not kept, because the lane then took 8.26 pJ/bit at typical against 8).

Figure: 59.9 ps at slow, 51.1 ps at fast and 47.1 ps at typical.

Run: dqs_delay bench, schematic, signoff sim at the three corners on the netlist committed as 2fecce6.
