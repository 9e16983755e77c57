Start-up slowed by the reference mirror
=======================================

When the start-up bench's reference current was made to ramp with vdd, the first mirror that
delivered it into iref was a kit PMOS pair of 64/8 um. Start-up then took 313, 324 and 309 ns at
tt, ss_cold and ff_hot, over the 300 ns row (startup bench, schematic, one ``signoff sim`` run at
each corner).

Cause
-----
The pair's gates carry about 10 pF, which the bandgap-side sink charges slowly while vdd rises,
so iref arrived late. The amplifiers' bias and the vcm reference copy iref, so everything that
start-up waits for waited for the mirror.

Fix
---
A 16/2 um lvt pair, which still leaves the sink headroom at 1.62 V and -40 C and copies the
resistor current to within 4% at every corner. Start-up is 174.7, 235.2 and 144.7 ns at tt,
ss_cold and ff_hot (the clean-clone ``.ci/run`` of commit 3e8646a), within the 270 ns that the
design holds at ss_cold. The figure depends on how fast the chip's reference settles, and the
datasheet states the reference that it assumes.
