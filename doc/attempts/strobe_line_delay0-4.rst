strobe_line_delay0, attempt 4
=============================

Tried: 16 starved stages with restoring inverters (the present line).

Figure: 3040 ps at code 0 at slow, the best with every edge kept.

Run: dqs_delay bench, schematic, slow corner (fast for the reach), clean-clone CI run on commit 37b9237 (signoff run signoff/krivt.toml).
