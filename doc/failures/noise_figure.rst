Noise figure of the first cut
=============================

The ``noise`` bench (schematic, tt, switches frozen in each LO state) estimates a double-sideband
noise figure of 29.1 dB against the 12 dB stretch row. This is not fixed yet.

Cause
-----
A spot analysis at 2 MHz with a per-device summary shows the amplifier's own noise dominating. The
NMOS current sinks of the folded cascode contribute most, followed by the input pair and the top
PMOS sources. The TIA input sees about 50 ohm at baseband, so its noise gain is close to 50 and the
amplifier's input-referred noise is multiplied by it at the output. The Q amplifier's noise also
reaches the I output through the shared RF port and the switches.

Fix
---
Not made yet. The sinks want a lower gm for their current (longer devices or source degeneration
with res_high_po), and the input pair a higher gm/Id. Both trade against the settling and start-up
rows, so the change waits for the TIA's second pass.
