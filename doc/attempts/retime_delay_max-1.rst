retime_delay_max, attempt 1
===========================

Tried: one node starved on both edges.

Figure: retime 154, 199 and 118 ps after the clock falls (typical, slow, fast).

Run: phase_gen bench, schematic, typical, slow and fast, an earlier run of the same bench whose commit was not recorded.
