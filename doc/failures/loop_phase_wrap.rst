Loop bench phase margin past 360 degrees
========================================

With the reworked amplifier, the loop bench printed a common-mode phase margin of 412 degrees at
tt in scratch runs and 414 degrees at ss, 125 C, 1.98 V, low passives in the first run of
``make crossings-short``, which the 55 degree row read as a pass.

Cause
-----
The bench takes the continuous phase of the return ratio and shifts it so that its first point
lies within 180 degrees of zero. Where the phase then climbs past +180 degrees before the unity-gain
crossing, the margin 180 + phase comes out 360 degrees too large. The gain margin only looked for
crossings of -180 degrees and so missed the same point. The first amplifier's loops never reached
it, so it had not shown.

Fix
---
Each crossing's margin is wrapped into (-180, 180] before the worst is taken, and the gain margin
is read at crossings of +180 degrees as well. At tt the reworked amplifier's figures did not move
(the margins there were not wrapped). The wrapped 414 degrees reads 54.3 degrees, as at 1.62 V,
before the error amplifier was narrowed.
