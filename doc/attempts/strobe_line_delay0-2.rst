strobe_line_delay0, attempt 2
=============================

Tried: 8 starved stages at 130 uA.

Figure: code 0 at 1776 ps at slow, fast reach 969 ps.

Run: dqs_delay bench, schematic, slow corner (fast for the reach), an earlier run of the same bench whose commit was not recorded.
