strobe_line_duty_error, attempt 6
=================================

Tried: the same lines with six stages and 2.1 um units.

Figure: 85.8 ps at slow.

Run: dqs_delay bench, schematic, signoff sim at the three corners on the working tree ahead of commit 2fecce6 (not committed).
