Threshold deck without a delay at ff_hot
========================================

Once the comparator had its rdy output, a run of the model's threshold deck at ff_hot (run alone,
as model/run.py builds it) found both thresholds but printed no cmp_delay_ns. Its measure of the
delay failed (``trig(TARG) : out of interval``), so the model bench would have failed at that
corner. tt and ss_cold gave their figures.

Cause
-----
The delay is taken on a rising output, and the deck assumed that every run starts with the output
low. While the clock is low the NAND latch holds either state, and the operating point picks one.
At ff_hot it started the I comparator with its output high (and Q low), so the strobe gave the I
output no rising edge to measure. The same deck gave its delay at ff_hot in the clean-clone run of
9c4a160, before the gates that make rdy loaded the latch's set and reset inputs.

Fix
---
A ``.nodeset`` starts both latches with a low output in every run. The deck then prints its
figures at tt, ss_cold and ff_hot. A failed measure still fails the model bench, because
model/run.py rejects any log that holds one.
