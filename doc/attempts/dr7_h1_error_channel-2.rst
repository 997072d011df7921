dr7_h1_error_channel, attempt 2
===============================

With the gain-2 load of attempt 1 the rest of the error comes from the ramp in both gains: its
steering switch kicks the top plate at the start, its idle device on 0.7 VDD takes current from
the top plate once the tail falls below it, and the floor follower starts to conduct about 0.3 V
above its floor, so the ramp slows as the upper levels cross.

Tried: 25 ramp designs, the last a cascode with a fixed gate per half on the top plate, the idle
current switched by a PMOS on ramp_en, sinks copied from a local diode on pbias, the sinks
stopped once both detectors have fired, and two floor followers at about 0.15 V.

Figure: derived h1 21.1, 3.2 and 2.7% above the true value at slow, typical and fast on the
channel's levels (was 25.6, 36.3 and 73.0%), from a deck of two slicer cores on their ramps with
the levels stepped cycle by cycle. But the converter took 24% more time per millivolt at slow,
and the signal edge at VREF + 144 mV came 59 ps later there (403.8 against 344.7 ps), while
the core decides in 591.9 ps at slow against its 600 ps limit. Not kept, so neither the core
bench nor the h1 bench was run on it.

Run: that deck on the extracted core of commit 6015f4c, with the gain-2 load of attempt 1 put
into its netlist.
