decide_delay_max, attempt 2
===========================

Tried: 40 uA ramps with regenerative detectors.

Figure: decide 335, 374 and 275 ps.

Run: phase_gen bench, schematic, typical, slow and fast, an earlier run of the same bench whose commit was not recorded.
