Offset of the first comparator
==============================

The first cut of the comparator showed an input offset of 2.07 mV sigma at tt (30 mismatch samples
of a ramp bench), against the 2 mV allowed, although its input pair alone accounts for 1.7 mV.

Cause
-----
The regenerative lvt PMOS pair (4/0.5 um) has about 11 mV of pair mismatch, and a 10 mV shift on one
of its gates moved the trip point by only 1.7 mV. The strong tail (8/0.35 um) drove the input pair to
a high overdrive, so the pair integrated with little gain before regeneration started.

Fix
---
The tail is 2/0.35 um and the regenerative PMOS are 8/0.5 um. The same 10 mV shift then moves the
trip point by 1.0 mV, and 16 samples on the same seeds gave 1.61 mV rms against 2.15 mV before. The
decision at 2 mV overdrive takes 3.2 ns at ss_cold (2.3 ns at tt). A standard-Vt regenerative pair
divides by 25 but needs 9.4 ns at ss_cold, which would cut the trial settling below 65 ns.
