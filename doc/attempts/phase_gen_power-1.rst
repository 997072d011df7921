phase_gen_power, attempt 1
==========================

Tried: smaller end and clock drivers.

Figure: 884 uW, with retime moved to 102, 134 and 78 ps (typical, slow, fast).

Run: phase_gen bench, schematic, typical, an earlier run of the same bench whose commit was not recorded.
