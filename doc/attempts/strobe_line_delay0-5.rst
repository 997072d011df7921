strobe_line_delay0, attempt 5
=============================

Tried: two handshaked rising-edge lines of five starved stages, 1.9 um gate-capacitance code units, and a stage inverter of 4 and 1 um that trips early on the falling ramp.

Figure: 953.6 ps at code 0 at slow, within the row, but with 91.5 ps of duty error at code 31 at slow and a reach of 902 ps at fast, measured at codes 0, 1, 16 and 31 only.

Run: a scratch deck of the line alone, driven at 800 MHz through kit inverters as the earlier form of the dqs_delay bench, slow and fast corners, working tree ahead of commit 2fecce6 (not committed).
