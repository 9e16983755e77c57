Noise figure
============

The ``noise`` bench (schematic, switches frozen in each LO state) estimated a double-sideband noise
figure of 29.1 dB at tt, 25.9 dB at ss_cold and 29.4 dB at ff_hot with the first amplifier, against
the 12 dB stretch row. The reworked amplifier reads 18.3, 15.3 and 20.1 dB (single runs of the
noise bench on commit 0b24c1f). The row stays missed.

Cause in the first amplifier
----------------------------
A spot analysis at 2 MHz with a per-device summary (tt, state (ip, qp), I output) put the folded
cascode's NMOS sinks first: 57% of the output noise from the I amplifier's two sinks, flicker
included, and 16% from the Q amplifier's. The I amplifier's input pair gave 12%. At 160 uA each the
pair devices had 2.2 mS of gm (gm/Id 13.5), while each sink had 3.0 mS at 225 uA, so the sinks added
more noise current than the pair converted. The Q amplifier's noise reaches the I output through the
shared RF port and the switches that overlap with it.

How far the amplifier must go
-----------------------------
We replaced both amplifiers in a copy of the noise bench by ideal transconductors (500 MHz of
gain-bandwidth, outputs referred to vcm) with a noisy resistor in series with one input, and ran
it at tt. With the resistor near zero the figure is 9.0 dB. That floor is set by the switches (81%
of the excess noise, the Q mixer's included), the DACs' common-mode sinks (13%) and Rf (3.5%).

.. list-table::
   :header-rows: 1

   * - Series resistor
     - Input noise density
     - Noise figure at tt
   * - 0
     - 0
     - 9.0 dB
   * - 20 ohm
     - 0.57 nV/rtHz
     - 10.3 dB
   * - 44 ohm
     - 0.85 nV/rtHz
     - 11.4 dB
   * - 100 ohm
     - 1.29 nV/rtHz
     - 13.3 dB
   * - 200 ohm
     - 1.82 nV/rtHz
     - 15.4 dB

The excess grows linearly with the resistor, so 12 dB at tt leaves each amplifier about 1.0 nV/rtHz
(59 ohm), flicker noise included, and 14 dB at a corner about 1.45 nV/rtHz. Today's amplifiers
are equivalent to about 6 kohm, 10 nV/rtHz.

Input devices in the kit
------------------------
DC sweeps of single devices at the three corners, gate at 0.55 V:

* pfet_01v8_lvt at 1.1 mA reaches gm/Id of 13 with 1 mm of width at l=0.35 and 16.7 with 3 mm,
  about 18 mS. Its source sits 0.36 V (tt) to 0.63 V (ss_cold) above the gate.
* nfet_01v8_lvt needs 0.68 V of gate-source voltage at ss_cold for 0.8 mA with 400 um, more than the
  0.55 V input common mode, so an NMOS pair has no room for a tail there.
* The 3.3 V native nfet_03v3_nvt needs -0.16 V (ff_hot) to +0.07 V (ss_cold) for the same current
  with 400 um. Its source then sits at 0.48 to 0.71 V, and at ff_hot the drain window between the
  native pair's source and the PMOS pair's source closes, so a complementary stage sharing one
  drain node does not fit.

The input stage is therefore a PMOS pair, and within the 7.0 mA share for both amplifiers with
their bias each pair device gets about 1 mA.

Attempts
--------
Each was a scratch netlist run with the noise bench's deck (and, for the second, the loop bench)
at tt, on 2026-12-21. None was put into circuits/tia.spice.

1. Telescopic input stage. pfet_01v8_lvt pair of 2 mm at l=0.35 with a 2.2 mA tail, NMOS loads
   of 200 um at l=1 with about 150 ohm of res_high_po degeneration under 40 um cascodes, cascode
   compensation kept, low-Vt output devices. The noise figure read 12.7 dB, led by the pair
   (38%), the degenerated sinks (17% with flicker) and the switches. But the loop bench read a
   differential loop gain of -2.4 dB at 100 kHz: the pair's drains sit at the output device's
   gate, 0.68 V, and its sources at 0.91 V, so the pair has 0.22 V and a gds of 2.1 mS (gm/gds of
   6.7). The gain that the noise run showed (frozen gain 4.5 dB under the first amplifier's) came from that.
2. Folded again, with the same pair at 0.85 mA each (1.8 mA tail), the same degenerated sinks and
   200 uA in each cascode branch. The pair then has 0.43 V, the frozen gain is within 0.3 dB of
   the first amplifier's and the output common mode is 3.4 mV from vcm. The noise figure read
   18.7 dB at tt, led by the l=0.15 cascodes (21%, nearly all of it flicker noise), the pair (21%)
   and the sinks (16%). At ss_cold and ff_hot the operating point is lost: the cascode gate, taken
   from a 1.4/2 diode as in the first amplifier, moves from 1.14 V (ss_cold) to 1.59 V (ff_hot)
   and puts the cascodes (ss_cold) or the pair (ff_hot) in triode, 36.5 and 28.5 dB.
3. The second with cascodes at l=0.5, against their flicker noise. Their larger gate-source voltage
   left the fold node at 0.37 V under the same gate bias, the cascodes in triode, and the
   amplifier in its state with both outputs high at tt.

Adopted design
--------------
The fourth cut keeps the second attempt's structure with a cascode gate that follows the sinks
(a second sink replica lifted by 40 uA through a res_high_po), l=0.5 cascodes, a 2 mm pair at
0.9 mA a side, 1 mA sinks over about 150 ohm, and a stronger common-mode loop
(doc/failures/tia_low_noise_rework.rst). Its noise bench post step gives, for the I output at
2 MHz in the state (ip, qp):

.. list-table::
   :header-rows: 1

   * - Corner
     - Noise figure
     - Largest shares
   * - tt
     - 18.3 dB
     - input pair 25%, sinks 15%, trim devices 11%
   * - ss_cold
     - 15.3 dB
     - input pair 23%, sinks 18%, trim devices 11%, I switches 11%
   * - ff_hot
     - 20.1 dB
     - input pair 22%, cascodes 18%, sinks 11%, trim devices 9%

The pair has 12 mS a side at tt (gm/Id 14). At ff_hot its sources sit only 0.13 V above the input
common mode, so its drain-source voltage is 0.18 V, its output resistance drops, and the cascodes'
noise reaches the fold nodes.

Why 12 dB is out of reach here
------------------------------
The floor without amplifier noise is 9.0 dB, so 12 dB at tt asks for about 1.0 nV/rtHz per
amplifier, flicker included. From the pair alone that is about 30 mS a side. At the gm/Id of 14 to
17 that pfet_01v8_lvt reaches at these currents, that is 1.8 to 2.1 mA a side, 3.6 to 4.3 mA per
amplifier for the pairs alone, against the 7.0 mA share for both amplifiers with their bias (6.71 mA
now, with 0.9 mA a side). A complementary stage, which would reuse the current, has no NMOS pair
that fits the 0.55 V input common mode at every corner (above). What is left inside the share are
the sinks and trim devices (26% at tt), whose headroom at ff_hot sets their degeneration, and the
Q amplifier's share through the overlapping switches.
