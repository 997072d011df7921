strobe_line_duty_error, attempt 5
=================================

Tried: two handshaked rising-edge lines of five starved stages, 2.0 um gate-capacitance code units, rearm as soon as a stage has reset.

Figure: 67.6 ps at fast, code 31, and 61.9 ps at slow, code 27.

Run: dqs_delay bench, schematic, signoff sim at the three corners on the working tree ahead of commit 2fecce6 (not committed); the run stopped at its last figure, so the figures are read from the per-code measures in its run log.
