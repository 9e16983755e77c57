Design review
=============

The plan was reviewed before design work by reading and short hand calculations, with no circuit
simulation. Each row below is a case that broke the plan or the design, the change that was made,
and the run that now covers it. Rows 1 to 8 come from that first review and rows 16 to 18 from a
second reading of the plan and specification. Rows 9 to 15 come from a review of the first cut,
which was read as netlists, operating points and waveforms, run again from a clean clone, and
measured at corners outside the three locked ones. Row 19 tracks the design's thinnest margin,
row 20 came from putting the drawn lo_core back into the chain, and row 21 tracks the phase
error's spread at ss_cold. Rows 25 to 44 come from a review of the built specification, run again
from a clean clone, measured at crossings outside the locked corners and with 40 mismatch samples
of the lo bench at ss_cold, and read against the work planned after it: the CI budget and the trim
timing (rows 25 to 32, 40 and 41), a low-noise amplifier (rows 33, 34, 42 to 44) and a matched,
redrawn lo_core (rows 34 to 39).
Where the covering run is not built yet, the row says so and the part stands in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A 160 mV DAC trial does not settle before the next strobe. A 9 MHz single pole leaves 4.1 mV
       after 65 ns, and a 60 degree loop with overshoot leaves up to 14 mV. The search has no
       redundancy, so a wrong bit-4 decision stays and the trimmed offset reaches 21 to 28 mV.
     - serious
     - The TIA is designed for at least 10 MHz and 70 degrees of differential margin at every
       corner.
     - ``settle.settle_mv`` (own row ``trial_settling``, at most 3 mV, every corner) and
       ``offset_trimmed`` over corners and mismatch.
   * - 2
     - An input bridge with an unknown band clocks the logic twice on each trim clock edge, since
       Verilog sees 0 to x and x to 1 as two posedges. Bits are then decided in pairs.
     - serious
     - Input bridges have ``in_low`` equal to ``in_high`` at vdd/2.
     - The trim bench prints the clock edge on which done rose (``trim.done_edge``, own row
       ``done_edge``), and ``trim_time``.
   * - 3
     - The decision is captured on the same edge that starts the next comparison. With 0.1 to 0.3 ns
       of clock insertion against a 0.1 to 0.2 ns comparator at ff_hot, bit k-1's decision lands in
       bit k.
     - serious
     - The state register takes each decision on the falling edge, half a clock after the strobe.
     - ``offset_trimmed`` at ff_hot. The flow's input delays on ``cmp_i`` and ``cmp_q`` are not
       built yet (``sar_flow`` is pending).
   * - 4
     - An unsynchronised reset release inside the recovery window starts some flops a clock late,
       and a synchroniser added without room in the sequence puts done on the 10th edge (711 ns).
     - serious
     - Two-flop synchroniser. Mid-scale with the half-step is held during reset, so the first
       active edge strobes the MSB and done rises with the LSB decision within 9 clocks.
     - ``trim_time`` and ``done_edge``. The logic's own bench with release at many clock phases is
       not built yet (``sar_rtl`` is pending).
   * - 5
     - A 500 ns start-up allowance runs past the 500 ns reset release, so the MSB can be decided
       while the common mode is still moving.
     - serious
     - vdd ramps in 100 ns, start-up is held to 300 ns (designed for 200 ns), the untrimmed offset is
       read from 400 to 500 ns and reset is released at 500 ns.
     - ``startup`` at every corner, and ``offset_trimmed`` at ss_cold.
   * - 6
     - The CI time was undercounted: a trim run simulates about twice as long as a chain run, which
       puts the whole run at 31 to 57 minutes on 8 cores.
     - serious
     - The chain settles only 150 ns before its record. Chain and trim runs are timed, and planted
       faults aim at rows without samples.
     - The CPU times and CI wall time recorded in the README.
   * - 7
     - The phase-error allocation did not close: 1.4 ps of limiter delay sigma with the polyphase
       term gives 1.55 degrees at three sigma, and separate TIA tail mirrors with 2% mismatch move
       the baseband phase by 1.8 degrees.
     - minor
     - Random terms are sigmas added by root-sum-square. Limiter delay sigma 1.2 ps, TIA bandwidth
       match 0.8% sigma with the tail mirrors sized for it.
     - ``phase_error`` over corners and mismatch.
   * - 8
     - The limiter current was short by about 1 mA: 0.6 pF switched per phase at 900 MHz is close to
       1 mA a limiter before bias.
     - minor
     - Limiters are budgeted at 5 mA, 8.6 mA in all against 14 mA.
     - ``supply_current``.
   * - 9
     - CI cannot finish on a 2-core machine. With the first cut's bench times (schematic, one
       thread on an idle core) the 27 chain runs and 27 trim runs come to about 370 CPU-minutes,
       about three hours on 2 cores against CI's 120-minute limit. A looser step limit does not
       help (chain at 80 ps unchanged, trim at 50 ps 3% faster).
     - serious
     - The chain runs at trtol=14 and the trim at xtrtol=14 (KLU at trtol=14 was faster for the
       chain but moved its gain at ss_cold by 0.021 dB). Start-up moves to a bench of its own at
       the nominal corners, so the 27 trim runs start powered, release reset at once and stop 24
       LO periods after the trimmed offset has settled. The budgets are 220 CPU-minutes for the
       schematic, 240 with the extracted core, and 260 with the model and the flow. A 2-core CI
       machine stays at risk with the locked samples.
     - The estimated CI cost table in the README (CPU time of one run of each bench at tt on an
       idle core, times the runs that ``make check`` makes), now about 210 CPU-minutes against 220,
       and ``doc/accuracy.rst`` for each setting against a reference run.
   * - 10
     - lo_core cannot be drawn as designed. The polyphase resistors were res_high_po at 6 and 4 um,
       while the kit and Magic's generators offer only 0.35, 0.69, 1.41, 2.85 and 5.73 um.
     - serious
     - All eight resistors are at 5.73 um, with l setting the value (7.535 um for 500 ohm and
       16.37 um for 1 kohm, from DC runs of the kit's model at tt). On the schematic the lo bench
       moved the gate phase error by at most 0.002 degrees at the three locked corners.
     - The lo bench after the change, and LVS of lo_core once it is drawn (``lo_core_layout`` is
       pending).
   * - 11
     - The locked corners flatter conversion gain. The gain rests on the absolute value of Rf and
       on the switches' on-resistance, and the locked corners pair slow transistors with high
       passives and fast with low. The lowest-gain case (slow, hot, low supply, low passives) is
       never run, and the margin at the locked corners is only 1.26 dB (19.26 dB worst at
       ss_cold, chain bench on the schematic, CI run of 2026-12-20).
     - serious
     - Every crossing of the specification's ranges runs once outside CI. A miss is fixed at its
       cause and then kept as a row or listed in ``signoff/pending``.
     - ``doc/crossings.rst`` and ``make crossings`` (16 crossings, outside CI). The gain misses 18 dB
       at the three crossings with 1.62 V and low passives (16.91 dB worst), and the three attempts
       that raised it broke the trial-settling row at tt or ss_cold. The misses stand under ``crossed_corners``
       in ``signoff/pending`` (``doc/failures/crossed_corner_gain.rst``).
   * - 12
     - A planted fault for the model would never be caught. Once lo_core is simulated from its
       layout, a change to its schematic (a polyphase capacitor, a limiter) changes nothing that
       is simulated. A change to tia, trim_dac or comparator moves both channels alike, so image
       rejection does not move.
     - serious
     - The fault goes into a block that stays a schematic and differs between the channels (one
       channel's bias mirror), and bias is included in the model's block runs.
     - image_rejection from the model, with the fault planted in one channel's bias mirror. The
       model is not built yet (``model_bench`` and ``fault_circuit_model`` are pending).
   * - 13
     - The model bench and its fault overrun the budget. The model takes three runs, each with a
       chain run to compare against, and the fault three more. On 2 cores the fault runs only
       after the rows, with a core each.
     - serious
     - The comparison may use a gain-only chain with looser solver settings, checked once against
       the chain bench to within 0.05 dB. The budget counts the fault's reruns.
     - The gain-only comparison run and the estimated CI cost table. The model is not built yet
       (``model_bench`` is pending).
   * - 14
     - ``make demo`` runs nine simulations, because ``signoff sim`` of the chain at tt also runs
       the row's 8 mismatch samples.
     - minor
     - ``make demo`` passes ``--samples 0``.
     - ``make demo``, which now runs one simulation.
   * - 15
     - The allowance for solver changes was tighter than the solver. KLU alone moved the phase
       error at tt from 0.025 to 0.070 degrees (chain bench on the schematic), so no solver change
       could stay within a 0.05 degree allowance.
     - minor
     - A solver or schedule change must keep gain and gain mismatch within 0.02 dB, phase error
       within 0.1 degree, offsets within 0.5 mV and start-up within 5 ns of a reference run.
     - ``doc/accuracy.rst``, which compares each solver or schedule change with a reference run at
       tt and ss_cold. On the final circuit the chain's trtol=14 moved the phase error at tt by
       0.137 degrees, and no cheaper setting held both corners, so that miss stands in
       ``signoff/pending`` as ``solver_accuracy``.
   * - 16
     - With the supply on and the LO stopped, every switch is off and the TIA input keeps only its
       30 pF. The feedback pole falls to about 2 MHz and the differential loop is left with a few
       degrees of margin, while every bench drove the LO.
     - serious
     - A capacitor across each feedback resistor holds the margin with the switches off. The loop
       bench adds the state with all switches off and reports the worst margin.
     - ``loop.pm_diff_off_deg`` and ``loop.pm_cm_off_deg`` (own rows ``pm_diff_lo_stopped`` and
       ``pm_cm_lo_stopped``, at least 55 degrees, every corner).
   * - 17
     - No load was defined for the baseband outputs, so stability was judged nearly unloaded. 2 pF
       on each output moves the common-mode loop's output pole and can cost about 14 degrees.
     - serious
     - Each baseband output is specified to drive up to 2 pF to ground and down to 20 kohm
       differential. The chain, trim and loop benches carry the maximum load, and the loop bench
       also the minimum.
     - ``loop.pm_diff_deg`` and ``loop.pm_cm_deg`` are the worst over both loads.
   * - 18
     - The direction of the search half-step was not defined. With a +5 mV half-step, removing it
       after the search leaves -15 to -5 mV, and the trimmed offset can reach 27 mV.
     - serious
     - Increasing code raises the differential output, the half-step lowers it by 5 mV, so code 32
       gives 0 mV while searching. The comparator reports high when the output is positive, and a
       trial bit is kept when it reports low. The search ends in [-10, 0) mV, and [-5, +5) mV after
       the half-step is removed.
     - ``dac.half_step_mv`` (own row ``half_step_direction``, -6 to -4 mV, every corner),
       ``dac.dac_step_mv`` (own row ``dac_step``), and ``offset_trimmed``.
   * - 19
     - The differential phase margin has the least room of any row, 59.0 degrees at ff_hot
       against 55 (loop bench on the schematic, CI run of 2026-12-20). Extraction or a corner
       outside the locked three can take those 4 degrees.
     - minor
     - The design aims at 57 degrees or more at every crossing. A crossing that takes it under 57
       degrees is fixed at the cause.
     - ``phase_margin_diff`` and ``pm_diff_lo_stopped`` at the locked corners, and
       ``doc/crossings.rst``, whose lowest differential margin is 57.7 degrees (ff, 125 C, 1.62 V,
       low passives), so no change was needed.
   * - 20
     - The extracted lo_core doubles the CPU time of the chain, trim and start-up runs. Magic
       extracts every finger as a transistor and keeps the dummies, 322 transistors against the
       schematic's 48, and one run of each at tt took 3.87, 8.44 and 6.54 CPU-minutes, which
       would take CI to about 370 CPU-minutes against a budget of 240.
     - serious
     - ``make layout`` merges parallel fingers and drops the shorted dummies
       (``layout/reduce.py``), and signoff simulates that netlist through its ``extracted`` key,
       after checking that it matches the schematic and holds Magic's capacitance. Against the
       full extraction it moves the chain's gain by 0.052 dB and its phase error by 0.126 degree,
       over the allowances for a solver change, and that stands in ``signoff/pending``.
     - The CI cost table in the README, and doc/accuracy.rst for the reduced netlist against the
       full one.
   * - 21
     - At ss_cold the phase error spreads about twice as far as the budget allows. In 40 mismatch
       samples of the chain with the extracted lo_core its signed sigma is 0.75 degrees (0.94 with
       the schematic lo_core) and its worst sample 1.91 degrees, so the mean plus three sigma is
       2.5 degrees, on the limit. The budget gave the gates and the baseband 0.54 degrees of sigma
       together.
     - serious
     - None made yet. Every sample meets the row, and the cause has to be found first with
       mismatch in one block at a time (limiters, polyphase network, amplifiers), which has not
       been run.
     - ``phase_error`` (8 samples at each corner in CI) and ``sweeps/montecarlo_ss_cold.toml``
       (doc/montecarlo.rst).
   * - 22
     - The model's conversion gain, taken as 2/pi times the frozen-switch response, reads 0.28
       to 0.41 dB under the chain at the three corners, against 0.5 dB allowed. The switches
       conduct for less than half a period, which a square conductance does not describe.
     - minor
     - The model works out each channel from the lo bench's gate waveforms and the switch
       conductance against gate voltage (doc/model.rst, doc/failures/model_frozen_switch_gain.rst).
     - ``model_agreement`` at every corner (0.021 to 0.084 dB in the model runs of doc/model.rst).
   * - 23
     - A slip in one channel's amplifier bias mirror that starves it is not seen by any row. At
       a tenth of its current the Q amplifier's start-up helper stays on and holds the bias up, so
       the Q amplifier's phase at the tone moves by 0.4 degrees, and the two amplifiers alone
       would limit the image rejection to 44.6 dB (channel deck at tt).
     - minor
     - None in the design, whose helper is meant to keep the amplifier biased. The planted fault
       is the other slip, ten times the current (w=200 for 20), which breaks the Q amplifier.
     - ``image_rejection`` catches ``tests/faults/bias_q_mirror_width.patch`` (-0.87 to 0.13 dB
       over the corners in CI).
   * - 24
     - The routed trim logic meets setup by 0.090 ns at the slow corner, on the path from cmp_q
       through the decision gates to code_q[1]. The input delay is the comparator's decision
       time at 2 mV of overdrive (3.18 ns at ss_cold) plus 1 ns for cmp_clk, and a smaller
       overdrive decides later, so that trial starts later and settles for less than 65 ns.
       STA reads one SPEF, from the kit's typical extraction rules, at both corners.
     - minor
     - None. A decision with a small overdrive moves the output by less than a step either way,
       and the trial settling is covered by the settle bench with the full 160 mV step.
     - ``sar_setup_slack``, ``trial_settling`` and ``offset_trimmed`` over corners and mismatch.
   * - 25
     - CI no longer fits a two-core machine. A clean-clone run took 245 CPU-minutes, and pinned
       to two cores its rows alone took 117 minutes against CI's 120. Tolerances and step limits
       are not levers, because 75% of the trim's time loads its 325 MOSFETs at 4.5 iterations a
       time point.
     - serious
     - The chain settles 60 ns before its record, the DAC loses its 28 switch-driver devices, and
       the planted circuit faults move to short benches (the loop's AC part, the model without its
       chain run). Measured CI within 190 CPU-minutes and 105 minutes on two cores.
     - The two-core clean-clone run of commit 3e8646a (163.2 CPU-minutes, 83.3 minutes), the
       ledger in the README, and the comparisons in doc/accuracy.rst.
   * - 26
     - The trim logic set the next trial bit at the strobe itself, while the comparator still
       showed the previous decision, so the DAC could step by 160 mV during regeneration. done
       rose and the half-step went at the last strobe, before the LSB was decided. At ff_hot
       sample 1 the Q search dropped bit 1 at about -2 mV and ended at 7.35 mV.
     - serious
     - Each comparator raises rdy once its latch holds the decision, and the channel's code
       register takes the decision and the next trial bit at that edge. done and search move at
       the falling edge after the last decision. The model's comparator decides over an aperture.
     - The aperture case of ``sar_bench``, the trim bench's check that no code moves between a
       strobe and its rdy, and doc/img/trim_strobe.png.
   * - 27
     - The trim time was reported at a flattering phase. A release 33 ns before a rising edge gave
       531 ns, while the logic allows eight whole clocks.
     - minor
     - The trim bench releases reset 300 ps after a rising edge.
     - ``trim_time`` (604 ns at every corner).
   * - 28
     - The comparator outputs enter the code registers unsynchronised, and the last decisions see
       microvolts, but no failure rate was estimated.
     - minor
     - An estimate from the regeneration time constant and the time to the reset.
     - doc/logic.rst.
   * - 29
     - The routed logic was timed at two of its four corners, and an unannotated SPEF or a
       constraint that matched no pin would have passed.
     - minor
     - OpenSTA at slow, fast, slow-hot and fast-cold, failing on unannotated nets, check_setup
       warnings and unmatched constraints.
     - ``sar_setup_slack``, ``sar_hold_slack``.
   * - 30
     - The benches drove the IP ideally: codes from sources at the rails, iref at full current
       before vdd rose, comparator inputs from ideal sources at a fixed 0.55 V.
     - minor
     - The logic's outputs through the output resistance of the flow's port buffer, a reference
       that ramps with vdd, and comparator inputs through the amplifier's closed-loop output
       impedance at each corner's common mode.
     - trim, startup, comparator and the model's threshold deck.
   * - 31
     - The loop bench left out the comparators' load. With their clock high and the latches
       decided, as for half of every trial, they take 1.3 degrees off the differential margin at
       ff_hot (59.02 to 57.68 degrees), and 0.3 degree with the clock low.
     - minor
     - Both comparators load the outputs in the loop bench, clocked high, the worse state.
     - ``phase_margin_diff``, ``phase_margin_cm``.
   * - 32
     - The datasheet quoted the chain's nominal image rejection (51.3 dB worst corner) and not its
       worst with mismatch (34.9 dB at ss_cold sample 1), and gave the trim logic no interface.
     - minor
     - A mismatch row and a trim logic interface section.
     - doc/datasheet.rst.
   * - 33
     - The noise figure is 25.9 to 29.4 dB against the 12 dB stretch row. The fold's sinks and the
       input pair dominate under a noise gain near 40.
     - serious
     - The amplifier was redesigned within its 7.0 mA share: 18.3, 15.3 and 20.1 dB at tt,
       ss_cold and ff_hot with today's switches, 20.5, 18.1 and 22.6 dB with the low-Vt
       candidate. 12 dB is shown out of reach there (row 45).
     - ``noise_figure`` is printed, ``noise_stretch`` in ``signoff/pending``,
       doc/failures/noise_figure.rst.
   * - 34
     - The conversion gain misses at a legal crossing with the extracted core (16.98 dB at ss,
       125 C, 1.62 V, low passives), and larger switches are blocked by the slow frozen
       low-resistance mode.
     - serious
     - Planned: a faster amplifier first, then switches sized for 18.5 dB at every crossing. The
       reworked amplifier does not settle the frozen low-resistance mode faster: 20.5 mV at ff,
       -40 C, 1.98 V, high passives with today's switches, 7.2 mV at tt with the low-Vt candidate.
     - Not yet met. ``crossed_corners`` and ``switch_option_lvt90`` in ``signoff/pending``.
   * - 35
     - The LO path sets the phase-error spread at ss_cold. The lo bench over 40 samples gives an
       rms gate I/Q error of 0.735 degree and a worst of 2.00 degrees, and a 10 mV gate offset
       moves it by 0.044 deg/mV on the gain stage's NMOS and 0.020 deg/mV on stages 2 to 4.
     - serious
     - Planned: limiter stages 1 to 3 sized for at most 0.25 degree rms.
     - Not yet run. The lo bench Monte Carlo at ss_cold.
   * - 36
     - The drawing feeds the LO through on one side. The ip output jog crosses R1_ip, which
       carries the LO, and half of the 0.67 degree between the ip and in gates is the 0.337
       degree tt figure.
     - serious
     - Planned: the jog clear of R1, the trunks shielded alike, each gate's phase printed, and a
       layout fault on ``gate_iq_error``.
     - Not yet run. ``gate_iq_error`` at most 0.2 degree.
   * - 37
     - The reduction merges fingers without checking their widths, m or continuation lines, and
       the 0.052 dB gain shift it causes is not explained. The switches' 5 um fingers sit on a
       width-bin edge of the kit's nfet models.
     - minor
     - Planned: refuse what cannot be merged, and show the cause.
     - Not yet run. ``extraction_reduction`` in ``signoff/pending``.
   * - 38
     - Two comments say what the devices are not. The vcm hold capacitor is 0.5 pF where the
       comment says 2 pF, and limiter stage 3's PMOS is 5/0.35 where the comment claims the gain
       stage's ratio.
     - minor
     - The vcm comment now gives 0.5 pF and its 24 MHz pole with the 13.3 kohm. The limiter
       comment waits for the limiter rework.
     - Read in ``circuits/bias.spice``. The limiter half is not yet done.
   * - 39
     - The crossing table's nominal phase error of 1.01 degree at ff, -40 C, 1.98 V, low passives
       comes from the schematic core, and a run with the extracted core gives 0.03 degree.
     - minor
     - Planned: the crossings rerun on the extracted core, with at most 0.5 degree at every
       crossing.
     - Not yet run. ``make crossings``.
   * - 40
     - Moving the codes to the falling edge would leave 35 ns of settling where the trial
       settling row assumes 65 ns, so a 2.14 mV residual would become about 16 mV.
     - serious
     - Decisions are applied at the comparator's rdy, 2.1 to 5.1 ns after the strobe in the CI's
       trim runs, and STA holds the codes to 65 ns before the next strobe at 2 mV of overdrive
       (doc/failures/trim_decision_timing.rst).
     - ``trial_settling`` and ``offset_trimmed``, and the rdy times in the trim bench's log.
   * - 41
     - The named levers saved about 50 CPU-minutes against 20 to 40 added by the same work
       (release at the worst phase, drive cells at 14 outputs).
     - serious
     - The drive cells are an output resistance and an edge, not transistors, and each bench's
       cost is measured and kept in a ledger.
     - The README ledger.
   * - 42
     - The amplifier could be designed for switches that the LO path's rework then changes. From
       20 to 12 ohm of Ron the noise gain rises from about 40 to 61, and 12 dB becomes 14.6 dB.
     - serious
     - The amplifier was reworked with both options in view, and ``make switches`` reads its
       loop, settle, dac and noise benches with the low-Vt 90 um candidate. The noise rerun after
       the switches are chosen is still to come.
     - ``make crossings-short`` and ``make switches`` (doc/crossings.rst, doc/switches.rst).
   * - 43
     - The 14 mA were not split, and a 30 mS input stage with larger switches and limiters
       together can exceed them.
     - serious
     - Shares at tt: amplifiers with their bias 7.0 mA, LO path 5.0 mA, the rest 1.5 mA. The
       reworked amplifiers with the bias draw 6.71 mA, the LO path 4.18 mA and the rest 0.62 mA.
     - ``supply`` bench, own rows ``supply_amplifiers``, ``supply_lo`` and ``supply_rest``.
   * - 44
     - Start-up margin is spent unseen. It is 233.5 ns at ss_cold against 300, and a ramped
       reference, larger mirrors and a 2 pF hold capacitor all slow it.
     - minor
     - At most 270 ns at ss_cold in each rework, and settling before measurement checked again.
       With the reworked amplifiers it is 263.9 ns, and the chain's 60 ns of settling moves its
       gain by 0.01 dB and its phase error by 0.008 degree against 150 ns.
     - ``startup`` with the ramped reference.
   * - 45
     - With ideal amplifiers the noise bench reads 9.0 dB (switches, DAC sinks, Rf), so 12 dB asks
       each amplifier for about 1.0 nV/rtHz, about 30 mS of pair gm a side. The kit's low-Vt PMOS
       gives gm/Id of 14 to 17 at these currents, which puts the pairs alone near the 7.0 mA share.
     - serious
     - The best design within the share is kept (18.3 dB at tt, 15.3 at ss_cold, 20.1 at ff_hot),
       with the analysis and three recorded attempts.
     - ``noise_figure`` (stretch, printed), doc/failures/noise_figure.rst.
   * - 46
     - An NMOS or native input pair does not fit the 0.55 V input common mode. nfet_01v8_lvt needs
       0.68 V of gate-source voltage at ss_cold, and the native device's source window closes
       against the PMOS pair's at ff_hot.
     - serious
     - PMOS input in weak inversion, sources 0.14 to 0.53 V above the input, gm held at ss_cold.
     - Single-device sweeps in doc/failures/noise_figure.rst, ``noise`` at ss_cold.
   * - 47
     - A cascode gate from a plain diode moved 0.45 V over corners and lost the reworked
       amplifier's operating point at ss_cold and ff_hot.
     - serious
     - Cascode gate from a second sink replica and a shift resistor, l=0.5 cascodes
       (doc/failures/tia_low_noise_rework.rst).
     - ``loop``, ``settle`` and ``noise`` at every corner and at the 16 crossings.
   * - 48
     - Less compensation for the slow frozen state (ip, qn) took the common-mode margin under
       52 degrees, and a weaker error amplifier took the output common mode up to 58 mV from vcm.
     - serious
     - Short trim and error-load devices move the cmfb pole out of the common-mode loop.
     - ``phase_margin_cm``, ``trial_settling``, the trim bench's start-state common mode.
   * - 49
     - The kit's models have no bin for a single device much over 1 mm wide, and m copies share one
       mismatch draw.
     - minor
     - Devices over 1 mm are two instances, each with its own mismatch draw.
     - ``offset_untrimmed`` with mismatch samples.
   * - 50
     - With mismatch the reworked amplifier's output common mode sits up to 94 mV from vcm in the
       trim bench's start state (sample 1 at every corner), against the 20 mV aimed at.
     - serious
     - None yet. The common-mode loop needs more trim current per volt without losing the margin
       of row 48. Listed as ``output_common_mode`` in ``signoff/pending``.
     - The trim bench's start-state line with mismatch samples.
   * - 51
     - The datasheet let trim codes hold over temperature and supply, gave the frozen-switch
       bandwidth without its drive, the output common mode without spread, and 19.48 dB as
       worst gain.
     - minor
     - Statements narrowed to what runs show.
     - doc/datasheet.rst, README.
