decide_delay_max, attempt 3
===========================

Tried: a sharper three-stage decide.

Figure: 120, 160 and 92 ps, with 106 uW more and three bit errors at slow in the dfe_mux bench.

Run: phase_gen bench, schematic, typical, slow and fast, an earlier run of the same bench whose commit was not recorded.
