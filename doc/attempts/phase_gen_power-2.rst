phase_gen_power, attempt 2
==========================

Tried: an earlier version of the generator.

Figure: 924 uW, with the in_en lag missed at fast.

Run: phase_gen bench, schematic, typical, an earlier run of the same bench whose commit was not recorded.
