dr7_h1_error, attempt 3
=======================

Tried: the ramp's floor clamp removed, and the sink at 14 and at 11 copies in place of 18, with
the nodes read at VREF + 100, + 200 and + 300 mV at gain 2.

Figure: without the floor clamp the gain-2 ratio is 1.130 at slow, but the bottom plates fall to
-0.407 and -0.428 V against -0.2 V. At 14 copies it is 1.152 and the core decides in 620.4 ps at
slow against 600 ps, and at 11 copies 1.230. The node readings show the cause: the crossing
detector fires 90 to 180 ps after its trip, and at gain 2 the ramp reaches its floor 290 to
333 ps into the cycle, before any detector fires, so the upper levels fire on plates that rest
just below the trip. An ideal linear sink that doubles exactly and stops near today's floor gives
only 1.15, 1.35 and 1.22 (slow, typical, fast), so the fix lies in the converter's detector or
timing and not in the ramp. The h1 bench was not run on these variants.

Run: vtc bench and core bench at slow on the extracted core, copies of commit 926c537.
