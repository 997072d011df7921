trim_uniformity, attempt 1
==========================

Tried: wider two-finger unit switches and a narrower input switch.

Figure: 8.25% at slow.

Run: trim_delay bench, schematic, an earlier run of the same bench whose commit was not recorded.
