trim_shortest, attempt 4
========================

Tried: the output stage skewed toward its rising edge (the present cell).

Figure: 133 ps at slow.

Run: trim_delay bench, schematic, clean-clone CI run on commit 37b9237 (signoff run signoff/krivt.toml).
