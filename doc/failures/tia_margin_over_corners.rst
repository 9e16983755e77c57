TIA phase margin drifting over corners
======================================

With the amplifier biased from iref, the differential margin with the LO stopped fell to 55.8
degrees at ff_hot in the ``loop`` bench (schematic), and the gain margin shrank at ss_cold.

Cause
-----
The input pair's gm/Id varies as 1/T, while the feedback zero at 1/(2 pi Rf Cf) moves with the
resistor and capacitor corners. The loop's crossover and its feedback network therefore drifted
apart over the corners.

Fix
---
The amplifiers are biased from a constant-gm reference, whose gm is set by a res_high_po resistor,
so the amplifier tracks Rf Cf. The worst margins in the ``loop`` bench are now 59 degrees with the LO
stopped at ff_hot, and 9 dB of gain margin.
