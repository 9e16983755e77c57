balanced-iq datasheet
=====================

balanced-iq is a 900 MHz zero-IF quadrature downconverter, delivered as hard IP in SKY130 for the
sub-GHz radio of a sensor-node chip. A differential LO drives a two-stage RC polyphase network
whose four outputs are squared by self-biased limiters into 50% phases for two double-balanced
passive NMOS mixers. The mixers share one RF port, and each works into a fully differential
transimpedance amplifier. At start-up a 6-bit current DAC at each amplifier input removes the DC
offset under a successive-approximation search, run by the trim logic (``rtl/trim_sar.sv``),
which the integrator places beside the IP and clocks at fLO/64.

Every figure below names the run that made it and says whether it comes from the transistors
(lo_core extracted from its layout, the other blocks schematic with estimated wire loads), from
the schematic alone, or from the real-number model (doc/model.rst).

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
     - Differential baseband. The common mode sits near the amplifiers' reference vcm (0.55 V) but
       is held only to tens of mV over corners and mismatch. The worst seen is 94.3 mV from vcm,
       in the trim bench's start state at ff_hot in mismatch sample 1 (transistors, clean-clone
       ``.ci/run`` of commit 0b24c1f). It stands in ``signoff/pending`` under
       ``output_common_mode``. Load from none up to 2 pF to ground per pin, and down to 20 kohm
       differential
   * - iref
     - in
     - 10 uA sunk, made from a bandgap voltage across res_high_po so that it scales as 1/R
   * - clk
     - in
     - Comparator strobe from the trim logic (its cmp_clk), rising edge strobes
   * - code_i5..code_i0, code_q5..code_q0
     - in
     - DAC codes from the trim logic, offset binary. Increasing code raises the differential output
       by 10 mV a step
   * - code_i5_b..code_i0_b, code_q5_b..code_q0_b
     - in
     - Complements of the codes, driven by the trim logic's own output cells. The DAC switch
       gates take both polarities directly and have no drivers of their own
   * - search, search_b
     - in
     - search is high while searching and lowers the differential output by 5 mV, so code 32 gives
       0 mV. search_b is its complement
   * - cmp_i, cmp_q
     - out
     - Comparator decisions to the trim logic, high when the channel's differential output is
       positive. Held from the decision until the next one
   * - rdy_i, rdy_q
     - out
     - High from the moment the comparator's latch holds its decision until its clock falls. Each
       rises 0.33 to 0.81 ns after its decision output has settled
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Range
   * - Supply
     - 1.62 to 1.98 V, 11.5 mA at 1.8 V and 27 C with the LO running
   * - Temperature
     - -40 to 125 C
   * - LO
     - 900 MHz sine, 0.6 V peak differential, 25 ohm per leg
   * - RF
     - Floating 50 ohm source. The tone used for every figure is 5 mV peak open circuit at
       fLO + fLO/256 (3.515625 MHz at baseband)
   * - Trim clock
     - fLO/64 = 14.0625 MHz with 200 ps edges, to the trim logic
   * - Baseband load
     - Up to 2 pF per pin to ground and down to 20 kohm differential

Start-up and trim
-----------------

The trim logic holds reset while the supply comes up, and with it code 32 and search high on both
DACs. The limiters and both amplifiers start within 300 ns of the supply reaching 90% (263.9 ns
at worst, ss_cold), given a reference current that follows the supply as the start-up bench's does
(a bandgap 0.3 V below vdd up to 1.2 V, mirrored into iref by a 16/2 um PMOS pair), and reset
may be released after that with the LO running and the RF port terminated or quiet. Two flops
synchronise the release, so the first decision comes at the third rising edge of the trim clock
after it. At each rising edge the comparators strobe, and each comparator raises rdy once its latch
holds the decision, 2 to 5 ns later. At that edge the channel's code register drops the trial
bit if the comparator reports a positive output and sets the next trial bit, so the DAC stays still
while the comparator regenerates and each trial settles for at least 65 ns before the next strobe.
After six decisions the searched output lies in [-10, 0) mV. done rises and search falls at the
falling edge after the last decision, when both codes are final, and removing the half-step leaves
the offset in [-5, +5) mV before comparator offset and settling are counted. The comparators are
strobed only while searching.

The trim holds at the temperature and supply at which the search ran. The untrimmed offset moves
with temperature and supply, while the codes keep the correction that was found, so a code held
across a large change of temperature or supply can leave more than the specification's 20 mV.
After such a change the integrator repeats the search by asserting rst_n, with the LO running and
the RF port terminated or quiet. The offset-after-trim figures below come from searches run at
the corner where they are judged, and no bench of the project holds a code across a change of
temperature or supply.

.. list-table::
   :header-rows: 1

   * - Step
     - Time
   * - Supply at 90% to limiters and amplifiers settled
     - at most 300 ns
   * - Reset release to done
     - 8 rising edges and half a clock, at most 9 clocks (640 ns)
   * - Each trial, comparator rdy to the next strobe
     - at least 65 ns, settled to 3 mV

.. figure:: img/trim_tt_sample.png

   The search on both channels at tt in mismatch sample 6, transistors: each channel's output
   just before every strobe, and the codes. The I output starts at +13.4 mV and Q at +84.7 mV,
   and after trim they sit at +5.06 and +7.75 mV, inside the 20 mV row. The Q comparator's own
   offset in this sample read +2.5 mV as negative at the third decision. From the trim run
   tt_sample_6 of the clean-clone ``.ci/run`` of commit 3e8646a, drawn by
   ``python3 -m measure.plots trim``.

.. figure:: img/trim_strobe.png

   The second strobe of the same search without mismatch (tt). The comparator decides about
   1.6 ns after its clock rises, rdy follows 0.5 ns later, and only then does code_i move from
   16 to 24, so the DAC stands still while the comparator regenerates. The small bump on the
   output at the strobe is the comparator's kickback. From the trim run tt of the clean-clone
   ``.ci/run`` of commit 3e8646a, drawn by ``python3 -m measure.plots strobe``.

Trim logic interface
--------------------

The trim logic (``rtl/trim_sar.sv``) is synthesised with the integrator's digital block and placed
beside the IP. Its ports face the IP's pins of the same names, except clk and rst_n.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - clk
     - in
     - Trim clock, fLO/64 (14.0625 MHz, 71.1 ns). The integrator derives it from the LO
       synthesiser's divider chain, so that the strobes keep a fixed phase to the LO
   * - rst_n
     - in
     - Active-low reset, asynchronous assertion, released through two synchroniser flops. It must
       be held low from power-up until the IP has started (300 ns after vdd reaches 90%), and
       asserting it again restarts the search. The codes hold only at the temperature and supply
       at which the search ran, and a code held across a large change of either can leave more
       than 20 mV, so the integrator asserts rst_n again after such a change, with the LO running
       and the RF port quiet
   * - cmp_i, cmp_q
     - in
     - Decisions from the IP's comparators
   * - rdy_i, rdy_q
     - in
     - Decision flags from the IP's comparators. The rising edge clocks that channel's code
       register
   * - code_i[5:0], code_q[5:0], code_i_b[5:0], code_q_b[5:0]
     - out
     - DAC codes and their complements, mid-scale (32) in reset
   * - search, search_b
     - out
     - High (low) from reset until done
   * - cmp_clk
     - out
     - Comparator clock, the trim clock gated to the six decisions, to the IP's clk pin
   * - done
     - out
     - Rises at the falling edge after the last decision and stays high until reset. The codes are
       final when it rises

The codes move only at the rdy edges, so a code is final once its channel's last decision has
been taken, half a clock before done. The search from the release of rst_n to done takes at most
eight rising edges and half a clock, 604 ns when the release comes just after a rising edge.

The constraints in ``flow/trim_sar.sdc`` assume the wiring between the logic and the IP given
below. An integrator whose wiring exceeds them must time the logic again.

.. list-table::
   :header-rows: 1

   * - Assumption
     - Value
   * - Load on each output (DAC switch gates, comparator clock inputs and wire)
     - at most 20 fF
   * - Transition at each input
     - at most 0.2 ns
   * - clk to the comparators' clock input, through cmp_clk and its wire
     - at most 1 ns
   * - Strobe to rdy (latest over the corners, 2 mV of overdrive)
     - 4.33 ns (ss, 125 C, 1.62 V)
   * - Decision settled ahead of rdy (least over the corners)
     - 0.33 ns (ff, -40 C, 1.98 V)
   * - Trim clock uncertainty
     - 0.2 ns setup, 0.05 ns hold

Each Liberty corner is timed with the comparator's figures at the matching circuit corner (slow
with ss, -40 C; slow-hot with ss, 125 C; fast with ff, 125 C; fast-cold with ff, -40 C), because
the comparator and the cells slow down together. The comparator's figures come from the comparator
bench (schematic, inputs through the amplifier's output impedance), one ``signoff sim
signoff/downconverter.toml comparator`` run at each of those corners on the comparator of commit
3e8646a.

Performance
-----------

Every row comes from the clean-clone ``.ci/run`` of commit 0b24c1f of 2026-12-21, pinned to two
cores, whose ``make check`` runs ``signoff run signoff/downconverter.toml`` over the three corners
(tt; ss at 1.62 V and -40 C with high passives; ff at 1.98 V and 125 C with low passives) with 8
fixed-seed mismatch samples at each where the row asks for them, and ends SIGNOFF PASS.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Worst
     - Where
     - Typical (tt)
     - Source
   * - Image rejection of the chain, nominal
     - at least 30 dB
     - 53.2 dB
     - ss_cold
     - 54.1 dB
     - transistors, chain bench
   * - Image rejection of the chain with mismatch (printed)
     - none
     - 36.1 dB
     - ss_cold, sample 1
     - 
     - transistors, chain bench
   * - Image rejection from the model
     - at least 30 dB
     - 51.4 dB
     - tt
     - 51.4 dB
     - model
   * - I/Q phase error
     - at most 2.5 deg
     - 1.44 deg
     - ss_cold, sample 1
     - 0.23 deg
     - transistors, chain bench
   * - I/Q gain mismatch
     - at most 0.3 dB
     - 0.21 dB
     - ff_hot, sample 1
     - 0.004 dB
     - transistors, chain bench
   * - Conversion gain, RF open circuit to differential baseband. Outside the three corners it
       misses the specification's 18 dB at 1.62 V with low passives, 17.59 dB at ff and 125 C
       (16.91 dB at ss and 125 C, 17.52 dB at ss and -40 C) in the ``make crossings`` run of
       doc/crossings.rst (schematic, made before lo_core was drawn and before the amplifier's
       rework), and this stands in ``signoff/pending`` under ``crossed_corners``
     - at least 18 dB
     - 19.48 dB
     - ff_hot
     - 20.94 dB
     - transistors, chain bench
   * - Model against transistors, conversion gain
     - at most 0.5 dB
     - 0.073 dB
     - ss_cold
     - 0.047 dB
     - model and chain bench
   * - Gate I/Q phase error (printed)
     - none
     - 0.337 deg
     - tt
     - 0.337 deg
     - transistors, lo bench in the model run
   * - Offset after trim
     - at most 20 mV
     - 6.24 mV
     - ff_hot, sample 5
     - 5.03 mV
     - transistors, trim bench
   * - Offset before trim (printed)
     - none
     - 88.9 mV
     - tt, sample 7
     - 0.02 mV
     - transistors, trim bench
   * - Supply current
     - at most 14 mA
     - 11.52 mA
     - tt
     - 11.52 mA
     - transistors, chain bench
   * - Start-up from the supply ramp, reference ramping with vdd
     - at most 300 ns
     - 263.9 ns
     - ss_cold
     - 209.8 ns
     - transistors, startup bench
   * - Trim time after reset release, at the worst release phase
     - at most 640 ns
     - 604.2 ns
     - every corner
     - 604.2 ns
     - transistors, trim bench
   * - Differential phase margin of each amplifier, comparators as load
     - at least 55 deg
     - 61.2 deg
     - ff_hot
     - 67.8 deg
     - schematic, loop bench
   * - Common-mode phase margin of each amplifier, comparators as load
     - at least 55 deg
     - 61.8 deg
     - ff_hot
     - 62.1 deg
     - schematic, loop bench
   * - Amplifier closed-loop bandwidth, from the RF source with both channels driven alike and
       the switches frozen. With the LO running each amplifier's bandwidth is lower, because its
       input also sees the other channel's input through the switches, and no bench of the
       project measures it there
     - at least 7 MHz
     - 17.2 MHz
     - ss_cold
     - 21.0 MHz
     - schematic, loop bench
   * - Double-sideband noise figure (estimate, stretch)
     - at most 12 dB
     - 20.1 dB
     - ff_hot
     - 18.3 dB
     - schematic, .noise with the switches frozen
   * - Trim logic, failed checks and unknown outputs
     - none
     - 0 and 0 of 80240 checks
     - RTL
     - 
     - model, Icarus
   * - Trim logic, setup and hold slack with a 5% derate
     - at least 0 ns
     - 0.027 and 0.159 ns
     - slow-hot and fast-cold
     - 
     - routed, OpenSTA at four corners
   * - Trim logic, routing violations
     - none
     - 0
     - routed
     - 
     - OpenROAD flow

The noise figure is an estimate, and it misses its stretch goal. ngspice has no periodic noise
analysis and its devices are silent in transient, so it comes from .noise with the switches frozen
in each LO state, averaged (doc/failures/noise_figure.rst). The noise bench's post step names the
devices that dominate the I output's noise at 2 MHz in the state (ip, qp), from single runs on
commit 0b24c1f (schematic):

.. list-table::
   :header-rows: 1

   * - Corner
     - Noise figure
     - Largest shares of the output noise
   * - tt
     - 18.3 dB
     - input pair 25%, NMOS sinks 15%, common-mode trim devices 11%
   * - ss_cold
     - 15.3 dB
     - input pair 23%, NMOS sinks 18%, trim devices 11%, I mixer switches 11%
   * - ff_hot
     - 20.1 dB
     - input pair 22%, cascodes 18%, NMOS sinks 11%, trim devices 9%

The image rejection of 40 dB is a
stretch goal too. The model, which carries no mismatch, meets it at every corner (51.4 dB at
worst), and so does the chain without mismatch (53.2 dB). With mismatch the chain meets it in 20
of its 24 samples; the worst are 36.1, 38.2, 38.9 and 38.9 dB at ss_cold sample 1, ff_hot sample
1, tt sample 1 and ss_cold sample 3.

.. figure:: img/chain_tt.png

   Baseband outputs of the chain bench at tt over the recorded period, with a 5 mV peak RF tone at
   fLO + fLO/256. Transistors with the extracted lo_core, from the tt chain run of the
   clean-clone ``.ci/run`` of commit 0b24c1f. Drawn by ``python3 -m measure.plots chain`` from
   that run folder.

Supply current
--------------

The supply bench splits the current with the LO running and the trim done (transistors, lo_core
extracted), single runs on commit 0b24c1f. The shares are held at tt.

.. list-table::
   :header-rows: 1

   * - Group
     - Share at tt
     - tt
     - ss_cold
     - ff_hot
   * - Both amplifiers with the bias block
     - at most 7.0 mA
     - 6.71 mA
     - 4.52 mA
     - 10.11 mA
   * - LO path (polyphase, limiters, switch gates)
     - at most 5.0 mA
     - 4.18 mA
     - 2.64 mA
     - 6.48 mA
   * - Trim DACs, comparators and the rest
     - at most 1.5 mA
     - 0.62 mA
     - 0.56 mA
     - 0.70 mA
   * - Total
     - at most 14 mA at tt
     - 11.51 mA
     - 7.71 mA
     - 17.29 mA


Budget
------

Image rejection follows from the I/Q gain ratio g and the total phase error phi as
IRR = (1 + g^2 + 2 g cos phi) / (1 + g^2 - 2 g cos phi). The specification's 2.5 degrees with
0.3 dB give 31.1 dB. The total phase error is the gates' quadrature error plus the difference of
the two amplifiers' phases at the tone, and the model keeps them apart. At tt the Q gates lag I
by 0.30 degree less than 90 (weighted by the switches' conductance, 0.337 degree between their
edges), and the amplifiers turn Q 0.01 degree further the same way, so the model's total is
-0.31 degree and its image rejection 51.4 dB. The gain mismatch is 0.004 dB. The largest phase errors in the chain come from mismatch,
which the model does not carry (ss_cold sample 1, 1.75 degrees and 35.4 dB).

.. figure:: img/budget.png

   Image rejection against total phase error for gain mismatches of 0 to 0.3 dB. Points: the chain
   bench at the three corners and their mismatch samples (transistors), the model at the three
   corners (crosses) and each corner's gate phase error on the axis, all from the clean-clone
   ``.ci/run`` of commit 3e8646a. Drawn by ``python3 -m measure.budget``.

Layout
------

lo_core is 126 x 132.7 um (16,720 um2), with 854 fF of extracted wiring capacitance. The LO enters
at the bottom edge, and the RF and baseband pins leave at the top (doc/layout.rst).

.. figure:: img/lo_core.png
   :width: 480

   lo_core as drawn by ``layout/lo_core.tcl``: the polyphase network at the bottom, the limiter row
   with its three dummies, and the two mixers at the top. Drawn by ``layout/picture.py`` from the
   GDS that ``make layout`` builds.
