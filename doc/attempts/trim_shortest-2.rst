trim_shortest, attempt 2
========================

Tried: NMOS switches at the bottom plates and one output inverter.

Figure: about 115 ps at typical.

Run: trim_delay bench, schematic, an earlier run of the same bench whose commit was not recorded.
