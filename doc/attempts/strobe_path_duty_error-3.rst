strobe_path_duty_error, attempt 3
=================================

Tried: six stages, 2.15 um units, and each stage rearmed two gates after its reset (the present line).

Figure: 59.4 ps at slow, 56.6 ps at fast and 51.9 ps at typical.

Run: dqs_delay bench, schematic, signoff sim at the three corners on the netlist committed as 2fecce6.
