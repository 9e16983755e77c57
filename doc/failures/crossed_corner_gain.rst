Conversion gain at low supply and low passives
==============================================

The crossed-corner run (``make crossings``, schematic, one run a crossing) found the conversion gain
under the 18 dB row at three of the 16 crossings, all at 1.62 V with low passives: 16.91 dB at ss,
125 C, 17.52 dB at ss, -40 C and 17.59 dB at ff, 125 C. The locked corners never visit these
combinations, and their lowest figure is 20.06 dB (ss_cold). This is not fixed yet.

Cause
-----
The gain follows 2 Rf / (pi (Rs + Ron)). Low passives take about 15% off Rf, and the switches'
on-resistance roughly doubles from 1.98 V to 1.62 V. The switches sit at the amplifier's input common
mode (0.55 to 0.59 V) with their bulk at ground, so body effect leaves them only about 0.3 V of
overdrive at 1.62 V. From the gain figures, Ron plus the amplifier's input impedance is about 19 ohm
at ss, 125 C, 1.98 V, high passives and about 43 ohm at 1.62 V.

Attempts
--------
Each attempt changed the four switches of both mixers and was run with the loop bench at the locked
corners, and with the chain bench at the failing crossings or, for the third, a frozen-switch AC run
(schematic, ``signoff sim``).

#. Low-Vt switches (nfet_01v8_lvt) of 90 um. The gain rose to 18.98 dB at ss, 125 C, 1.62 V, low
   passives, and to 19.97 dB at the other two crossings. The residual of the 160 mV trial in the
   loop bench rose from 2.1 mV to 6.9 mV at tt and 9.9 mV at ss_cold, against the own row's 3 mV.
#. Low-Vt switches of 70 um. The gain reached 18.03 dB at the worst crossing, with no margin left
   for extraction, and the trial residual rose to 3.7 mV at tt.
#. Low-Vt switches of 140 um, each mixer output through a 9.7 ohm res_generic_po, so that less of
   the path resistance moves with the supply. The frozen-switch gain (an AC run with the switches
   held on) rose by 2.14 dB at the worst crossing and by 0.28 dB at tt, but the trial residual
   reached 2.98 mV at tt and 6.2 mV at ss_cold.

All three attempts fail the trial-settling row for one reason. In the loop bench's frozen LO state
(ip, qn) the I amplifier's positive input is tied through two switches to the Q amplifier's
negative input. Both DACs step together, so the current of each circulates through the other
channel's switches, and that mode sees a source of only 2 Ron instead of the 50 ohm RF source. Its
noise gain is then several times higher and its settling several times slower. Every cut in Ron
raises the gain and slows this mode, so the two rows pull against each other.

With the LO running, each pair of inputs is tied in the same sense for half of the LO period and
crosswise for the other half, so the trim bench sees much less of this mode. At the crossing where
the frozen state is slowest (ss, -40 C, 1.98 V, high passives, trial residual 11.3 mV in the loop
bench) the trim bench with the LO running trimmed the offset to 5.58 mV, and at ff, -40 C, 1.98 V,
high passives (19.8 mV in the loop bench) to 5.28 mV.

Next step
---------
The switches stay standard-Vt at 70 um, so every locked row holds, and the misses stand in
``signoff/pending`` under ``crossed_corners``.

The two rows need the path resistance R (switch plus any series resistor) inside a window at every
corner. DC runs of the switch at 0.57 V (``signoff sim`` of a one-device deck) give Ron of the
standard 70 um switch from 11 ohm (ff, -40 C, 1.98 V) to 47 ohm (ss, 125 C, 1.62 V), and of a low-Vt
140 um switch from 4.9 to 18.2 ohm. Fitting the runs above, the gain at the worst crossing needs R
under about 32 ohm, and the frozen-state settling at ss_cold needs Rf/R under about 41, so R over
about 32 ohm there. A series res_high_po follows Rf over the passives corners and keeps Rf/R nearly
constant. With low-Vt switches of about 280 um and about 24 ohm of res_high_po in each path both
conditions hold with a little margin, but the gate load is four times today's, so the limiters'
drivers and the LO current grow with it. That redesign, or a trial-settling measurement made with
the LO running, is the next step. The second changes what the own row ``trial_settling``
measures, so it waits for agreement on the row.
