comparator_resolve, attempt 3
=============================

Tried: the latch with a 12 um cross NMOS and a 4 um output PMOS.

Figure: 140.5 ps at slow.

Run: time_comparator bench, schematic, an earlier run of the same bench whose commit was not recorded.
