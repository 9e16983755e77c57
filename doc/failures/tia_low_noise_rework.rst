Operating point and loops of the low-noise amplifier
====================================================

The low-noise rework of the amplifier (a 2 mm input pair at 0.9 mA a side, sinks of 1 mA under
res_high_po degeneration, 240 uA cascode branches) lost its operating point at the corners, held
its output common mode poorly, and then traded common-mode phase margin against the settling of
a DAC trial. Each step below was found with scratch copies of the noise, loop and settle decks at
tt, ss_cold and ff_hot on 2026-12-21.

Cascode gate over corners
-------------------------
With the cascode gate taken from a 1.4/2 diode, as in the first cut, the gate moved from 1.14 V at
ss_cold to 1.59 V at ff_hot, and the short cascodes (l=0.15) have a higher threshold than the
l=1 sinks. At ss_cold the sinks and cascodes went into triode, at ff_hot the input pair did, and
both corners settled in a state with the outputs at a rail.

Fix: a second sink replica sets nbias again, and 40 uA through a res_high_po lifts it to the
cascode gate. The cascodes are l=0.5, close enough to the sinks' threshold that the fold nodes
follow the sinks' own need. The shift is 0.14 V at ss_cold, 0.19 V at tt and 0.26 V at ff_hot,
and the sinks keep 0.06 to 0.08 V above their saturation voltage.

Output common mode
------------------
The first error amplifier (a 30 um pair, 80 uA) moved only about 0.5 mS of trim current per volt
of output common mode, while the tail's mirror error with supply and the NMOS-to-PMOS ratios move
the needed trim by tens of uA over corners. The output common mode sat 36 to 80 mV from vcm. A
degenerated trim and error load were tried and starved the error pair at ff_hot, where its tail
sits only one gate-source voltage above the low output common mode.

Fix: 160 uA in the error amplifier, a trim of twice the error load's width at its nominal
160 uA, and the top sources set (17 um diode) so that the nominal trim is what the fold nodes
need. The output common mode reads -2.0, -5.6 and +3.5 mV from vcm at tt, ss_cold and ff_hot
(operating point of the noise deck). With mismatch it does not hold: the trim bench's start state
in the CI run of 0b24c1f reads up to 94.3 mV from vcm (ff_hot sample 1), and 82.6 to 94.3 mV in
sample 1 at every corner, where the first amplifier read 49 mV at worst. The sinks and the tail
carry 1 mA each, so a mismatch of a few percent moves the trim that the fold nodes need by tens of
uA, against about 1 mS of trim current per volt of output common mode. This is not fixed yet and
stands in ``signoff/pending``. A stronger common-mode loop has to keep the margin that the next
section found.

Common-mode margin against trial settling
-----------------------------------------
With 4.1 pF of compensation a side the margins were met (at least 58 deg) but the DAC trial in the state
(ip, qn) left 13.5 mV at tt and 11.1 mV at ss_cold after 65 ns. Less compensation (2 pF) settles
it, but took the common-mode margin to 47 to 52 deg. Weakening the error amplifier recovered the
margin and cost output common-mode accuracy (up to 58 mV at ss_cold with an 8 um pair). The
common-mode loop's second pole was the trim and error-load gates at the cmfb node, 72 um at l=1.

Fix: trim and error load at l=0.35 (25.2 and 11.2 um, the same ratio), which cuts the gate area
on the cmfb node by a factor of eight against l=1, and an error pair of 24/1. Compensation is two
1 pF MIM units a side with the zero resistor of 0.8 um. The first run of ``make crossings-short``
with an error pair of 40/1 and l=0.5 trim devices read 54.3 degrees of common-mode margin at ss,
125 C, 1.62 V with low passives, and as much at 1.98 V, where the bench then printed the margin
unwrapped as 414 degrees. The narrower pair and shorter trim read 58 to 61 degrees at those
crossings in the loop deck with the maximum load. doc/crossings.rst gives the rerun.

I/Q gain match at ff_hot
------------------------
The first clean-clone CI run of the reworked amplifier (commit 385f8fc, two cores) failed the gain
mismatch row at ff_hot sample 1: 0.322 dB against 0.3, with I at 19.35 dB and Q at 19.03 dB, where
the first amplifier's worst over every sample was 0.18 dB. With the shift resistor at 22 um the
fold nodes sat 0.53 to 0.56 V at ff_hot and left the input pair 0.15 V of drain-source voltage.
Its output resistance was then low and sensitive to the operating point, so the amplifier's gain at
the 3.5 MHz tone, and with it the closed-loop gain, moved with mismatch.

Fix: the shift resistor at 19 um, which lowers the fold nodes by about 0.03 V and leaves the pair
0.18 V at ff_hot. Chain runs at ff_hot with the first two samples read 0.212 and 0.004 dB. Shifts
of 17 um (0.227 dB) and an l=0.5 pair (0.208 dB, but 55 degrees of common-mode margin at ff_hot)
were run beside it.
