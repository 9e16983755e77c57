balanced-iq datasheet
=====================

balanced-iq converts a 900 MHz RF signal straight to I and Q baseband. A differential LO drives a
two-stage RC polyphase network whose four outputs are squared by self-biased limiters into 50%
phases for two double-balanced passive NMOS mixers. Each mixer works into a fully differential
transimpedance amplifier, and a 6-bit current DAC at each amplifier input removes the DC offset at
start-up under a successive-approximation search.

Every figure below states the run that made it. lo_core (the polyphase network, the limiters and
the mixer switches) is simulated from its extracted layout, and the other blocks from their
hand-written netlists with estimated wire loads. No figure here comes from the model yet, because
it is not written yet.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - lo_p, lo_n
     - in
     - LO, 900 MHz, 0.6 V peak differential from 25 ohm per leg, common mode 0 V (AC-coupled inside)
   * - rf_p, rf_n
     - in
     - RF from a floating 50 ohm source. The IP sets the DC level of the port through the switches
   * - bbi_p, bbi_n, bbq_p, bbq_n
     - out
     - Differential baseband, common mode 0.55 V. Load from none up to 2 pF to ground per pin, and
       down to 20 kohm differential
   * - iref
     - in
     - 10 uA sunk, made from a bandgap voltage across res_high_po so that it scales as 1/R
   * - clk
     - in
     - Comparator strobe from the trim logic, rising edge strobes
   * - code_i5..code_i0, code_q5..code_q0
     - in
     - DAC codes, offset binary. Increasing code raises the differential output by 10 mV a step
   * - search
     - in
     - High while searching. Lowers the differential output by 5 mV, so code 32 gives 0 mV
   * - cmp_i, cmp_q
     - out
     - Comparator decisions, high when the channel's differential output is positive
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V, -40 to 125 C

Operation
---------

At power-up the trim logic holds reset, and with it code 32 and search high on both DACs. Reset is
released once the supply and the amplifiers have settled. Two flops synchronise the release, and
from the next rising edge of the trim clock (fLO/64) the comparators strobe once a clock. Each
decision acts on the DAC at once, and the logic registers it at the falling edge. A trial bit is
kept when the comparator reports a negative output. After six decisions the searched output lies
in [-10, 0) mV, done rises, search falls and the half-step is removed, which leaves the offset in
[-5, +5) mV before comparator offset and settling are counted.

Performance
-----------

The measured rows, each with its limit, worst case and typical value, are the results table of
the README. They come from one run of ``signoff run signoff/downconverter.toml`` over the three
corners and the fixed mismatch samples, with the extracted lo_core.

.. figure:: img/chain_tt.png

   Baseband outputs of the chain bench at tt over the recorded period, with a 5 mV peak RF tone at
   fLO + fLO/256. Extracted lo_core, from the tt chain run of the signoff run that the README's
   results table also comes from. Drawn by ``python3 -m measure.plots`` from that run folder.

Layout
------

lo_core is 126 x 132.7 um (16,720 um2), with 854 fF of extracted wiring capacitance. The LO enters
at the bottom edge, and the RF and baseband pins leave at the top (doc/layout.rst).

.. figure:: img/lo_core.png
   :width: 480

   lo_core as drawn by ``layout/lo_core.tcl``: the polyphase network at the bottom, the limiter row
   with its three dummies, and the two mixers at the top. Drawn by ``layout/picture.py`` from the
   GDS that ``make layout`` builds.

Budget
------

Image rejection follows from the I/Q gain ratio g and phase error phi as
IRR = (1 + g^2 + 2 g cos phi) / (1 + g^2 - 2 g cos phi). The specification's limits of 2.5 degrees
and 0.3 dB together give 31.1 dB. The trace of this budget from the gate phase error and the
baseband mismatch, with the model's figures at every corner, comes with the real-number model, which
is not written yet.
