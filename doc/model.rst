Real-number model
=================

The model (``model/downconverter_model.sv``) is the downconverter reduced to the handful of numbers
that set image rejection, gain and the trim. It is SystemVerilog with real-valued outputs, so that
``trim_sar`` runs inside it unchanged, and it runs in Icarus in well under a second where the chain
and trim benches take minutes. A tone at fLO + df with open-circuit peak A comes out as

.. code-block:: text

   bb_i = G_i A cos(2 pi df t + phi_i)                 + offset_i + dac_i(code_i, search)
   bb_q = G_q A cos(2 pi df t + 90 + eps + phi_q)      + offset_q + dac_q(code_q, search)

where G is each channel's conversion gain at the tone, phi each amplifier's phase at the tone, and
eps the extra lag of the Q gates beyond 90 degrees. A tone below the LO (df negative) turns each
phi the other way, as any real filter does. Each DAC is six bit weights and a half-step while
search is high, counted from code 32 with search high, and the outputs follow the codes at once.
Each comparator strobes at the rising edge of cmp_clk (t_s) and decides on its output averaged
over its aperture W:

.. code-block:: text

   cmp_i = mean(bb_i over t_s .. t_s + W) > threshold_i,   shown from t_s + d_out
   rdy_i = 1                                                from t_s + d_rdy until cmp_clk falls

and likewise for Q. A strobe that cmp_clk ends before d_out or d_rdy gives no decision or no rdy,
as a comparator reset before its latch settles, and the model stops unless 0 < W < d_out < d_rdy.
With g = G_q / G_i and the total phase error phi = eps + phi_q - phi_i, the image rejection is

.. code-block:: text

   IRR = (1 + g^2 + 2 g cos phi) / (1 + g^2 - 2 g cos phi)

so 2.5 degrees with 0.3 dB gives 31.1 dB. The bench ``model/model_bench.sv`` releases reset, lets
``trim_sar`` search, reads the trimmed offsets, and then records one baseband period of the tone
and takes the wanted and image components of I - jQ, as a receiver's image-reject combiner would.
``tests/test_model.py`` checks that it reproduces the equation and trims to half a step, and that
the comparator keeps its delays and averages over its aperture.

Parameters
----------

Every parameter is a plusarg, written by ``model/run.py`` into ``model.args`` in the run folder. The
model stops if one is missing. ``model/run.py`` is the command of the ``model`` bench of
``signoff/downconverter.toml``, which runs at each corner with the corner's header and netlist
(``$SIGNOFF_HEADER``, ``$SIGNOFF_NETLIST``: lo_core extracted and reduced, the other leaf blocks
as schematics) and makes these runs. The ``model_ir`` bench runs the same command with
``--without-chain``, which leaves out the last one.

.. list-table::
   :header-rows: 1

   * - Run
     - Deck
     - Gives
   * - Gates
     - ``benches/lo.sp`` (lo_core alone, the lo bench)
     - The four gate waveforms (``gates.dat``) and the gate I/Q error, printed as
       gate_phase_error_deg
   * - Frozen switches
     - ``model/decks/channel.sp`` (bias, schematic mixers, both amplifiers and DACs, 2 pF and
       20 kohm on each output)
     - Each amplifier's input impedance and transimpedance at the tone, the switch-pair conductance
       against gate voltage, and the DAC levels at codes 0, 1, 2, 4, 8, 16, 32 and 63 and at 32
       with search high
   * - Comparators
     - ``model/decks/threshold.sp``
     - Each comparator's threshold by 14 bisection steps over +-16 mV, and its output and rdy
       delays at 2 mV of overdrive (cmp_delay_ns, rdy_delay_ns). The run fails without either
   * - Regeneration
     - ``model/decks/regeneration.sp``
     - The comparator's reversal time, which sets the aperture, and its regeneration time
       constant (doc/logic.rst)
   * - Chain
     - ``benches/chain.sp``, exactly as signoff runs it
     - The untrimmed offsets (the fitted DC of each output at code 32 with search high, with the
       LO running) and the conversion gain that the model is compared with. ``model_ir`` takes the
       offsets from the frozen-switch run at the same code instead

The fit (``model/fit.py``) turns these into the model's numbers. The DAC's six bit weights and half-step come
from a least-squares fit to its nine levels, and the aperture is twice the reversal time. The conversion is worked out from the mixers'
equations rather than read off the frozen switches, as the next section explains.

Mixers
------

With the switch-pair conductances g(t) of the four gates, s = g_p - g_n and c = g_p + g_n for each
mixer, the RF port at v_r and the amplifier inputs at v_i and v_q, each amplifier takes
i_i = s_i v_r - c_i v_i, and the 50 ohm source gives (v_s - v_r)/R_s = c_i v_r - s_i v_i + c_q v_r
- s_q v_q. Eliminating v_r and keeping what reaches baseband (the mean of each periodic factor, and
the fundamental of the one that multiplies the RF) leaves each channel as a Norton source: a
current from the fundamental of s / (R_s d), with d = 1/R_s + c_i + c_q, into the admittance
mean(c - s^2/d), with a small coupling term mean(s_i s_q / d) between the channels. The amplifier's
input impedance divides that current and its transimpedance gives the output. g(t) comes from the
lo bench's gate waveforms, averaged over twelve LO periods, through the conductance that the frozen
switches show against gate voltage. The I and Q Norton currents also carry the gates' quadrature
error, weighted by conductance, which is the model's eps.

The switches see the amplifier's input common mode of about 0.55 V, so a pair reaches 5% of its
full conductance only with its gate at 1.33 V (tt), 1.37 V (ss_cold) or 1.28 V (ff_hot). Each pair
therefore conducts for less than half a period (47 to 48% above that level), and while one mixer
changes over, the other takes all the RF current. The first cut used the frozen-switch response times 2/pi, which assumes a
square conductance. It read 0.28 to 0.41 dB under the chain at the three corners, inside the
0.5 dB row but with little to spare (doc/failures/model_frozen_switch_gain.rst). With the gate
waveforms it agrees to within 0.09 dB.

Comparator
----------

A StrongARM comparator does not sample its input at one instant. While clk is high its input pair
charges the two internal nodes, and the input keeps steering that charge until the latch begins to
regenerate, so what it decides on is roughly the input averaged over that first part of the strobe.
The regeneration deck measures this by turning the input over from +1 mV to -1 mV at a time after
the strobe (clk at vdd/2) and bisecting that time to 10 ps. The comparator follows the +1 mV part
when the turn comes later than the reversal time, which is thus the middle of its sensitivity. The
model averages its output evenly over a window from the strobe with its middle there, so the
aperture is twice the reversal time.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Reversal time (regeneration deck)
     - 0.639 ns
     - 1.100 ns
     - 0.521 ns
   * - Aperture W
     - 1.28 ns
     - 2.20 ns
     - 1.04 ns
   * - Output delay d_out at 2 mV (threshold deck)
     - 2.33 ns
     - 3.22 ns
     - 2.09 ns
   * - rdy delay d_rdy at 2 mV (threshold deck)
     - 3.28 ns
     - 4.46 ns
     - 2.95 ns

The figures are those of the ``model_ir`` runs below. In an exploratory run at tt, not kept in the
tree, reversals between unequal levels (1 mV against 10 mV either way) put 9% and 91% of the
comparator's sensitivity at 0.43 and 0.96 ns, so it is bunched about its middle and lies inside
the model's window of 0 to 1.28 ns. The deck drives the comparator from ideal sources, so the
kickback into the amplifier's output impedance is not in the aperture.

The aperture is what makes a DAC that moves during a decision matter in the model. The outputs
still follow the codes at once, because the earlier trim logic, which moved the DAC at the strobe,
already fails the logic's aperture cases without any settling in the model (doc/logic.rst). The
amplifier itself would have moved the output by only about a tenth of a step within the window
(window over twice the closed-loop time constant, from the loop bench's 21.2 and 17.5 MHz at tt and
ss_cold in the clean-clone run of commit 9c4a160), so the model overstates how far such a decision
is pushed, not whether the logic moves the DAC while the comparator decides.

Results
-------

The model bench at each corner in the clean-clone ``.ci/run`` of commit 3e8646a, pinned to two
cores (extracted, reduced lo_core; the other blocks schematic), with the rdy-clocked trim logic and
the comparator aperture. Model figures are the model's, and chain figures are those of the chain
run inside the same model run, which equal the chain bench's own.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Conversion gain, model (worse channel)
     - 20.90 dB
     - 19.95 dB
     - 19.75 dB
   * - Conversion gain, chain (worse channel)
     - 20.94 dB
     - 20.03 dB
     - 19.74 dB
   * - Model against chain (gain_error_db, at most 0.5)
     - 0.045 dB
     - 0.079 dB
     - 0.021 dB
   * - Gate I/Q error, lo bench (gate_phase_error_deg)
     - 0.337 deg
     - 0.150 deg
     - 0.175 deg
   * - Gate error weighted by conductance, fit (eps)
     - -0.296 deg
     - 0.145 deg
     - -0.158 deg
   * - Total phase error, model
     - -0.306 deg
     - 0.141 deg
     - -0.164 deg
   * - Total phase error, chain (signed)
     - -0.180 deg
     - 0.099 deg
     - -0.051 deg
   * - Image rejection, model (at least 30)
     - 51.4 dB
     - 57.7 dB
     - 56.9 dB
   * - Image rejection, chain
     - 55.8 dB
     - 60.4 dB
     - 56.6 dB
   * - Trimmed offset, model, worse channel (codes I and Q)
     - -5.06 mV (32, 31)
     - -5.34 mV (31, 31)
     - 4.99 mV (32, 32)

The nominal circuit has almost no offset, so the trim lands on one edge of its half step. The
model's phase error follows the chain's to within 0.13 degrees, and the two channels match to
0.01 dB and 0.01 degrees in the amplifiers. The model misses 0.13 degrees of the chain's phase error at
tt and 0.11 at ff_hot, about the chain's own solver floor (doc/accuracy.rst). It is built from the gate waveforms and schematic switches, so a coupling in the drawn
lo_core beyond the gates would escape it, but the difference was not traced further.

With the present trim logic, the aperture and rdy, and the reworked threshold deck, the model and
``model_ir`` benches were run once at each corner named below with ``signoff sim
signoff/downconverter.toml BENCH --corner X --samples 0 -j 1`` on the working tree of commit
8a4827c. The chain inside the model run at tt gave 20.94 dB (worse channel) and 53.3 dB of image rejection.

.. list-table::
   :header-rows: 1

   * - Figure
     - model, tt
     - model_ir, tt
     - model_ir, ss_cold
     - model_ir, ff_hot
   * - Image rejection, model (at least 30)
     - 51.42 dB
     - 51.42 dB
     - 57.65 dB
     - 56.88 dB
   * - Conversion gain, model (worse channel)
     - 20.90 dB
     - 20.90 dB
     - 19.95 dB
     - 19.75 dB
   * - Model against chain (gain_error_db)
     - 0.044 dB
     -
     -
     -
   * - Untrimmed offset the trim starts from (I)
     - 0.025 mV (chain)
     - 0.019 mV (frozen switches)
     - 0.37 mV (frozen switches)
     - -0.14 mV (frozen switches)
   * - Trimmed offset, model (codes I and Q)
     - -5.05 mV (31, 31)
     - -5.06 mV (31, 31)
     - -5.33 mV (31, 31)
     - 4.91 mV (32, 32)
   * - done after release
     - 566.7 ns
     - 566.7 ns
     - 566.7 ns
     - 566.7 ns
   * - CPU time (user + sys)
     - 2.37 min
     - 1.05 min (1.50 in a second run)
     - 1.30 min
     - 1.16 min

``model_ir`` is the model without the chain run, and the planted bias fault below is aimed at its
own row (model_image_rejection, at least 30 dB at every corner), so the fault reruns 1 to 2
CPU-minutes a corner rather than the whole model bench. Without the chain it has no untrimmed
offset with the LO running, and it starts the trim from the DC output of the frozen-switch run at
code 32 with search high, which lacks the LO's self-mixing. The image rejection does not depend on
that offset: the bench takes the wanted and image tones from whole periods of the tone, which
reject DC exactly, and the trim only moves DC. At tt both benches gave 51.4244 dB, and the two
offsets moved the trimmed offset by 6 uV and the codes not at all. The locked rows image_rejection
and model_agreement stay on the ``model`` bench.

Planted fault
-------------

``tests/faults/bias_q_mirror_width.patch`` types the Q amplifier's bias mirror with w=200 where 20
was meant. The Q amplifier then gets ten times its bias current and no longer works as a
transimpedance (in the channel deck at tt its gain at the tone drops by 9.3 dB and turns by
114 degrees), and the model's image rejection falls to between -0.87 and 0.13 dB at the three corners (the faults check
of the clean-clone ``.ci/run`` of commit 9c4a160, on the model bench). In one ``signoff sim ... model --corner tt`` run
on a patched copy, the model's gain was still within 0.51 dB of that chain's. The fault now fails
the ``model_ir`` row. The patch applied to a copy of the present tree, and ``signoff sim
signoff/downconverter.toml model_ir --corner X --samples 0 -j 1`` there gave -0.62 dB (tt),
-0.87 dB (ss_cold) and 0.13 dB (ff_hot), in 1.3, 1.9 and 1.1 CPU-minutes. Smaller slips in
that mirror barely move the model: half or a tenth of the current turns the Q amplifier by 0.2 and
0.4 degrees at tt (channel deck alone), because the amplifier's start-up helper stays on when the
mirror starves it and holds the bias up (at a tenth, its gate sits at 0.77 V in the operating
point; design review row 23). A slip in a DAC's mirror would move that channel's DAC step
rather than its conversion.

What it leaves out
------------------

The model runs at the nominal corners. The rows that need mismatch are the chain's and the trim's.
The DAC acts at once, while the transistors settle each trial to 3 mV in 65 ns (the trial_settling
row). The comparators have no noise and no metastability (doc/logic.rst estimates the latter), and
their aperture comes from ideal sources. Noise, nonlinearity, the RF port's capacitance and the LO
harmonics above the fundamental are not in it. Its decks must run under signoff, which gives ngspice the kit's
start-up settings (``ngbehavior=hsa``): the same decks run by hand without them gave a switch
conductance 13% lower at ss_cold.
