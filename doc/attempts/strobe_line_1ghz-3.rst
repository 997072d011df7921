strobe_line_1ghz, attempt 3
===========================

Tried: six stages, 2.15 um units, and each stage rearmed two gates after its reset (commit 2fecce6, not kept, because the lane then took 8.26 pJ/bit at typical against 8).

Figure: 14 codes at slow, 28 at typical, 32 at fast.

Run: dqs_delay bench, schematic, signoff sim at the three corners on the netlist committed as 2fecce6.
