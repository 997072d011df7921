decide_delay_max, attempt 4
===========================

Tried: decide half a period after the late retime (the present generator).

Figure: 226.9, 262.7 and 182.8 ps.

Run: phase_gen bench, schematic, typical, slow and fast, clean-clone CI run on commit 37b9237 (signoff run signoff/krivt.toml).
