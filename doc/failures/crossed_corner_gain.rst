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
Each attempt changed the four switches of both mixers and was run with the chain bench at the
failing crossings and with the loop bench at the locked corners (schematic, ``signoff sim``).

#. Low-Vt switches (nfet_01v8_lvt) of 90 um. The gain rose to 18.98 dB at ss, 125 C, 1.62 V, low
   passives, and to 19.97 dB at the other two crossings. The residual of the 160 mV trial in the
   loop bench rose from 2.1 mV to 6.9 mV at tt and 9.9 mV at ss_cold, against the own row's 3 mV.
#. Low-Vt switches of 70 um. The gain reached 18.03 dB at the worst crossing, with no margin left
   for extraction, and the trial residual rose to 3.7 mV at tt.

Both attempts fail the trial-settling row for one reason. In the loop bench's frozen LO state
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
``signoff/pending`` under ``crossed_corners``. The likely fix is low-Vt switches of about 90 um
together with a trial-settling measurement made with the LO running. That changes what the own row
``trial_settling`` measures, so it waits for agreement on the row.
