comparator_resolve, attempt 1
=============================

Tried: a NAND3 mutex with a Seitz filter.

Figure: over 400 ps.

Run: time_comparator bench, schematic, an earlier run of the same bench whose commit was not recorded.
