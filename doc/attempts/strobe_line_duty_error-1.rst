strobe_line_duty_error, attempt 1
=================================

Tried: the present line with a 2x output stage.

Figure: 191 ps at slow.

Run: dqs_delay bench, schematic, an earlier run of the same bench whose commit was not recorded.
