retime_delay_max, attempt 3
===========================

Tried: a sharper three-stage decide.

Figure: retime within 100 to 130 ps, 106 uW more, and three bit errors at slow in the dfe_mux bench.

Run: phase_gen bench, schematic, typical, slow and fast, an earlier run of the same bench whose commit was not recorded.
