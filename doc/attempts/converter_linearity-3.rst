converter_linearity, attempt 3
==============================

Tried: the ramp's sink at 13 copies for the drawn core's wiring (the present converter).

Figure: 9.861% at slow, 4.034% at typical.

Run: vtc bench, schematic, slow and typical, clean-clone CI run on commit 37b9237 (signoff run signoff/krivt.toml).
