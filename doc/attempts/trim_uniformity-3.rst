trim_uniformity, attempt 3
==========================

Tried: the output stage skewed toward its rising edge for the decision time (the present cell).

Figure: 6.807% at fast, 4.013% at slow.

Run: trim_delay bench, schematic, clean-clone CI run on commit 37b9237 (signoff run signoff/krivt.toml).
