strobe_line_duty_error, attempt 2
=================================

Tried: chains of ramp cells with a NAND latch each.

Figure: 26 to 29 ps at slow, with edges lost at codes 30 and 31.

Run: dqs_delay bench, schematic, an earlier run of the same bench whose commit was not recorded.
