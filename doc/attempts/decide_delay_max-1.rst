decide_delay_max, attempt 1
===========================

Tried: one node starved on both edges.

Figure: decide 315, 372 and 258 ps after the clock rises (typical, slow, fast).

Run: phase_gen bench, schematic, typical, slow and fast, an earlier run of the same bench whose commit was not recorded.
