comparator_resolve, attempt 4
=============================

Tried: the same latch without the schematic's wire loads, which the drawn core's extraction supplies (the present comparator).

Figure: 114.5 ps at slow.

Run: time_comparator bench, schematic, clean-clone CI run on commit 37b9237 (signoff run signoff/krivt.toml).
