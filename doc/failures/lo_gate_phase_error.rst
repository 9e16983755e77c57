Gate phase error of the first LO path
=====================================

The first cut of the LO path showed 0.32 degrees of gate phase error at tt in the ``lo`` bench
(schematic), against the 0.1 degree that a nominal circuit must stay under.

Cause
-----
The polyphase network driven on its I inputs alone keeps its outputs exactly in quadrature, but the
I and Q amplitudes differ by 2.4% at 900 MHz unless a pole sits exactly there. The standard-Vt
limiter turned that difference into delay at about 0.5 ps per percent, mostly in a second inverter
that was loaded by a three times larger stage and so switched on a slow edge. At ss_cold the same
limiter was five times worse, because its gain stage sat near threshold at its own trip point.

Fix
---
The gain stage and the next two inverters are low-Vt devices, the second inverter drives an equal
stage, and an even number of standard-Vt drivers follows so that their duty errors cancel over the
corners. The poles moved to 765 MHz and 1.035 GHz, which holds the amplitude difference near 1% at
tt. The ``lo`` bench (schematic, nominal) then gave 0.068 degrees at tt, 0.14 at ss_cold and 0.06 at
ff_hot.
