converter_linearity, attempt 2
==============================

Tried: detectors enabled by top_rst_b ahead of the ramp.

Figure: 9.4% at slow, 2.2% at typical.

Run: vtc bench, schematic, slow and typical, an earlier run of the same bench whose commit was not recorded.
