strobe_line_duty_error, attempt 3
=================================

Tried: six stages, 2.15 um units, and each stage rearmed two gates after its reset (the present line).

Figure: 59.9 ps at slow, 51.1 ps at fast and 47.1 ps at typical.

Run: dqs_delay bench, schematic, signoff sim at the three corners on the netlist committed as 2fecce6.
