A trim run without its logic model
==================================

A hand run of the trim bench at ss_cold printed an untrimmed offset of 306 mV, done never rose, and
both final codes read 0.

Cause
-----
The link that the deck's sim_args named was missing from the run folder. d_cosim then only warned
(``mismatched XSPICE/co-simulator input counts: 4/0``) and drove every output low, so the DACs sat at
code 0 (-315 mV) with search low from the start, and the "untrimmed" offset was the DAC's own shift.

Fix
---
The trim bench checks at 450 ns that both codes read 32 with search high before it prints
offset_untrimmed_mv, and prints a message in its place otherwise. A run without the model then fails
every row of the bench, not only trim_time. Hand runs link sim_args' exact file name.
