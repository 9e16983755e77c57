TIA latching with both outputs high
===================================

A supply-ramp run of the amplifier (schematic, hand run at ss_cold) found a second stable state
with both outputs high.

Cause
-----
The inputs follow the outputs through Rf. With both outputs high the input common mode rises, the
tail runs out of headroom and the folded cascode starves, so nothing pulls the outputs back down.

Fix
---
A bypass pair gated at vcm, a fifteenth of the input pair, takes over the tail current when the
inputs rise about 0.1 V above vcm, which keeps the fold nodes supplied. A clamp pulls both outputs
down while the common-mode loop has lost its hold on the sinks. At ss_cold the amplifier still goes
through a few latch-and-release cycles during the ramp, and its common mode settles 234 ns after
vdd reaches 90%, inside the 300 ns start-up row but over the 200 ns design target.
