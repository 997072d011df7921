strobe_line_delay0, attempt 7
=============================

Tried: six stages, 2.15 um units, and each stage rearmed two gates after its reset (commit 2fecce6, not kept, because the lane then took 8.26 pJ/bit at typical against 8).

Figure: 1197.5 ps at code 0 at slow.

Run: dqs_delay bench, schematic, signoff sim at the three corners on the netlist committed as 2fecce6.
