Trim logic
==========

``rtl/trim_sar.sv`` searches both channels' DAC codes together, one bit a trim clock (fLO/64,
71.111 ns). Reset holds code 32 with search high, its release passes two synchroniser flops, and
the third rising edge after release strobes the MSB. Each decision reaches the DAC at once through
gates, so each trial settles for nearly a whole clock, and it is registered at the falling edge.
done rises with the LSB decision on the eighth rising edge, search falls and the half-step goes.
In the transistor benches the same RTL runs through d_cosim (``benches/trim.sp``). On its own it
has a self-checking bench around the real-number model, a reset test, and a pass through the
kit's stock OpenROAD flow.

Self-checking bench
-------------------

``rtl/bench/trim_sar_bench.sv`` closes trim_sar around ``model/downconverter_model.sv`` and gives
the model its parameters case by case. A plain bit-walking reference search in the bench gives the
expected codes.

.. list-table::
   :header-rows: 1

   * - Cases
     - Searches
   * - Untrimmed offsets from -400 to +399 mV, I and Q always different
     - 132
   * - Every code boundary exactly and 1 uV either side, then every third code with comparator
       thresholds of +3 and -2.5 mV and half-steps of -4.5 and -5.5 mV
     - 258
   * - DAC weights with mismatch (a fixed set, +-4% gain, ten random sets), half-steps from -6 to
       -4 mV, thresholds up to +-5 mV and comparator delays of 2 to 3 ns
     - 192
   * - Reset released at 49 phases of the clock, within 1, 2 and 5 ps of both edges among them
     - 49
   * - Reset asserted again 0 to 9 edges after release, for 3 ns or 1.5 clocks
     - 50

Every search is checked for done within nine clocks of the release, for done, search and the
codes holding still afterwards with cmp_clk quiet, for the final codes against the reference, and
for the residual with search low: within half a local step of the comparator threshold inside the
DAC's range, and at code 0 or 63 beyond it. ``rtl/bench/trim_sar_reset.sv`` holds reset from time
0 with the clock running, then releases and asserts it again mid-search and after done, and samples
every output for X or Z throughout.

``rtl/bench/sar_rtl.sh`` (the ``sar_rtl`` bench, ``make sar``) compiles and runs both and prints
failures, unknown_outputs and the total of checks. It fails if a bench does not run or made no
check. In the clean-clone ``.ci/run`` of commit 9c4a160 it printed failures = 0,
unknown_outputs = 0 and checks = 30267 (4.4 CPU-seconds in one run on commit f6ee1dd). The
planted fault ``tests/faults/trim_sar_q_from_i.patch`` takes the Q decision from cmp_i, and the
bench then counts 1294 failures.

Flow
----

``flow/sar_flow.sh`` (the ``sar_flow`` bench, ``make flow``) runs OpenROAD-flow-scripts on
sky130hd with ``flow/config.mk``: a 60 x 60 um die, CORNERS slow and fast (ss_n40C_1v60 and
ff_100C_1v95, the kit's nearest to ss_cold and ff_hot), one thread. It then times the routed block
in OpenSTA (``flow/sta.tcl``) one corner at a time with the flow's SPEF and a 5% derate, and counts
the detailed router's violations. ``flow/trim_sar.sdc`` holds the constraints:

.. list-table::
   :header-rows: 1

   * - Port
     - Constraint
     - Reason
   * - clk
     - 71.111 ns, 0.2 ns setup and 0.05 ns hold uncertainty
     - fLO/64
   * - cmp_i, cmp_q
     - input delay 4.18 ns max, 2.05 ns min, from clk
     - The comparator's delay at 2 mV of overdrive (3.18 ns at ss_cold, 2.05 ns at ff_hot, comparator
       bench) plus 1 ns allowed for clk to cmp_clk
   * - cmp_clk
     - output delay to the falling edge, so it follows clk within 1 ns
     - Timed as data, because a generated clock on the port crashed OpenROAD's timer
   * - code_i, code_q, search
     - output delay 65 ns
     - Each trial must settle for 65 ns before the next strobe
   * - done
     - output delay of the period less 5 ns
     - Read on a later edge
   * - rst_n
     - 5 ns to the synchroniser's reset pins, no hold check
     - An asynchronous release that the synchroniser resolves

The clean-clone ``.ci/run`` of commit 9c4a160 gave setup slack 0.090 ns (slow corner, cmp_q to
code_q[1]), hold slack 0.174 ns (fast corner) and 0 routing violations. One run on commit f6ee1dd
(``signoff sim signoff/downconverter.toml sar_flow``) gave the same and took 3.1 CPU-minutes. At the slow corner the clk to cmp_clk delay is about 0.71 ns.
