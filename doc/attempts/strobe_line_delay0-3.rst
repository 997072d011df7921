strobe_line_delay0, attempt 3
=============================

Tried: six stages, 2.15 um units, and each stage rearmed two gates after its reset (the present line).

Figure: 1197.5 ps at code 0 at slow.

Run: dqs_delay bench, schematic, signoff sim at the three corners on the netlist committed as 2fecce6.
