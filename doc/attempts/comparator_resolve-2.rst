comparator_resolve, attempt 2
=============================

Tried: a precharged latch.

Figure: 93.5 ps at typical, 146 ps at slow.

Run: time_comparator bench, schematic, an earlier run of the same bench whose commit was not recorded.
