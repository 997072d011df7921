retime_delay_max, attempt 4
===========================

Tried: retime moved about 80 ps late so that a slow data-mode decision meets it (the present generator).

Figure: 208.8, 244.4 and 166 ps.

Run: phase_gen bench, schematic, typical, slow and fast, clean-clone CI run on commit 37b9237 (signoff run signoff/krivt.toml).
