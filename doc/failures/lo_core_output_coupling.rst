I/Q error of the first lo_core drawing
======================================

The first drawing of lo_core passed DRC and LVS, but its extraction turned the switch-gate phases:
the ``lo`` bench gave a gate I/Q error of 1.24 degrees at tt, 0.67 at ss_cold and 1.07 at ff_hot,
against 0.068, 0.139 and 0.058 on the schematic and the 0.4 degree that the layout is allowed.

Cause
-----
We ran the lo bench with one block extracted at a time and the rest schematic. The polyphase
network alone gave 1.21 degrees, the limiter 0.12 and the mixer nothing. In the network each
output stepped sideways to its trunk on a metal2 jog, and every jog ran the full width of the cell
so that each trunk was crossed by every jog. The two jogs of a half therefore ran side by side
0.4 um apart for about 40 um, which coupled out_ip to out_qp by 4.1 fF and out_in to out_qn by
4.9 fF. Coupling between a phase and its successor in the ring pulls I towards Q on both sides,
and deleting just those two capacitors from the extracted netlist brought the error to 0.05
degrees. Each femtofarad between in and qn is worth about 0.14 degrees.

Fix
---
Each jog now runs only as far as its own trunk. The top slices keep to their own half, and the
bottom slices, whose trunks lie in the other half, cross below the slices, past the resistor
heads, on tracks 1.4 um apart. out_in to out_qn fell to 1.4 fF and out_ip to out_qp to 0.3 fF. A
middle dummy in the limiter row keeps the in and qn limiters apart as well. The extracted lo_core
then gives 0.337 degrees at tt, 0.150 at ss_cold and 0.175 at ff_hot.

Most of the remaining 1.4 fF comes from the inner trunks, which pass the other bottom slice's
resistor and capacitor on their way up. Two further drawings were tried on the polyphase network
alone. Trunks on metal5 raised out_in to out_qn to 2.2 fF in Magic's extraction. Bottom outputs
that rise through their own slice and cross at the horizontal axis gave 0.29 degrees at tt in the
lo bench, against 0.27 for the kept drawing with the same schematic limiters and mixers. So the
first fix stands.
