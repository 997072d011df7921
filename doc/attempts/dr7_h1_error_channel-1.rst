dr7_h1_error_channel, attempt 1
===============================

At gain 2 the plates fall twice as fast, and the crossing detector, which fires 110 to 180 ps
after its trip, fired after the ramp had reached its floor for the upper levels, so their delay
grew with level and the (1, 1) level read too many gain-2 codes above the (1, 0) level.

Tried: a second 1 um detector load, switched in at gain 2 by a NAND of the detector enable and
gain2, so that the detector's current doubles and its trip rises by 80 to 95 mV at gain 2 only
(VREF - 113, - 133 and - 163 mV at slow, typical and fast). A load three times the single one
was faster still, but its trip reached VREF - 7 mV at typical and VREF + 21 mV at slow and 0 C
with VDD at 1.26 V and VDDQ at 1.14 V, where the reference plate would never cross it.

Figure: 2.321, 2.282 and 5.197 codes at slow, typical and fast against one code (was 2.277,
3.262 and 11.168). Kept, because the fast corner improves most and gain 1 is untouched.

Run: h1 bench on the extracted core with the load drawn, commit 1bcd0ee.
