dr7_h1_error, attempt 1
=======================

The applied h1 misses the trained level difference because gain 2 bends above VREF + 200 mV, so
the attempts went at the ramp's second leg.

Tried: the ramp's steering pair at 24 um in place of 12 um, so that its drop at twice the
current leaves the sinks in saturation for longer.

Figure: gain-2 ratio 1.081 at slow against 1.079 before (limit 1.96 to 2.04), converter gain
2.576 mV/ps, linearity of gain 2 18.0%. Not kept, so the h1 bench was not run on it; its row
stays at 1.07 codes at slow.

Run: vtc bench at slow on the extracted core, a copy of commit 926c537 with the ramp changed.
