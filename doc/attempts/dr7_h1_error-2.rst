dr7_h1_error, attempt 2
=======================

Tried: the ramp's sink legs without their series switches (the second leg switched at its
mirror gate), with the 12 um and then a 24 um steering pair, and a steering pair of its own for
each leg; then the series switches at 12 um.

Figure: gain-2 ratio 0.945, 0.971, 1.125 and 0.956 at slow (limit 1.96 to 2.04), linearity of
gain 2 18.6, 18.8, 17.8 and 19.3%. None was kept, so the h1 bench was not run on them.

Run: a copy of the vtc bench's deck at slow with its extracted core, commit 926c537, each ramp
variant in turn.
