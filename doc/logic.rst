Trim logic
==========

``rtl/trim_sar.sv`` searches both channels' DAC codes together, one bit a trim clock (fLO/64,
71.111 ns). Reset holds code 32 with search high, its release passes two synchroniser flops, and
the third rising edge after release strobes the MSB. Each comparator raises rdy once its latch
holds the decision, and the rising edge of rdy clocks that channel's code register, which takes
the decision and sets the next trial bit at the same moment. The DAC therefore stays still while
the comparator decides and then has the rest of the clock to settle. The bit under decision, the
strobe gate and done move at the falling edge, and done rises and search falls at the falling edge
after the LSB decision, when both codes are final. In the transistor benches the same RTL runs
through d_cosim (``benches/trim.sp``). On its own it has a self-checking bench around the
real-number model, a reset test, and a pass through the kit's stock OpenROAD flow.

.. list-table::
   :header-rows: 1

   * - Register
     - Clock
     - Reset
     - Holds
   * - sync[1:0]
     - rising clk
     - rst_n low
     - The release of reset. Its second flop is ready
   * - under[5:0], gate, done
     - falling clk
     - ready low
     - The bit under decision (one-hot), the strobe gate (cmp_clk = clk & gate) and done
   * - code_i[5:0]
     - rising rdy_i
     - ready low, to 32
     - The I code: the bits decided so far and the next trial bit
   * - code_q[5:0]
     - rising rdy_q
     - ready low, to 32
     - The Q code

code_i_b, code_q_b and search_b are the complements, from the logic's own output cells, because
the DAC switch gates take both polarities directly.

One decision
------------

Take the decision on bit 4 of I. At the rising edge the comparator strobes with code_i = 1x1000
(x the MSB already decided). It averages its input over the first nanosecond or so, regenerates,
and its output settles 2.1 to 3.2 ns after the strobe. rdy follows 0.8 to 1.3 ns later, 2.9 to
4.5 ns after the strobe (threshold deck at 2 mV of overdrive, ff_hot to ss_cold). At that edge
code_i becomes 1x0100 if the output was above zero and 1x1100 if it was below, so the DAC moves
once the decision is held and the next trial settles for 66.6 ns, less the register's own delay,
before the next strobe.
At the falling edge under moves on to bit 3. After the LSB decision the falling edge clears the
gate and raises done, which drops search and with it the half-step. done thus rises half a clock
after the eighth rising edge from the release (566.7 ns after the release in the model bench, which
releases 33.3 ns before a rising edge), and at most 8.5 clocks (604 ns) after a release just after
a rising edge.

The earlier logic (commit 8a4827c) set the next trial bit at the strobe and applied each decision
through gates as soon as the comparator showed it. Both changes reached the DAC while the
comparator was still integrating its input, so part of each decision was taken on the next trial.
The model's decision aperture (doc/model.rst) makes that visible in the bench below.

Self-checking bench
-------------------

``rtl/bench/trim_sar_bench.sv`` closes trim_sar around ``model/downconverter_model.sv`` and gives
the model its parameters case by case: offsets, DAC weights, half-steps, thresholds, the
comparator's aperture and its output and rdy delays. A plain bit-walking reference search in the
bench gives the expected codes.

.. list-table::
   :header-rows: 1

   * - Cases
     - Searches
   * - Untrimmed offsets from -400 to +399 mV, I and Q always different, apertures of 1.0 to
       2.0 ns, output delays of 2.0 to 3.0 ns and rdy delays of 2.9 to 4.3 ns
     - 132
   * - Every code boundary exactly and 1 uV either side, then every third code with comparator
       thresholds of +3 and -2.5 mV and half-steps of -4.5 and -5.5 mV
     - 258
   * - DAC weights with mismatch (a fixed set, +-4% gain, ten random sets), half-steps from -6 to
       -4 mV, thresholds up to +-5 mV, output delays of 2.0 to 3.2 ns with rdy 0.8 to 1.3 ns later,
       apertures of 1.0 to 2.2 ns
     - 192
   * - Aperture: offsets a quarter and three quarters of a step either side of every code boundary,
       thresholds of +3 and -3 mV, with the aperture and delays of ff_hot (1.0, 2.0, 2.9 ns) or of
       ss_cold (2.2, 3.2, 4.4 ns)
     - 128
   * - Reset released at 49 phases of the clock, within 1, 2 and 5 ps of both edges among them
     - 49
   * - Reset asserted again 0 to 9 edges after release, for 3 ns or 1.5 clocks
     - 50

Every search is checked for:

- done within nine clocks of the release, at a falling edge, with eight rising edges from the
  release to done at every release phase, and six strobes;
- search falling and search_b rising at the same instant as done;
- the codes final when done rises (their last change comes before it), and no change of the codes,
  search, done or cmp_clk afterwards;
- the final codes against the reference, and the residual with search low: within half a local
  step of the comparator threshold inside the DAC's range, and at code 0 or 63 beyond it.

Throughout the run the bench also checks that each channel's code holds from every strobe until
that channel's rdy (a reset aside), that every strobe gives rdy before cmp_clk falls, and that
code_i_b, code_q_b and search_b are the complements just after every change. The aperture cases
put decisions within a step of the threshold, where an output that moves during the aperture
reads on the wrong side. ``rtl/bench/trim_sar_reset.sv`` holds reset from time 0 with the clock
running, then releases and asserts it again mid-search and right after done rises, and samples
every output of trim_sar, the complements included, for X or Z on a sliding grid and 1 ps after
every clock, reset and rdy edge.

``rtl/bench/sar_rtl.sh`` (the ``sar_rtl`` bench, ``make sar``) compiles and runs both and prints
failures, unknown_outputs and the total of checks. It fails if a bench does not run or made no
check. The bench's log also counts checks and failures by group of cases.

.. list-table::
   :header-rows: 1

   * - Logic
     - Failures
     - Checks
     - Searches ending on a wrong code
   * - ``rtl/trim_sar.sv`` as it stands
     - 0, and 0 unknown outputs in 18520 reset samples
     - 61720
     - none
   * - The logic of commit 8a4827c
     - 13480 (2147 of them in the aperture cases)
     - 68107
     - 125 of the 128 aperture searches, 749 of 809 in all
   * - The logic of commit 8a4827c, with the model deciding at the strobe instead of over its
       aperture
     - 11067
     - 69913
     - none

The first row is ``signoff sim signoff/downconverter.toml sar_rtl --corner tt --samples 0 -j 1``
(failures = 0, unknown_outputs = 0, checks = 80240, 8.1 and 9.9 CPU-seconds in two runs). The
other two ran outside the tree: the earlier logic compiled with the same bench and model behind an
adapter that left rdy unconnected and drove the complements, and in the last row a copy of the
model that takes all its samples at the strobe itself, before the logic's own update at that edge.
On the earlier logic every search fails its structural checks (the codes move between strobe and
rdy, done rises at a rising edge, the trial bit is removed at done), and only the aperture turns
those moves into wrong codes. The planted fault ``tests/faults/trim_sar_q_from_i.patch`` takes the
Q decision from cmp_i. It was not run against this revision of the bench.

Metastability
-------------

cmp_i, cmp_q, rdy_i and rdy_q enter the code registers without synchronisers. The design relies on
two things: the comparator's output settles before its rdy, and the comparator decides before its
clock falls and resets it. A small input slows the whole latch, so both out and rdy come late
together. ``model/decks/regeneration.sp`` measures this on two comparators with ideal inputs about
0.55 V, both latches starting from a low decision:

1. the threshold of one comparator, by 9 halvings over +-8 uV (31 nV);
2. the time from the strobe (clk at vdd/2) to rdy at vdd/2 with the inputs 1, 2, 5 and 10 uV
   above and below that threshold, and how far out leads rdy;
3. the regeneration time constant tau, as minus the least-squares slope of the decision time
   (the mean of the two sides) against ln of the input, and the decision time t_1 at 1 uV.

With a decision at an input v taking t(v) = t_1 - tau ln(v / 1 uV), a decision is later than T
when the input lies within V(T) = 1 uV exp(-(T - t_1) / tau) of the threshold. The input at a
decision is the trial level less the threshold. At the LSB decision it is spread evenly over
+-10 mV, and at the higher bits more thinly, so 1 / (20 mV) bounds its density near zero at every
decision, and a decision is later than T with a probability of at most P(T) = 2 V(T) / 20 mV.
A search makes 12 decisions.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Regeneration time constant tau (1 to 10 uV)
     - 126.4 ps
     - 190.7 ps
     - 117.4 ps
   * - Strobe to rdy at 1 uV, t_1
     - 4.28 ns
     - 6.18 ns
     - 3.84 ns
   * - out ahead of rdy, at 1 uV and at 10 uV alike
     - 0.915 ns
     - 1.198 ns
     - 0.830 ns
   * - Comparator threshold (no mismatch)
     - -0.48 uV
     - -0.23 uV
     - -1.33 uV
   * - rdy after 6.1 ns, a decision
     - 5e-11
     - 1.5e-4
     - 4e-13
   * - rdy after 6.1 ns, a search
     - 6e-10
     - 1.7e-3
     - 5e-12
   * - No rdy before clk falls (35.5 ns), a decision
     - 1e-111
     - 2e-71
     - 1e-121
   * - No rdy before clk falls (35.5 ns), a search
     - 7e-111
     - 2e-70
     - 9e-121

The figures come from ``signoff sim signoff/downconverter.toml regeneration --corner C --samples 0
-j 1`` at each corner (11 to 14 CPU-seconds a run), on the schematic comparator. The model
benches run the same deck, so every ``model`` and ``model_ir`` run prints them again
(comparator_regeneration_tau_ps and the rest).

The rdy-clocked registers need out settled before rdy. out leads rdy by 0.83 to 1.20 ns, and the
lead does not shrink as the input falls from 10 to 1 uV, because out and rdy both follow the same
set or reset edge of the latch. A slow decision therefore never shortens the registers' setup, and
the time the logic allows is set by the comparator's reset alone: cmp_clk is high for 35.56 ns, and
rdy must rise before it falls. At the slowest corner that takes an input within 2e-73 V of the
threshold, and a chip that trims once at each power-up fails about once in 5e69 power-ups. The
exponential law was fitted from 1 to 10 uV only. Even with tau twice as large for the
slow decisions the probability per search stays below 1e-36 at ss_cold.

A late rdy also shortens the next trial's settling. The next strobe comes 71.1 ns after this one,
so a decision whose rdy comes after about 6.1 ns (less the code register's own delay) leaves the
next trial less than its 65 ns. At ss_cold even a 1 uV decision is that slow, and 0.17% of searches
have one such decision there, but the next trial then settles for a fraction of a nanosecond less,
which moves its residual by a small fraction of a millivolt. Doubling the residual of the loop
bench would take about 6.3 ns more (the amplifier's closed-loop time constant is at most 9.1 ns, from
the lowest bandwidth of 17.5 MHz), which has a probability of about 1e-17 a search at ss_cold.

When a comparator does not decide before its clock falls, its reset removes the half-made
decision, rdy never rises and out keeps the previous decision. That channel's code register is not
clocked: the trial bit k stays set, as if the output had read below zero, and the next trial bit
is not set. The falling edge still moves under on, so the next strobe compares the same output,
still on the threshold for every practical purpose. A second miss there is as unlikely as the
first, so that decision comes in time and goes either way. Its rdy
then writes that decision into bit k-1 and sets bit k-2 as usual. If it reads above, bit k-1 is
cleared and the search ends on the code it would have found. If it reads below, bit k-1 is set
although it was never tried, every lower trial then reads above, and the search ends one weight of
bit k-1 (10 to 160 mV) above the threshold, so the residual offset exceeds the 20 mV row when
k is 2 or more. A missed LSB decision leaves bit 0 set, which is as good as either answer. done,
search and the search's length never depend on rdy, so the search always ends on time.

Flow
----

``flow/sar_flow.sh`` (the ``sar_flow`` bench, ``make flow``) runs OpenROAD-flow-scripts on
sky130hd with ``flow/config.mk`` and times the routed block in OpenSTA (``flow/sta.tcl``) one
corner at a time with the flow's SPEF and a 5% derate, and counts the detailed router's
violations. ``flow/trim_sar.sdc`` holds the constraints for the logic described above:

.. list-table::
   :header-rows: 1

   * - Port
     - Constraint
     - Reason
   * - clk
     - 71.111 ns, 0.2 ns setup and 0.05 ns hold uncertainty
     - fLO/64
   * - rdy_i, rdy_q
     - Clocks of the same period, rising 1 ns (clk to cmp_clk) plus the comparator's strobe to rdy
       after clk, with the spread between its earliest and latest rdy as more setup uncertainty
       from clk
     - rdy comes 1.94 ns (ff, -40 C) to 4.33 ns (ss, 125 C) after the strobe
   * - cmp_i, cmp_q
     - Input delays of minus the comparator's lead (max) and minus its rdy delay (min) against their
       own rdy, with no clock uncertainty between them
     - The decision settles 0.33 ns (ff, -40 C) to 0.81 ns (ss, 125 C) before rdy, from the same
       latch and strobe, and can change no earlier than the strobe
   * - cmp_clk
     - Output delay to the falling edge, so it follows clk within 1 ns
     - Timed as data, because a generated clock on the port crashed OpenROAD's timer
   * - code_i, code_i_b, code_q, code_q_b
     - Valid 71.111 - 65 - rdy delay - 0.2 ns after their rdy (1.6 ns at slow-hot)
     - Each trial must settle for 65 ns before the next strobe, which the clock's uncertainty moves
   * - search, search_b, done
     - Output delays of 65 ns and of the period less 5 ns from the falling edge
     - search keeps the trial budget, done is read on a later edge
   * - rst_n
     - 5 ns to the synchroniser's reset pins, no hold check
     - An asynchronous release that the synchroniser resolves

Each Liberty corner is timed with the comparator's figures at the matching circuit corner, taken
from the comparator bench (schematic, 2 mV of overdrive, inputs through the amplifier's output
impedance): slow with ss, -40 C, 1.62 V; slow-hot with ss, 125 C, 1.62 V; fast with ff, 125 C,
1.98 V; fast-cold with ff, -40 C, 1.98 V. The comparator and the cells slow down together, and the
comparator is slowest hot. The flow's own repair uses the latest rdy with the slow corner's lead.

The decision path is tight at the slow corners. From a decision to its code the logic needs the
rdy clock tree (0.5 ns), the flop (0.8 to 1 ns) and, for the six outputs per channel that are high
in reset, an inverter after a reset flop, because the kit's set flops take 1.4 ns from clock to
output at ss_n40C_1v60. The decision must reach the flop through its input multiplexer before the
flop's setup, which sets the least lead. The comparator's delay stage (``circuits/comparator.spice``)
was sized between the two. The flow drives the ports without buffers (``DONT_BUFFER_PORTS``) and
leaves the set flops unused.

The ``sar_flow`` bench in the clean-clone ``.ci/run`` of commit 3e8646a, pinned to two cores,
gave:

.. list-table::
   :header-rows: 1

   * - Corner
     - Setup slack
     - Hold slack
     - Worst setup path
   * - slow (ss_n40C_1v60)
     - 0.041 ns
     - 0.650 ns
     - cmp_i to the code_i[5] flop
   * - slow-hot (ss_100C_1v60)
     - 0.027 ns
     - 0.635 ns
     - code_q_b[0] flop to its port
   * - fast (ff_100C_1v95)
     - 0.373 ns
     - 0.172 ns
     - 
   * - fast-cold (ff_n40C_1v95)
     - 0.201 ns
     - 0.159 ns
     - 

with 0 routing violations. STA fails, and prints no slack, on any warning while the constraints
are read (a constraint that matches no port or pin), on any check_setup finding, and on any driver
whose net the SPEF leaves unannotated.
