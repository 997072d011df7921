strobe_line_step, attempt 3
===========================

Tried: six stages, 2.15 um units, and each stage rearmed two gates after its reset (the present line).

Figure: 68.6 ps at slow, 44.3 ps at typical.

Run: dqs_delay bench, schematic, signoff sim at the three corners on the netlist committed as 2fecce6.
