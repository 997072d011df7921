strobe_line_monotonic, attempt 2
================================

Tried: the same lines with six stages and 2.1 um units.

Figure: 0 at slow (a step of -27.4 ps) and at typical (-3.45 ps).

Run: dqs_delay bench, schematic, signoff sim at the three corners on the working tree ahead of commit 2fecce6 (not committed).
