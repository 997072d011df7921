strobe_line_delay0, attempt 3
=============================

Tried: chains of ramp cells with a NAND latch each.

Figure: code 0 at 1.0 to 1.5 ns at slow, edges lost at codes 30 and 31 at slow.

Run: dqs_delay bench, schematic, slow corner (fast for the reach), an earlier run of the same bench whose commit was not recorded.
