h1_step_code0, attempt 2
========================

As attempt 1, with the trim delay's units 1.35 um square, about 20% shorter steps.

Figure: largest step from code 0 6.667 mV at slow and 5.068 mV at fast, h1 reach 211.7 and
134.7 mV. Code 63's threshold at fast is 173.0 mV above VREF, below the channel's (1, 0) level
of 181 mV, so the logic's gain-1 level for the gain-2 ratio is out of reach there on every lane.
Not kept.

Run: h1 bench at slow and fast, signoff sim on the extracted core of commit 8bf464c with the trim
delay changed.

A uniform step cannot serve both ends: the slow corner needs a step at least 12% shorter, and
the fast corner's gain-1 reach over the (1, 0) level allows at most about 8%. What is left is a
step that is shorter where the converter's gain is lower, below VREF, or across the corners
where it is longer, at slow.
