phase_gen_power, attempt 3
==========================

Tried: an earlier version of the present generator.

Figure: 952 uW.

Run: phase_gen bench, schematic, typical, an earlier run of the same bench whose commit was not recorded.
