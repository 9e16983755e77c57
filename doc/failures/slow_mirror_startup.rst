Slow start-up of the large mirrors
==================================

In a supply-ramp run (schematic, hand run) the amplifier and DAC mirrors took about 600 ns to reach
their currents, twice the 300 ns start-up row.

Cause
-----
The gates of the large PMOS mirrors follow vdd during the 100 ns ramp, and the 20 uA bias alone
needed about 600 ns to pull them down.

Fix
---
Probe-and-helper pull-downs in tia and trim_dac discharge the mirror gates until the mirror
conducts, the amplifier bias rose to 40 uA, and the constant-gm reference got a low-Vt start-up
kick. The supply-ramp runs then settled within 250 ns at every corner.
