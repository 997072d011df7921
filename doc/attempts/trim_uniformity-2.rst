trim_uniformity, attempt 2
==========================

Tried: a decoupling capacitor on the sink gate.

Figure: 7.7% at slow.

Run: trim_delay bench, schematic, an earlier run of the same bench whose commit was not recorded.
