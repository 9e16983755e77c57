Trim decisions late at the slow corners
=======================================

The first cut of the rdy-clocked trim logic missed setup by 0.258 ns at ss_n40C_1v60 and by
0.203 ns at ss_100C_1v60 (``flow/sar_flow.sh``, four corners). Each trial must still settle for
65 ns after its code moves, so a code must be valid 71.1 - 65 ns after its strobe, and the
comparator already takes 4.4 ns of that to raise rdy at ss_cold.

Cause
-----
From rdy to a code port the routed logic had two clock buffers (0.53 ns), a reset flop
(1.02 ns) and an inverter for the complement (0.22 ns). The comparator's delay stage held rdy
1.2 ns behind its decision, more than the logic's input needed, and the flow put a buffer on each
port and mapped the flops that are high in reset onto the kit's set flops, which take 1.4 ns
from clock to output at ss_n40C_1v60. The decision side was just as tight: with a lead of 0.8 ns
the path from cmp_i through the flop's input multiplexer missed setup by 0.014 ns.

Fix
---
The complements come from registers of their own, the flow drives the ports without buffers and
leaves the set flops unused, and the comparator's delay inverter went from 4 to 2.65 um long, so
rdy follows the decision by 0.65 ns at ss_cold and 0.81 ns at ss, 125 C. That delay had to fit
between the decision path, which needs the lead, and the code path, which needs rdy early. The
comparator is slowest at ss and 125 C, not at ss_cold, so each Liberty corner is now timed with
the comparator's figures at the matching circuit corner. The routed logic meets setup by 0.041 ns
at slow and 0.027 ns at slow-hot, and the flops that are high in reset still pass through an
inverter, which is what remains of the margin.
