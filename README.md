# balanced-iq

balanced-iq is a 900 MHz zero-IF quadrature downconverter, delivered as hard IP in SKY130 for the
sub-GHz radio of a sensor-node chip. One differential LO drives a two-stage RC polyphase network,
whose four quadrature phases are squared by self-biased limiters into 50% signals for two
double-balanced passive NMOS mixers. The mixers share one RF port and feed their currents into two
fully differential transimpedance amplifiers (TIAs). At start-up a successive-approximation search
sets a 6-bit current DAC at each TIA input from the sign of its output, so the DC offset of both
channels is removed before reception starts.

```
 lo_p/lo_n --> polyphase --4 phases--> limiter x4 --> mixer I --> tia I --> bbi_p/bbi_n
                                              '-----> mixer Q --> tia Q --> bbq_p/bbq_n
 rf_p/rf_n ----------------------------------------------'  ^          |
                                            trim_dac I/Q ---'          v comparator I/Q
           bias (iref) --> tia, trim_dac          trim_sar (logic) <----'  clk = fLO/64
 '------------------ lo_core ---------------------'
```

## Results

lo_core (the polyphase network, the limiters and the mixer switches) is simulated from its
extracted layout, with parallel fingers merged (doc/layout.rst, doc/accuracy.rst). tia, trim_dac,
comparator and bias are schematics (kit transistors with estimated wire loads), and the loop,
settle, dac and noise benches and the model's frozen-switch runs use the schematic mixer. The
figures come from the clean-clone `.ci/run` of commit 0b24c1f of 2026-12-21, pinned to two cores,
whose `make check` ran `signoff run` on both configurations: the three corners of the locked
limits (tt; ss at 1.62 V and -40 C with high passives; ff at 1.98 V and 125 C with low passives),
with 8 fixed-seed mismatch samples at each corner where the row asks for them.
`signoff/downconverter.toml` ended SIGNOFF PASS with its 36 rows and 3 planted faults, and
`signoff/lo_core.toml` SIGNOFF PASS.

| Row | Limit | Worst | Where | Typical (tt) |
|---|---|---|---|---|
| Image rejection of the chain, every corner | at least 30 dB | 53.2 dB | ss_cold | 54.1 dB |
| Image rejection of the chain with mismatch (printed, no row) | none | 36.1 dB | ss_cold, sample 1 | |
| Image rejection from the model, every corner | at least 30 dB | 51.4 dB | tt | 51.4 dB |
| Image rejection from the model without its chain run (own row) | at least 30 dB | 51.4 dB | tt | 51.4 dB |
| Model against the chain's conversion gain, every corner | at most 0.5 dB | 0.073 dB | ss_cold | 0.047 dB |
| Gate I/Q phase error, lo bench in the model run (printed) | none | 0.337 deg | tt | 0.337 deg |
| I/Q phase error, every corner and sample | at most 2.5 deg | 1.44 deg | ss_cold, sample 1 | 0.23 deg |
| I/Q gain mismatch, every corner and sample | at most 0.3 dB | 0.21 dB | ff_hot, sample 1 | 0.004 dB |
| Conversion gain, every corner | at least 18 dB | 19.48 dB | ff_hot | 20.94 dB |
| Supply current, tt | at most 14 mA | 11.52 mA | tt | 11.52 mA |
| Supply of both amplifiers with the bias block (own row) | at most 7.0 mA | 6.71 mA | tt | 6.71 mA |
| Supply of the LO path (own row) | at most 5.0 mA | 4.18 mA | tt | 4.18 mA |
| Supply of the trim DACs, comparators and the rest (own row) | at most 1.5 mA | 0.62 mA | tt | 0.62 mA |
| Offset after trim, every corner and sample | at most 20 mV | 6.24 mV | ff_hot, sample 5 | 5.03 mV |
| Offset before trim (printed) | none | 88.9 mV | tt, sample 7 | 0.02 mV |
| Start-up from the supply ramp, reference ramping with vdd (startup bench) | at most 300 ns | 263.9 ns | ss_cold | 209.8 ns |
| Trim time after reset release, released just after a rising edge | at most 640 ns | 604.2 ns | every corner | 604.2 ns |
| Differential phase margin, LO running or stopped, comparators as load (schematic mixer) | at least 55 deg | 61.2 deg | ff_hot | 67.8 deg |
| Common-mode phase margin, LO running or stopped, comparators as load (schematic mixer) | at least 55 deg | 61.8 deg | ff_hot | 62.1 deg |
| Gain margin of both loops (own row, printed) | none | 7.9 dB | ss_cold | 9.1 dB |
| TIA closed-loop bandwidth from the RF source, both channels driven alike, switches frozen (schematic mixer). With the LO running it is lower, because each amplifier's input also sees the other channel's input through the switches, and no bench measures it there | at least 7 MHz | 17.2 MHz | ss_cold | 21.0 MHz |
| DAC trial residual 65 ns after a 160 mV step, every frozen LO state (own row, settle bench, schematic mixer) | at most 3 mV | 2.30 mV | tt | 2.30 mV |
| Trial residual at the strobe with the LO running (own row, printed) | none | 0.46 mV | ss_cold | 0.33 mV |
| Half-step when search rises (own row, schematic mixer) | -6 to -4 mV | -4.82 mV | ff_hot | -4.97 mV |
| Average DAC step (own row, schematic mixer) | 9 to 11 mV | 9.61 mV | ff_hot | 9.96 mV |
| Trim-clock edges from release to done (own row) | exactly 8 | 8 | every corner | 8 |
| Worst duty-cycle error of the gate phases (own row) | at most 3% | 1.46% | ss_cold | 0.66% |
| Double-sideband noise figure (stretch, estimate) | at most 12 dB | 20.1 dB | ff_hot | 18.3 dB |
| Failed checks of the trim logic's bench around the model | none | 0 of 80240 checks | RTL | |
| Unknown outputs of the trim logic after reset (Icarus) | none | 0 | RTL | |
| Setup and hold slack of the routed trim logic, 5% derate, four corners | at least 0 ns | 0.027 and 0.159 ns | slow-hot and fast-cold | |
| Routing violations of the trim logic | none | 0 | routed | |

Each trim decision now reaches the DAC when its comparator raises rdy, 2.1 to 5.1 ns after the
strobe in the trim runs (the latest at an LSB decision of 1 mV, which no trial follows), so the
codes stand still while the comparator regenerates
(doc/img/trim_strobe.png, doc/logic.rst). done and search move at the falling edge after the last
decision. The trim bench checks at every strobe that neither code moved before its rdy. In the
earlier run of commit 9c4a160, the Q search at ff_hot sample 1 dropped bit 1 at about -2 mV and
ended at 7.35 mV; with the rdy logic the same sample kept code 34 and ended at 2.28 mV (run of
3e8646a). With the reworked amplifier the worst trimmed offset is 6.24 mV at ff_hot sample 5.

The settle bench steps the DAC in all four frozen LO states with the maximum load, and once in
(ip, qp) with none. The crosswise states (ip, qn) and (in, qp) set settle_mv, and the other two
settle to about 0.02 mV at tt. The trim bench also prints `trim.residual_run_mv`, the worst residual
of a trial at its strobe with the LO running, estimated from LO-period averages (own row
`trial_residual_running`, printed, no limit). In the CI run it reads 0.33 mV at tt, 0.46 mV at
ss_cold and 0.32 mV at ff_hot. The row reads the corners without mismatch; the trim runs of the
mismatch samples print up to 1.32 mV (ff_hot sample 5) in their post step logs (doc/accuracy.rst).

The model (doc/model.rst) takes its parameters at each corner from the lo bench's gate waveforms,
frozen-switch runs of both channels with the bias block, the comparators' thresholds, delays and
regeneration and one chain run, and runs trim_sar inside it in Icarus, with a decision aperture
in each comparator. Its conversion gain follows the chain's to within 0.08 dB. The planted
bias-mirror slip is caught by the model without its chain run (bench `model_ir`). The trim logic's own bench,
reset test, metastability estimate and flow are in doc/logic.rst, and the datasheet for an
integrator is doc/datasheet.rst.

The nominal phase error of the chain moves by several hundredths of a degree with any change to
the netlist or the solver's settings (doc/accuracy.rst), and near 0.2 degree that moves the
nominal image rejection by a few dB: it reads 54.1 dB at tt here, against 55.8 dB in the run of
commit 3e8646a. Mismatch sets the worst case. At ss_cold the phase error spreads with a sigma of
0.75 deg over 40 samples outside CI (doc/montecarlo.rst), so its mean plus three sigma sits on the
2.5 deg limit at that corner.

### Amplifier, noise and supply

The amplifiers were reworked for noise. Each input pair is now 2 mm of pfet_01v8_lvt a side on a
1.8 mA tail, in weak inversion at the 0.55 V input common mode, where its sources sit 0.14 V
(ff_hot) to 0.53 V (ss_cold) above the gates, so the pair keeps its gm at ss_cold. The folded
cascode's NMOS sinks carry 1 mA each over about 150 ohm of res_high_po, and their cascodes take
their gate from a second sink replica through a shift resistor, so that the fold nodes follow the
sinks' headroom over corners (doc/failures/tia_low_noise_rework.rst). The noise figure stays a
missed stretch row. It is an estimate from .noise with the switches frozen, and the noise bench's
post step prints the devices that dominate the I output's noise at 2 MHz in the state (ip, qp).
The figures below are single `signoff sim` runs of the noise bench on commit 0b24c1f (schematic),
against the clean-clone CI run of 3e8646a before the rework.

| Corner | Before | Now | Largest shares of the output noise now |
|---|---|---|---|
| tt | 29.1 dB | 18.3 dB | input pair 25%, sinks 15%, trim devices 11% |
| ss_cold | 25.9 dB | 15.3 dB | input pair 23%, sinks 18%, trim devices 11%, switches 11% |
| ff_hot | 29.4 dB | 20.1 dB | input pair 22%, cascodes 18%, sinks 11%, trim devices 9% |

12 dB is out of reach within the amplifiers' share of the supply, by the analysis and the three
recorded attempts in doc/failures/noise_figure.rst. With ideal amplifiers the bench reads 9.0 dB
(switches, DAC sinks and Rf), so 12 dB leaves each amplifier about 1.0 nV/rtHz. The kit's low-Vt
PMOS reaches a gm/Id of about 14 to 17 at these currents, and at 0.55 V of input common mode an
NMOS or native input pair has no room for its tail at the corners.

The supply bench splits the supply current into three groups with the LO running (the trim done,
codes at mid-scale, comparators idle). Its rows hold the shares at tt. Before the rework it was
run on commit a70939f with the bench added, and now on 0b24c1f (lo_core extracted, the other blocks
schematic):

| Group | Share at tt | Before, tt | Now, tt | Now, ss_cold | Now, ff_hot |
|---|---|---|---|---|---|
| Both amplifiers with the bias block | at most 7.0 mA | 2.79 mA | 6.71 mA | 4.52 mA | 10.11 mA |
| LO path (polyphase, limiters, switch gates) | at most 5.0 mA | 4.18 mA | 4.18 mA | 2.64 mA | 6.48 mA |
| Trim DACs, comparators and the rest | at most 1.5 mA | 0.62 mA | 0.62 mA | 0.56 mA | 0.70 mA |
| Total | at most 14 mA (the specification's row) | 7.59 mA | 11.51 mA | 7.71 mA | 17.29 mA |

The shares are set at tt, as the specification's supply row is. The amplifiers' bias follows a
constant-gm reference, so their current rises by half at ff_hot.

lo_core has a configuration of its own, `signoff/lo_core.toml`, which ends SIGNOFF PASS: DRC in
KLayout and Magic, LVS, extraction, the planted missing gate via caught by LVS, and the gate I/Q
error of the extracted block at 0.337, 0.150 and 0.175 deg at tt, ss_cold and ff_hot (at most 0.4).
Its figures are lo_core.area_um2 = 16720 and lo_core.wiring_fF = 854.

![lo_core layout](doc/img/lo_core.png)

Two sweeps run outside CI, both made before lo_core was drawn, on the schematic, and not run
again since. `make crossings`
runs the short benches and one chain run at each of the 16 crossings of process, temperature,
supply and passives (doc/crossings.rst). Every row holds there except two, which stand in
`signoff/pending` under `crossed_corners`: the conversion gain falls to 16.9 dB at ss, 125 C,
1.62 V with low passives, and the trial residual (then in the loop bench) reaches 19.8 mV in one frozen LO state
at ff, -40 C, 1.98 V with high passives, although the trim bench with the LO running trims the
offset to 5.3 mV there. `make montecarlo` runs 50 mismatch samples of the chain and the trim at tt
(doc/montecarlo.rst), and every sample meets every row: phase error 0.73 deg worst, gain mismatch
0.11 dB, image rejection 42.6 dB and trimmed offset 9.8 mV.

Two shorter sweeps read the amplifier's frozen-switch benches (loop, settle, dac and noise) alone.
`make crossings-short` runs them at the 16 crossings with today's switches (doc/crossings.rst), and
`make switches` with the low-Vt 90 um candidate at the locked corners and the crossings
(doc/switches.rst). With the reworked amplifier (runs on commit 0b24c1f) every phase margin holds
57.5 degrees at least, common mode and differential, LO running and stopped, with either set of
switches, and the gain margin is at least 7.6 dB. The trial residual still misses 3 mV at five
crossings with today's switches (20.5 mV worst, at ff, -40 C, 1.98 V, high passives), and with the
candidate at 12 of its 19 corners, tt (7.2 mV) and ss_cold (10.9 mV) among them. Both stand in
`signoff/pending` (`crossed_corners`, `switch_option_lvt90`).

![Baseband outputs at tt](doc/img/chain_tt.png)

## CI cost

CI runs on the submitting machine, which may have only 2 cores, with a 120-minute limit, so its
cost is counted in CPU-minutes. The clean-clone `.ci/run` of commit eb23640 on 2026-12-22, pinned
to two cores (`taskset -c 0,1 bash .ci/run` with an empty HOME and ../shared beside it), took 61.2
CPU-minutes (user + sys of the whole run) and 30.9 minutes of wall time (1850 s for `make check`),
against a budget of 190 CPU-minutes and 105 minutes. It ran the same benches as the run of
0b24c1f above, and the conversion gain, gain mismatch and bandwidth that were compared match that
run's. The run of 0b24c1f, on another host, took 147.7 CPU-minutes and 74.6 minutes (4474 s). Most
of the difference is the host: one chain run at tt took 1.69 CPU-minutes on the earlier host (with
other runs beside it) and 0.65 on this one, so CPU-minutes are compared only between runs on one
host.

The ledger gives the CPU time (user + sys) of one run of each bench at tt with
`signoff sim signoff/downconverter.toml BENCH --corner tt --samples 0 -j 1`, times the runs that
`make check` makes of it, faults included. Each was run on commit eb23640 on 2026-12-22 in a clean
clone, on the host of that CI run, two at a time on cores 2 and 3 (`taskset`) with nothing else
running. sar_flow was timed as one `bash flow/sar_flow.sh`, lo_core's configuration as one
`signoff run signoff/lo_core.toml -j 1`, and the layout as one `make layout`. Its total of 71.1
CPU-minutes reads above the 61.2 that the two-core run measured, so the ledger is a guide and the
CI run is the measure. The last column gives the earlier ledger's time a run, taken on the earlier
host (commit 385f8fc, with lo_core and the layout from 3e8646a).

| Bench or step | CPU-minutes a run | Runs in `make check` | CPU-minutes | Earlier ledger, a run |
|---|---|---|---|---|
| chain | 0.65 | 27 (3 corners, and 8 samples at each) | 17.5 | 1.69 |
| supply | 0.13 | 1 (its rows are at tt only) | 0.1 | 0.36 |
| trim | 1.38 | 27 (3 corners, and 8 samples at each) | 37.2 | 3.96 |
| startup | 0.84 | 3 | 2.5 | 2.86 |
| loop (AC only) | 0.57 | 6 (3 corners, and 3 more for the planted amplifier fault) | 3.4 | 1.39 |
| settle | 0.08 | 3 | 0.2 | 0.20 |
| model (lo, frozen switches, comparators, regeneration, chain, Icarus) | 1.23 | 3 | 3.7 | 2.71 |
| model_ir (the model without its chain run) | 0.55 | 6 (3 corners, and 3 more for the planted bias fault) | 3.3 | 1.26 |
| sar_flow (OpenROAD flow and OpenSTA at four corners) | 1.85 | 1 | 1.8 | 3.93 |
| sar_rtl | 0.08 | 2 (once, and once for the planted logic fault) | 0.2 | 0.14 |
| noise | 0.06 | 3 | 0.2 | 0.12 |
| lo | 0.11 | 3 | 0.3 | 0.24 |
| dac | 0.04 | 3 | 0.1 | 0.07 |
| `signoff/lo_core.toml` (DRC, LVS, extraction, 3 lo runs, planted fault) | 0.47 | 1 | 0.5 | 1.01 |
| `make layout` (drawing, extraction, reduction) | 0.06 | 1 | 0.1 | 0.16 |
| Total | | | 71.1 | |

The comparator and regeneration benches are not run by `make check`, because no row uses them.
Faults rerun only short benches now: the amplifier fault the AC loop bench, the bias fault the
model without its chain run, and the logic fault the RTL bench. The trim runs are more than half
of the cost, and their cost is set by the devices evaluated at each LO edge (doc/accuracy.rst);
the next changes to the amplifier and the LO path add devices to every one of them. Simulating
Magic's extraction as it stands, with every finger and dummy, would about double the chain, trim
and start-up runs, which is why the benches simulate the reduced netlist (doc/layout.rst,
doc/accuracy.rst). The chain and trim settings and their accuracy are in doc/accuracy.rst.

## Use

| Command | What it does |
|---|---|
| `make demo` | One run of the whole chain at the typical corner, printing its figures (about 2 minutes) |
| `make sar` | The trim logic's self-checking bench around the model and its reset test, in Icarus (a few seconds) |
| `make flow` | The trim logic through the OpenROAD flow on sky130hd and OpenSTA at the slow, fast, slow-hot and fast-cold corners (about 3 minutes) |
| `make layout` | Draws lo_core with Magic (`build/gds/lo_core.gds`), extracts it with `signoff extract` and merges its parallel fingers for simulation (`build/extracted/lo_core.reduced.spice`) |
| `make picture` | Redraws `doc/img/lo_core.png` from the built GDS with KLayout (needs `$PYTHON_EXE` with the klayout module) |
| `make check` | Builds everything from source, runs the Python tests, runs `signoff run` on each configuration in `signoff/`, and prints `signoff/pending` |
| `make crossings` | Outside CI: the short benches and one chain run at each of the 16 crossings of process, temperature, supply and passives, then the table in `doc/crossings.rst` (about 130 CPU-minutes on the schematic core) |
| `make crossings-short` | Outside CI: the frozen-switch benches (loop, settle, dac and noise) alone at the 16 crossings, then their own table in `doc/crossings.rst` (35 CPU-minutes, 17 minutes on two cores) |
| `make switches` | Outside CI: the same four benches with the low-Vt 90 um candidate switches (`sweeps/mixer_lvt90.spice`) at the three locked corners and the 16 crossings, then the table in `doc/switches.rst` (41 CPU-minutes, 21 minutes on two cores) |
| `make montecarlo` | Outside CI: 50 mismatch samples of the chain and the trim at tt, then the table in `doc/montecarlo.rst` (about 350 CPU-minutes on the schematic core) |

`make check` is the project's test command, and `.ci/run` calls it after installing what it needs.
The sweeps outside CI take every core present, or as many as `JOBS` gives (`make switches JOBS=2`).
The costs above were measured with `JOBS=2` on commit a70939f on 2026-12-21, beside other work on
the machine.

## Tools

| Tool | Use |
|---|---|
| `signoff` | The project's sign-off. It runs the benches at every corner and mismatch sample and holds each figure to the locked limits. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending` |
| ngspice 45 | Every circuit bench, with d_cosim for the trim logic |
| Magic 8.3 | Draws lo_core from the kit's device generators (`layout/lo_core.tcl`); signoff also runs it for DRC, extraction and LVS, with netgen |
| KLayout's Python module | The layout figure (`layout/picture.py`, outside CI) |
| Icarus Verilog | Compiles the trim logic for d_cosim, and runs the real-number model and the trim logic's own bench |
| OpenROAD-flow-scripts (`$FLOW_HOME`), with Yosys, OpenROAD and KLayout | Synthesis, place and route of the trim logic on sky130hd, and OpenSTA on the result |
| SKY130 (`$PDK_ROOT/sky130A`) | Device models, Magic's device generators and the DRC and LVS rules |
| Python 3 with numpy, pytest and matplotlib | Measurements, tests and plots (`requirements.txt`) |

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | One SPICE subcircuit per block, and the top level `downconverter.spice` |
| `layout/` | The Magic script that draws lo_core, the netlist reduction for simulation, and the layout figure's script |
| `rtl/` | The trim search in SystemVerilog and its d_cosim wrapper, and in `rtl/bench/` its self-checking bench and reset test |
| `model/` | The real-number model, its bench, the decks of its block runs, the fit and the command that runs them |
| `flow/` | The OpenROAD flow's configuration, constraints and STA script for the trim logic |
| `benches/` | ngspice decks, one per bench that signoff runs, and the model of the amplifier's output that the comparator benches include (`tia_output.spice`) |
| `measure/` | Python measurements used by the benches' post steps, and the tables of the sweeps |
| `signoff/` | The configurations (the whole downconverter, and lo_core's drawing), the copy of the locked limits, and the pending list |
| `sweeps/` | Configurations run outside CI (the crossed corners, the frozen-switch benches alone, the candidate switches and the Monte Carlo run), and the candidate mixer |
| `tests/` | Python tests, with planted faults in `tests/faults/` |
| `doc/` | Datasheet, design review, the model, the trim logic, layout, crossings, Monte Carlo, solver accuracy and notes on design failures |
