Solver settings and their accuracy
==================================

The chain and trim benches set the cost of CI, and their cost comes from the LO edges and the
truncation-error tolerance rather than from the step limit. We loosened the tolerance and moved the
start-up out of the trim bench, and held every change to a reference run with the old settings on
the same circuit. A change is kept only when it stays within these allowances of the reference:

.. list-table::
   :header-rows: 1

   * - Figure
     - Allowance
   * - Conversion gain, I/Q gain mismatch
     - 0.02 dB
   * - I/Q phase error
     - 0.1 degree
   * - Offset before and after trim
     - 0.5 mV
   * - Start-up
     - 5 ns

Each run below is one bench at one corner with no mismatch sample, on the schematic of the first
cut (commit 453aa3e, with the polyphase resistors at 6 and 4 um), made with
``signoff sim signoff/downconverter.toml BENCH --corner CORNER --samples 0 -j 1`` in a checkout of
that commit with only the bench's solver line or schedule changed. The CPU times were taken while
other runs shared the machine, so they compare settings roughly and are not the CI cost, which the
README gives from runs on idle cores.

Chain
-----

The reference is the chain bench as it was, with ngspice's default sparse solver and trtol=7.
The phase error moves by several hundredths of a degree with any change of settings, which is the
solver's own floor at this step size. KLU at trtol=14 moved the gain at ss_cold by 0.021 dB, just
outside the allowance, and trtol=10 and 12 moved the phase error or the gain mismatch too far, so
the bench keeps the sparse solver and takes trtol=14 alone.

.. list-table::
   :header-rows: 1

   * - Corner
     - Settings
     - Gain (dB)
     - Gain mismatch (dB)
     - Phase error (deg)
     - CPU (s)
     - Within allowance
   * - tt
     - sparse, trtol=7 (reference)
     - 20.9469
     - 0.0068
     - 0.0253
     - 248
     -
   * - tt
     - KLU, trtol=14
     - 20.9516
     - 0.0037
     - 0.0700
     - 142
     - yes
   * - tt
     - KLU, trtol=12
     - 20.9444
     - 0.0040
     - 0.1128
     - 155
     - yes
   * - tt
     - sparse, trtol=14 (kept)
     - 20.9509
     - 0.0064
     - 0.0745
     - 163
     - yes
   * - ss_cold
     - sparse, trtol=7 (reference)
     - 20.0397
     - 0.0007
     - 0.1311
     - 252
     -
   * - ss_cold
     - KLU, trtol=7
     - 20.0375
     - 0.0020
     - 0.1558
     - 240
     - yes
   * - ss_cold
     - KLU, trtol=10
     - 20.0538
     - 0.0069
     - 0.0140
     - 145
     - no, phase error moved 0.117 deg
   * - ss_cold
     - KLU, trtol=12
     - 20.0324
     - 0.0249
     - 0.0492
     - 162
     - no, gain mismatch moved 0.024 dB
   * - ss_cold
     - KLU, trtol=14
     - 20.0606
     - 0.0062
     - 0.1108
     - 171
     - no, gain moved 0.021 dB
   * - ss_cold
     - sparse, trtol=14 (kept)
     - 20.0541
     - 0.0051
     - 0.0802
     - 180
     - yes

Trim and start-up
-----------------

The reference is the trim bench as it was: KLU with xtrtol=7, vdd ramped in 100 ns, reset released
at 500 ns, and the run ending at 1120 ns. It measured start-up and both offsets in one run. The
start-up now has the startup bench (the same ramp and window test, with the logic held in reset by
tying its outputs), and the trim bench starts powered. Its reset is released 2.2 ns in, so the
synchroniser holds mid-scale until the first strobe at 178 ns. The untrimmed offset is read over the
100 ns before that strobe, and the run ends 673 ns in, 24 LO periods after the trimmed offset has
settled.

.. list-table::
   :header-rows: 1

   * - Corner
     - Bench and settings
     - Untrimmed offset (mV)
     - Trimmed offset (mV)
     - done (ns)
     - Start-up (ns)
     - CPU (s)
   * - tt
     - trim as it was (reference)
     - 0.0162
     - 5.0108
     - 531.285
     - 172.972
     - 594
   * - tt
     - trim, powered, release at 2.2 ns, xtrtol=14 (kept)
     - 0.0191
     - 5.0622
     - 531.280
     -
     - 274
   * - tt
     - the same with xtrtol=28
     - 0.0191
     - 5.0626
     - 531.273
     -
     - 254
   * - tt
     - startup, KLU, trtol=7
     -
     -
     -
     - 172.972
     - 277
   * - tt
     - startup, KLU, trtol=14 (kept)
     -
     -
     -
     - 173.028
     - 233
   * - ss_cold
     - trim as it was (reference)
     - 0.3747
     - 5.2915
     - 531.277
     - 233.528
     - 552
   * - ss_cold
     - trim, powered, release at 2.2 ns, xtrtol=14 (kept)
     - 0.3412
     - 5.3070
     - 531.270
     -
     - 264
   * - ss_cold
     - the same with xtrtol=28
     - 0.3408
     - 5.3071
     - 531.276
     -
     - 264
   * - ss_cold
     - startup, KLU, trtol=7
     -
     -
     -
     - 233.472
     - 263
   * - ss_cold
     - startup, KLU, trtol=14 (kept)
     -
     -
     -
     - 233.556
     - 233

Every kept setting is within its allowance. The largest moves are 0.05 mV in the trimmed offset at
tt, where the Q channel's last decision sits within a fraction of a millivolt of the comparator's
threshold and ended one code lower, and 0.034 mV in the untrimmed offset at ss_cold, which is the
outputs' remaining settling in the earlier read window. xtrtol=28 saved too little to be worth the
looser tolerance. A trim run released one trim clock later (read window from 144 to 244 ns) gave
the offsets of the kept one within 0.034 mV at both corners, with 12% more time to simulate.

The final circuit
-----------------

After the polyphase resistors and the benches' reference resistor moved to kit widths, the chain
was checked again at the same two corners against the default settings (sparse, trtol=7) on the
final circuit. Here the kept setting misses the phase-error allowance at tt by 0.037 degrees.

.. list-table::
   :header-rows: 1

   * - Corner
     - Settings
     - Gain (dB)
     - Gain mismatch (dB)
     - Phase error (deg)
     - CPU (s)
     - Within allowance
   * - tt
     - sparse, trtol=7 (reference)
     - 20.9447
     - 0.0004
     - 0.0016
     - 253
     -
   * - tt
     - sparse, trtol=10
     - 20.9450
     - 0.0009
     - 0.1034
     - 213
     - no, phase error moved 0.102 deg
   * - tt
     - sparse, trtol=12
     - 20.9458
     - 0.0007
     - 0.0572
     - 198
     - yes
   * - tt
     - sparse, trtol=14, 20 ps step limit
     - 20.9232
     - 0.0007
     - 0.0551
     - 263
     - no, gain moved 0.0215 dB
   * - tt
     - sparse, trtol=14 (kept, CI run)
     - 20.9522
     - 0.0047
     - 0.1382
     - 144
     - no, phase error moved 0.137 deg
   * - ss_cold
     - sparse, trtol=7 (reference)
     - 20.0722
     - 0.0021
     - 0.1411
     - 259
     -
   * - ss_cold
     - sparse, trtol=10
     - 20.0883
     - 0.0047
     - 0.0207
     - 179
     - no, phase error moved 0.120 deg
   * - ss_cold
     - sparse, trtol=12
     - 20.0752
     - 0.0148
     - 0.3202
     - 213
     - no, phase error moved 0.179 deg
   * - ss_cold
     - sparse, trtol=14, 20 ps step limit
     - 20.0625
     - 0.0038
     - 0.1140
     - 243
     - yes
   * - ss_cold
     - sparse, trtol=14 (kept, CI run)
     - 20.0818
     - 0.0035
     - 0.0803
     - not timed
     - yes

The kept setting's figures come from the clean-clone ``.ci/run`` of 2026-12-21, and its CPU time at
tt from the cost run of the README. The others were made with ``signoff sim`` as above. An exact Fourier integral of the solver's piecewise-linear waveform gave
the same phase errors as the post step's resampled fit within 0.001 degrees, so the spread is in
the simulated waveforms and not in the measurement. A phase error of 0.1 degrees at baseband is
0.3 ps of switching time at the gates, and no setting cheaper than the default holds the gate
edges that well at both corners, while the default costs about 50 CPU-minutes more in CI than the
budget leaves. That cost was timed on an earlier host. The CI run of eb23640 took 61.2 CPU-minutes
on a faster host (README, CI cost), where the default solver has not been timed.
The bench keeps trtol=14, and the miss stands in ``signoff/pending`` as
``solver_accuracy``. The spread is small against the 2.5 degree row (0.83 degrees worst in CI).

The reduced extraction
----------------------

Since lo_core is drawn, the benches simulate its extraction with the parallel fingers merged and
the shorted dummies dropped (doc/layout.rst). The reduced netlist was held to the same allowances
against Magic's extraction as it stands, with one run of each bench at tt, made with
``signoff sim signoff/downconverter.toml BENCH --corner tt --samples 0 -j 1`` (and the lo bench
through ``signoff run signoff/lo_core.toml``) on the layout of commit c25ab6c. The unreduced runs
used the same configurations without the ``extracted`` key. The CPU times were taken with two or
three runs sharing the machine.

.. list-table::
   :header-rows: 1

   * - Bench
     - Figure
     - Full extraction
     - Reduced
     - Within allowance
   * - chain
     - Gain (dB)
     - 20.892
     - 20.944
     - no (0.052 dB)
   * - chain
     - Gain mismatch (dB)
     - 0.0110
     - 0.0051
     - yes
   * - chain
     - Phase error (deg)
     - 0.111
     - 0.237
     - no (0.126 deg)
   * - chain
     - CPU (s)
     - 232
     - 110
     -
   * - trim
     - Offset before and after trim (mV)
     - 0.019, 5.023
     - 0.019, 5.027
     - yes
   * - trim
     - CPU (s)
     - 506
     - 229
     -
   * - startup
     - Start-up (ns)
     - 173
     - 173
     - yes
   * - startup
     - CPU (s)
     - 392
     - 187
     -
   * - lo
     - Gate I/Q error at tt, ss_cold, ff_hot (deg)
     - 0.3375, 0.1557, 0.1762
     - 0.3374, 0.1497, 0.1753
     - yes

The gate phases agree, and the offsets and start-up agree. The gain moves because the kit's
transistor model scales its threshold shift with the instance width: a 5 um finger and a 70 um
device of 14 fingers get different shifts, and in a single-device run at tt, 1.25 V of gate drive
and 50 mV across, 14 separate fingers of 5 um conducted 2.7% less than one instance of 70 um with
nf=14. That is 2.7% of the switches' on-resistance, which moves the gain by the 0.05 dB seen. The
schematic has always written the switches as one instance with nf, so the reduced netlist follows
the schematic's convention. The phase error moves by about as much as the chain's trtol=14 moves
it on the schematic (above), while the lo bench, which measures the gates more finely, sees no
change. The full extraction costs about twice the CPU time and would take CI to about 370
CPU-minutes on the earlier host where it was timed (not timed on the faster host of the eb23640 CI
run), so the benches keep the reduced netlist, and the two misses stand in
``signoff/pending`` as ``extraction_reduction``.

Chain settling
--------------

The chain bench now lets the circuit settle for 60 ns before it records one baseband period,
where it took 150 ns before. The post step fits the last whole period of the record, so it follows
the shorter run without a change, and the model bench's chain run uses the same deck. We held the
change to the bench with 150 ns as the reference, at tt and ss_cold, on the tree after commit
8a4827c with the comparator's rdy interface (lo_core from its reduced extraction, the other blocks
as schematics). The reference runs were made with the first command and the shortened ones with
the second:

.. code-block:: sh

   signoff sim signoff/downconverter.toml chain --corner CORNER --samples 0 -j 1 --at settling=150n
   signoff sim signoff/downconverter.toml chain --corner CORNER --samples 0 -j 1

The 80 ns runs used the second command with the deck's own value at 80 ns, and so did the
first reference runs with 150 ns, which gave the same figures. The accepted time points
and Newton iterations are ngspice's own account (``rusage all`` at the end of the deck's control
block). The offsets are those of the fitted tones, which the model takes as the untrimmed offsets.

.. list-table::
   :header-rows: 1

   * - Corner
     - Settling
     - Gain (dB)
     - Gain mismatch (dB)
     - Phase error (deg)
     - Offset I, Q (mV)
     - Accepted points
     - Iterations
     - Within allowance
   * - tt
     - 150 ns (reference)
     - 20.9439
     - 0.0061
     - 0.2424
     - 0.018, 0.016
     - 11003
     - 55921
     -
   * - tt
     - 80 ns
     - 20.9444
     - 0.0051
     - 0.2349
     - 0.020, 0.011
     - 9238
     - 47111
     - yes
   * - tt
     - 60 ns (kept)
     - 20.9446
     - 0.0046
     - 0.2447
     - 0.025, 0.009
     - 8734
     - 44593
     - yes
   * - ss_cold
     - 150 ns (reference)
     - 20.0222
     - 0.0245
     - 0.0596
     - 0.348, 0.368
     - 11562
     - 61926
     -
   * - ss_cold
     - 80 ns
     - 20.0242
     - 0.0207
     - 0.0773
     - 0.354, 0.364
     - 9718
     - 52296
     - yes
   * - ss_cold
     - 60 ns (kept)
     - 20.0264
     - 0.0160
     - 0.0840
     - 0.362, 0.353
     - 9187
     - 49508
     - yes

The largest moves at 60 ns are 0.0085 dB in the gain mismatch and 0.024 degrees in the phase error,
both at ss_cold. Settling for 60 ns saves a fifth of the iterations at both corners. The CPU time
(user plus sys of each command) followed the load from other runs on the machine. The 150 and 80 ns
runs were made one pair after the other and took 104.9 s and 93.0 s at tt and 109.9 s and 98.2 s at
ss_cold. The 150 and 60 ns runs were made side by side and took 98.5 s and 90.9 s at tt, again
155.0 s and 125.3 s at tt, and 157.3 s and 129.3 s at ss_cold. The saving lies between 8% and 19%.

The shorter runs follow the reference's own waveform exactly up to their end, so a fit of the
reference record over a window that starts earlier gives the shortened run's figures (within
0.0001 dB and 0.0001 degrees at 60 and 80 ns). We used this to look at shorter settling and at two
mismatch samples at ss_cold, from one run of
``signoff sim signoff/downconverter.toml chain --corner ss_cold --samples 2 --at settling=150n -j 1``.
The table gives the largest move against the 150 ns window over tt, ss_cold and its samples 1
and 2.

.. list-table::
   :header-rows: 1

   * - Settling
     - Gain (dB)
     - Gain mismatch (dB)
     - Phase error (deg)
     - Offset (mV)
   * - 40 ns
     - 0.0130
     - 0.0230
     - 0.074
     - 0.059
   * - 50 ns
     - 0.0070
     - 0.0144
     - 0.040
     - 0.030
   * - 60 ns
     - 0.0049
     - 0.0109
     - 0.029
     - 0.022
   * - 80 ns
     - 0.0025
     - 0.0065
     - 0.036
     - 0.020

At 40 ns the gain mismatch at ss_cold leaves its allowance, and at 50 ns it takes 0.014 of its
0.02 dB. At 60 ns every figure keeps at least 45% of its allowance, so the bench settles for 60 ns.
The slowest part of the settling is the gain mismatch at ss_cold, which still moves by 0.003 to
0.005 dB between 100 and 150 ns. As in the comparisons above, ff_hot was not run.

Trim release phase
------------------

The trim bench now releases reset 300 ps after a rising edge of the trim clock, the worst phase,
where it released 33 ns before one. The first strobe moves from 178 to 214 ns, the untrimmed
offset is read over the 100 ns before it, and the run ends 24 LO periods after the trimmed offset
has settled (606 LO periods in all, 542 before). We held the change to a copy of the bench with
the earlier clock phase, release and windows (``build/scratch/trim_oldphase.sp``, not kept), on
the same circuit and logic, at tt and ss_cold:

.. list-table::
   :header-rows: 1

   * - Corner
     - Release
     - Untrimmed offset (mV)
     - Trimmed offset (mV)
     - Codes I, Q
     - done_ns
   * - tt
     - 33 ns before an edge (reference)
     - 0.015
     - 5.039
     - 31, 31
     - 566.8
   * - tt
     - 300 ps after an edge
     - 0.018
     - 5.038
     - 31, 31
     - 604.2
   * - ss_cold
     - 33 ns before an edge (reference)
     - 0.373
     - 5.295
     - 31, 31
     - 566.8
   * - ss_cold
     - 300 ps after an edge
     - 0.374
     - 5.295
     - 31, 31
     - 604.2

The offsets agree to within 0.003 mV, and done_ns grows by the 37.4 ns that the later phase
loses in the synchroniser, as intended. The settling before the first strobe is not a lever in
this bench: the release must come just after a rising edge, so the synchroniser alone puts the
first strobe three clocks after the start, long after the chain has settled (the chain bench
settles in 60 ns, above). The run grows by 12% in simulated time, and the DAC's
28 fewer devices take about as much off the cost of each time point, so a trim run costs about
what it did (ngspice's own account at tt: 27,997 accepted points and 127,056 iterations on 1,774
equations, against 24,953, 112,576 and 1,915 before).

Loop, settle and start-up
-------------------------

The loop bench lost its settling transient to the settle bench, and both gained the comparators as
load, so that the planted amplifier fault reruns only the AC analyses. Each bench was run once at
each corner with ``signoff sim signoff/downconverter.toml BENCH --corner X --samples 0 -j 1``, one
run at a time, before and after the change (schematic):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Trial residual, loop bench before / settle bench after (mV)
     - 2.134 / 2.134
     - 1.734 / 1.731
     - 0.296 / 0.340
   * - CPU of loop before, with the transient (s)
     - 65.1
     - 90.5
     - 39.3
   * - CPU of loop after, AC only (s)
     - 80.2
     - 119.7
     - 46.9
   * - CPU of settle (s)
     - 14.2
     - 14.7
     - 10.4

The residual moves by at most 0.044 mV, from the comparators' kick now landing on the settling
trial. The split saves less than it was meant to, because the comparators make the AC part dearer:
each of its 89 operating points fails direct Newton and falls back to gmin stepping (about 850
iterations each at tt and 2,200 at ss_cold), which is where the loop bench's time goes. Per CI,
loop six times and settle three times come to 8.9 CPU-minutes, against 6.5 for the loop bench six
times before.

The start-up bench's reference now ramps with vdd through kit PMOS mirror devices. Start-up moved
from 172.97, 233.53 and 138.53 ns to 174.64, 235.17 and 144.72 ns at tt, ss_cold and ff_hot, with
84,000 iterations and 20,200 to 20,700 accepted points at each corner before and after.

Trial residuals
---------------

The settle bench steps both DACs from code 32 to 48 in each of the four frozen LO states, (ip, qp),
(ip, qn), (in, qp) and (in, qn), with the specified maximum load of 2 pF and 20 kohm, and once more
in (ip, qp) with no load. It prints each state's residual 65 ns after the step, and settle_mv stays
the worst of them. Five runs would cost more than the three it made before, so the transient's step
went from 0.1 to 0.5 ns and the operating points skip the plain Newton attempt (``noopiter``), which
failed before gmin stepping in every one of them. The old and the new deck were each run once with
``signoff sim signoff/downconverter.toml settle --corner X --samples 0 -j 1`` (schematic), on
commit a70939f with the first amplifier:

.. list-table::
   :header-rows: 1

   * - Residual (mV), old deck / new deck
     - tt
     - ss_cold
   * - (ip, qp), no load
     - 0.0228 / 0.0232
     - 0.1032 / 0.1028
   * - (ip, qp), maximum load
     - 0.0219 / 0.0221
     - 0.1025 / 0.1021
   * - (ip, qn), maximum load
     - 2.1340 / 2.1344
     - 1.7313 / 1.7301
   * - (in, qp), maximum load
     - not run / 2.1348
     - not run / 1.7301
   * - (in, qn), maximum load
     - not run / 0.0221
     - not run / 0.1021
   * - CPU, user + sys (s)
     - 14.4 / 11.3
     - 18.2 / 18.6

Both channels read the same in each state. The crosswise states (ip, qn) and (in, qp) are the slow
ones, as at the crossings (doc/crossings.rst). The ff_hot corner was not run.

With the LO running, the trim bench writes both differential outputs to ``trim_outputs.dat``, and
its post step (``measure/trial_residual.py``) prints each trial's residual at its strobe and
``trim.residual_run_mv``, the worst over both channels and the six trials. The residual is the
output at the strobe less the value that it would settle to with that trial's code held. We remove
the LO ripple by averaging over one whole LO period, take three such averages ending 40, 20 and
0 ns before the strobe, all after the code changed at the previous trial's rdy, and extrapolate the
final value with Aitken's delta-squared. That is exact when the output approaches its final value
as a single exponential. Each average lags its end by half a period, so the last one is carried to
the strobe along the same exponential. Changes below 10 uV over the three averages read as a
settled output, as in the first trial, whose code has stood since reset. Where the three averages do not
decay towards a value as one exponential (an overshoot, or the comparator's reset kick between
them), the trial is given the larger of the two moves between them instead, with a line in the
post step's log. At ff_hot that happens in the last trial, where the output moved by -0.34 mV and
then by +0.01 mV. The own row
``trial_residual_running`` prints the figure at every corner and gates nothing.

The estimate was checked on the settle bench's own waveform at tt, with the 0.1 ns step
(``tests/cases/settle_ip_qn_tt.dat``). In (ip, qn) with the maximum load it reads -2.153 mV against
-2.134 mV from the DC final value, 0.02 mV high, and in (ip, qp) -0.030 mV against -0.022 mV.

.. list-table::
   :header-rows: 1

   * - Trim bench, one run each on a70939f with the first amplifier (extracted lo_core)
     - tt
     - ss_cold
   * - residual_run_mv (mV)
     - 0.286
     - 0.361
   * - Worst trial
     - 2, I (code 32 to 16)
     - 2, I (code 32 to 16)
   * - Later trials, worst channel (mV)
     - -0.121, -0.060, -0.028, -0.011
     - -0.146, -0.074, -0.038, -0.019

The running LO settles the 160 mV trial to a residual between those of the fast and the slow frozen
states. With the reworked amplifier, the CI run of 0b24c1f reads 0.33, 0.46 and 0.32 mV at tt,
ss_cold and ff_hot, and its settle bench 2.30 mV at worst (tt). The post step took 0.57 CPU-seconds at tt and writing the outputs about 0.05 s, against
155 to 213 CPU-seconds for the whole trim run at tt as the load on the other cores varied (170 s
before the change). That is under 0.5% of the bench.
