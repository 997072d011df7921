dr7_h1_error_channel, attempt 3
===============================

Tried, in the same deck as attempt 2 with behavioural sinks standing in for the ramp: a current
that is constant from the first picosecond of the ramp down to a sharp floor at 0.2 V, which no
kit circuit of attempt 2 came close to at slow.

Figure: derived h1 2.6, -2.5 and 1.9% off the true value at slow, typical and fast on the
channel's levels with the gain-2 load of attempt 1, against 50, 51 and 84% without it. So the
remaining error needs both a ramp that stays linear to its floor and the faster gain-2 detector,
and at slow the converter cannot gain the ramp's linearity without losing the decision time that
the locked row of the core holds. A detector that fires within about 50 ps of its trip at gain 1
as well (the plan's detector referenced to VREF) would give the ramp that room; it is not built
in this release.

Run: that deck on the extracted core of commit 6015f4c; a diagnosis with behavioural sinks, not
a design.
