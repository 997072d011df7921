strobe_line_duty_error, attempt 4
=================================

Tried: the present line with the phase generator's clock input as its load.

Figure: 164.5 ps at slow.

Run: dqs_delay bench, schematic, clean-clone CI run on commit 37b9237 (signoff run signoff/krivt.toml).
