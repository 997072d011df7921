strobe_line_delay0, attempt 6
=============================

Tried: two handshaked rising-edge lines of five starved stages, 2.0 um gate-capacitance code units, rearm as soon as a stage has reset.

Figure: 1058.6 ps at code 0 at slow.

Run: dqs_delay bench, schematic, signoff sim at the three corners on the working tree ahead of commit 2fecce6 (not committed); the run stopped at its last figure, so the figures are read from the per-code measures in its run log.
