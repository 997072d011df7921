strobe_line_delay0, attempt 1
=============================

Tried: 4 starved stages at 130 uA.

Figure: fast reach 545 ps, short of the 1000 ps that the line must reach.

Run: dqs_delay bench, schematic, slow corner (fast for the reach), an earlier run of the same bench whose commit was not recorded.
