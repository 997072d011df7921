strobe_line_monotonic, attempt 3
================================

Tried: six stages, 2.15 um units, and each stage rearmed two gates after its reset (the present line).

Figure: 0 at slow (a step of -0.95 ps), 1 at typical and fast.

Run: dqs_delay bench, schematic, signoff sim at the three corners on the netlist committed as 2fecce6.
