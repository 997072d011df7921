converter_linearity, attempt 1
==============================

Tried: detectors enabled together with the ramp.

Figure: 17.3% at slow, 7.1% at typical.

Run: vtc bench, schematic, slow and typical, an earlier run of the same bench whose commit was not recorded.
