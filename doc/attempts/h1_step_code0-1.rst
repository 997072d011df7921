h1_step_code0, attempt 1
========================

The trim delay's time step per code is nearly constant, while the converter's gain falls as the
pad goes below VREF, so a slicer with no offset to cancel takes its largest steps on the minus
slicer below VREF - 90 mV: 8.949 mV at slow (6.953 mV on the plus side), 5.372 mV at fast.

Tried: every switched unit of the trim delay's load, and both units of bit 0, 1.4 um instead of
1.5 um square, so that every code's step is about 15% shorter (1.084 against 1.280 ps at fast,
trim_delay bench).

Figure: largest step from code 0 7.474 mV at slow and 5.659 mV at fast, h1 reach 209.6 and
146.0 mV, the +40 mV case's largest step 6.721 and 4.211 mV, trim power 140.4 uW at typical.
But the gain-1 code of the threshold 181 mV above VREF at fast, the channel's (1, 0) level that
the logic tracks at gain 1 to measure the gain-2 ratio, moved from 52.4 to about 61.6 of 63
(code 58 at 173.4 mV, code 63 at 184.4 mV), next to the 62.5 codes at which the logic falls back
to its nominal ratio, and the h1 bench's channel DR7 case could no longer bracket it. Not kept.

Run: h1 bench at slow and fast and trim_delay bench at the three corners, signoff sim on the
extracted core of commit 8bf464c with the trim delay changed.
