strobe_line_duty_error, attempt 3
=================================

Tried: the present line loaded by an inv_2 in place of the phase generator's clock input.

Figure: 84 ps at slow.

Run: dqs_delay bench, schematic, an earlier run of the same bench whose commit was not recorded.
