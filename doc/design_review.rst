Design review
=============

The plan was reviewed before design work by reading and short hand calculations, with no circuit
simulation. Each row below is a case that broke the plan as first written, the change made to the
plan, and the run that now covers it. Rows 9 to 11 come from a second reading of the plan and
specification. Where the covering run is not built yet, the row says so and the part stands in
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
     - ``loop.settle_mv`` (own row ``trial_settling``, at most 3 mV, every corner) and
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
     - With the supply on and the LO stopped, every switch is off and the TIA input keeps only its
       30 pF. The feedback pole falls to about 2 MHz and the differential loop is left with a few
       degrees of margin, while every bench drove the LO.
     - serious
     - A capacitor across each feedback resistor holds the margin with the switches off. The loop
       bench adds the state with all switches off and reports the worst margin.
     - ``loop.pm_diff_off_deg`` and ``loop.pm_cm_off_deg`` (own rows ``pm_diff_lo_stopped`` and
       ``pm_cm_lo_stopped``, at least 55 degrees, every corner).
   * - 10
     - No load was defined for the baseband outputs, so stability was judged nearly unloaded. 2 pF
       on each output moves the common-mode loop's output pole and can cost about 14 degrees.
     - serious
     - Each baseband output is specified to drive up to 2 pF to ground and down to 20 kohm
       differential. The chain, trim and loop benches carry the maximum load, and the loop bench
       also the minimum.
     - ``loop.pm_diff_deg`` and ``loop.pm_cm_deg`` are the worst over both loads.
   * - 11
     - The direction of the search half-step was not defined. With a +5 mV half-step, removing it
       after the search leaves -15 to -5 mV, and the trimmed offset can reach 27 mV.
     - serious
     - Increasing code raises the differential output, the half-step lowers it by 5 mV, so code 32
       gives 0 mV while searching. The comparator reports high when the output is positive, and a
       trial bit is kept when it reports low. The search ends in [-10, 0) mV, and [-5, +5) mV after
       the half-step is removed.
     - ``dac.half_step_mv`` (own row ``half_step_direction``, -6 to -4 mV, every corner),
       ``dac.dac_step_mv`` (own row ``dac_step``), and ``offset_trimmed``.
