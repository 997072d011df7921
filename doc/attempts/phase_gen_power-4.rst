phase_gen_power, attempt 4
==========================

Tried: the present generator with the later retime and decide.

Figure: 1055 uW.

Run: phase_gen bench, schematic, typical, clean-clone CI run on commit 37b9237 (signoff run signoff/krivt.toml).
