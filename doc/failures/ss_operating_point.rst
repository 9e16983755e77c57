Operating point of the trim bench at ss_cold
============================================

The trim bench failed its operating point at ss_cold (vdd at 0 V at the start of the ramp) with a
singular matrix and every node at nan, while tt ran.

Cause
-----
An nfet_01v8 of 0.42/20 um has no operating point at the ss corner with all its terminals at 0 V,
whatever the temperature (tt and ff converge, and so does ss at l=15). The amplifiers' start-up
probe used that device, so the whole circuit failed with the supply at 0 V. Neither uic nor gmin,
gshunt or rshunt settings got past it.

Fix
---
The probe sink is 0.42/15 um in tia.spice and trim_dac.spice. Devices longer than 15 um at 0.42 um
width should be checked alone at ss with zero bias before use.
