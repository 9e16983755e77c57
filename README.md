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
comparator and bias are schematics (kit transistors with estimated wire loads), and the loop, dac
and noise benches and the model's frozen-switch runs use the schematic mixer. The figures come
from the clean-clone `.ci/run` of commit 9c4a160 of 2026-12-21, whose `make check` ran `signoff
run` on both configurations: the three corners of the locked limits (tt; ss at 1.62 V and -40 C
with high passives; ff at 1.98 V and 125 C with low passives), with 8 fixed-seed mismatch samples
at each corner where the row asks for them. `signoff/downconverter.toml` ended SIGNOFF PASS with
its 26 rows and 3 planted faults, and `signoff/lo_core.toml` SIGNOFF PASS. The transistor figures
equal those of the earlier run on commit c25ab6c, because the circuits have not changed since.

| Row | Limit | Worst | Where | Typical (tt) |
|---|---|---|---|---|
| Image rejection of the chain, every corner | at least 30 dB | 51.3 dB | ff_hot | 53.6 dB |
| Image rejection from the model, every corner | at least 30 dB | 51.4 dB | tt | 51.4 dB |
| Model against the chain's conversion gain, every corner | at most 0.5 dB | 0.084 dB | ss_cold | 0.045 dB |
| Gate I/Q phase error, lo bench in the model run (printed) | none | 0.337 deg | tt | 0.337 deg |
| I/Q phase error, every corner and sample | at most 2.5 deg | 1.91 deg | ss_cold, sample 1 | 0.24 deg |
| I/Q gain mismatch, every corner and sample | at most 0.3 dB | 0.17 dB | ff_hot, sample 1 | 0.005 dB |
| Conversion gain, every corner | at least 18 dB | 19.76 dB | ff_hot | 20.94 dB |
| Supply current, tt | at most 14 mA | 7.59 mA | tt | 7.59 mA |
| Offset after trim, every corner and sample | at most 20 mV | 7.35 mV | ff_hot, sample 1 | 5.03 mV |
| Offset before trim (printed) | none | 83.2 mV | tt, sample 6 | 0.02 mV |
| Start-up from the supply ramp (startup bench) | at most 300 ns | 233.5 ns | ss_cold | 173.0 ns |
| Trim time after reset release | at most 640 ns | 531.3 ns | every corner | 531.3 ns |
| Differential phase margin, LO running or stopped (schematic mixer) | at least 55 deg | 59.0 deg | ff_hot | 64.4 deg |
| Common-mode phase margin, LO running or stopped (schematic mixer) | at least 55 deg | 62.4 deg | ff_hot | 66.0 deg |
| TIA closed-loop bandwidth (schematic mixer) | at least 7 MHz | 17.5 MHz | ss_cold | 21.2 MHz |
| DAC trial residual 65 ns after a 160 mV step (own row, schematic mixer) | at most 3 mV | 2.14 mV | tt | 2.14 mV |
| Half-step when search rises (own row, schematic mixer) | -6 to -4 mV | -4.87 mV | ss_cold | -4.98 mV |
| Average DAC step (own row, schematic mixer) | 9 to 11 mV | 9.89 mV | ff_hot | 9.98 mV |
| Trim-clock edges from release to done (own row) | exactly 8 | 8 | every corner | 8 |
| Worst duty-cycle error of the gate phases (own row) | at most 3% | 1.46% | ss_cold | 0.66% |
| Failed checks of the trim logic's bench around the model | none | 0 of 30267 checks | RTL | |
| Unknown outputs of the trim logic after reset (Icarus) | none | 0 | RTL | |
| Setup and hold slack of the routed trim logic, 5% derate | at least 0 ns | 0.090 and 0.174 ns | slow and fast | |
| Routing violations of the trim logic | none | 0 | routed | |

The model (doc/model.rst) takes its parameters at each corner from the lo bench's gate waveforms,
frozen-switch runs of both channels with the bias block, the comparators' thresholds and one chain
run, and runs trim_sar inside it in Icarus. Its conversion gain follows the chain's to within
0.09 dB and its phase error to within 0.14 degree. The planted bias-mirror slip takes its image
rejection to between -0.87 and 0.13 dB at the three corners. The trim logic's own bench, reset test and flow are in doc/logic.rst, and
the datasheet for an integrator is doc/datasheet.rst.

The four rows that the drawing moves, against the last run with a schematic lo_core (the
clean-clone `.ci/run` of commit 3862bf1, whose lo_core still carried estimated wire loads):

| Row | Limit | Schematic lo_core, worst | Extracted lo_core, worst |
|---|---|---|---|
| I/Q phase error, every corner and sample | at most 2.5 deg | 0.83 deg (ss_cold, sample 5) | 1.91 deg (ss_cold, sample 1) |
| I/Q gain mismatch, every corner and sample | at most 0.3 dB | 0.16 dB (ss_cold, sample 2) | 0.17 dB (ff_hot, sample 1) |
| Conversion gain, every corner | at least 18 dB | 19.62 dB (ff_hot) | 19.76 dB (ff_hot) |
| Image rejection, every corner | at least 30 dB | 55.3 dB (ff_hot) | 51.3 dB (ff_hot) |

The drawing turns the gate phases by 0.34 deg at tt (lo bench, doc/layout.rst), which takes about
5 dB off the nominal image rejection. The mismatch samples are drawn device by device in netlist
order, so a sample of the extracted netlist is not the same draw as the schematic's sample of the
same number. Because one sample reached 1.91 deg, ss_cold was run again
with 40 samples outside CI (doc/montecarlo.rst): every sample meets both rows, but the phase error
spreads with a sigma of 0.75 deg (extracted lo_core) and 0.94 deg (schematic lo_core), so its
mean plus three sigma sits on the 2.5 deg limit at that corner. The spread belongs to the circuit
at ss_cold, not to the drawing.

The noise figure is a stretch row and is missed: 25.9 to 29.4 dB over the corners (29.1 dB at tt),
estimated from .noise with the switches frozen, against 12 dB (see doc/failures/noise_figure.rst).

lo_core has a configuration of its own, `signoff/lo_core.toml`, which ends SIGNOFF PASS: DRC in
KLayout and Magic, LVS, extraction, the planted missing gate via caught by LVS, and the gate I/Q
error of the extracted block at 0.337, 0.150 and 0.175 deg at tt, ss_cold and ff_hot (at most 0.4).
Its figures are lo_core.area_um2 = 16720 and lo_core.wiring_fF = 854.

![lo_core layout](doc/img/lo_core.png)

Two sweeps run outside CI, both made before lo_core was drawn, on the schematic. `make crossings`
runs the short benches and one chain run at each of the 16 crossings of process, temperature,
supply and passives (doc/crossings.rst). Every row holds there except two, which stand in
`signoff/pending` under `crossed_corners`: the conversion gain falls to 16.9 dB at ss, 125 C,
1.62 V with low passives, and the loop bench's trial residual reaches 19.8 mV in one frozen LO state
at ff, -40 C, 1.98 V with high passives, although the trim bench with the LO running trims the
offset to 5.3 mV there. `make montecarlo` runs 50 mismatch samples of the chain and the trim at tt
(doc/montecarlo.rst), and every sample meets every row: phase error 0.73 deg worst, gain mismatch
0.11 dB, image rejection 42.6 dB and trimmed offset 9.8 mV.

![Baseband outputs at tt](doc/img/chain_tt.png)

## CI cost

CI runs on the submitting machine, which may have only 2 cores, with a 120-minute limit, so its
cost is counted in CPU-minutes. The table gives the CPU time (user + sys) of one run of each bench
at tt with `signoff sim signoff/downconverter.toml BENCH --corner tt --samples 0 -j 1`, times the
runs that `make check` makes of it. The first seven benches were run together on the 8-core
machine on 2026-12-21 (commit c25ab6c with the extracted, reduced lo_core); model and sar_flow
were run together, and sar_rtl alone, on the code of commit f6ee1dd. lo_core's own configuration
was timed as one `signoff run signoff/lo_core.toml -j 1`, and the layout as one `make layout`.

| Bench or step | CPU-minutes a run | Runs in `make check` | CPU-minutes |
|---|---|---|---|
| chain | 2.42 | 27 (3 corners, and 8 samples at each) | 65.3 |
| trim | 4.46 | 27 (3 corners, and 8 samples at each) | 120.5 |
| startup | 3.23 | 3 | 9.7 |
| loop | 1.87 | 6 (3 corners, and 3 more for the planted amplifier fault) | 11.2 |
| model (lo, frozen switches, comparators, chain, Icarus) | 2.91 | 6 (3 corners, and 3 more for the planted bias fault) | 17.5 |
| sar_flow (OpenROAD flow and OpenSTA) | 3.08 | 1 | 3.1 |
| sar_rtl | 0.07 | 2 (once, and once for the planted logic fault) | 0.1 |
| noise | 0.14 | 3 | 0.4 |
| lo | 0.20 | 3 | 0.6 |
| dac | 0.12 | 3 | 0.4 |
| `signoff/lo_core.toml` (DRC, LVS, extraction, 3 lo runs, planted fault) | 1.01 | 1 | 1.0 |
| `make layout` (drawing, extraction, reduction) | 0.19 | 1 | 0.2 |
| Total | | | 230.0 |

The comparator bench is not run by `make check`, because no row uses it. The estimate is within the
260 CPU-minute budget for the model and the flow. Most of a model run is its chain run, which
the model bench makes exactly as the chain bench does, so the comparison needs no check of a
looser solver. Simulating Magic's extraction as it stands, with every finger and dummy, would
about double the chain, trim and start-up runs, which is why the benches simulate the reduced
netlist (doc/layout.rst, doc/accuracy.rst). The clean-clone `.ci/run` of commit 9c4a160 took
214.7 CPU-minutes (user + sys of the whole run) and 1962 s of wall time on 8 cores. A 2-core
machine would need about 110 to 115 minutes, at the edge of CI's 120-minute limit. The chain and trim settings and
their accuracy are in doc/accuracy.rst.

## Use

| Command | What it does |
|---|---|
| `make demo` | One run of the whole chain at the typical corner, printing its figures (about 2 minutes) |
| `make sar` | The trim logic's self-checking bench around the model and its reset test, in Icarus (a few seconds) |
| `make flow` | The trim logic through the OpenROAD flow on sky130hd and OpenSTA at the slow and fast corners (about 4 minutes) |
| `make layout` | Draws lo_core with Magic (`build/gds/lo_core.gds`), extracts it with `signoff extract` and merges its parallel fingers for simulation (`build/extracted/lo_core.reduced.spice`) |
| `make picture` | Redraws `doc/img/lo_core.png` from the built GDS with KLayout (needs `$PYTHON_EXE` with the klayout module) |
| `make check` | Builds everything from source, runs the Python tests, runs `signoff run` on each configuration in `signoff/`, and prints `signoff/pending` |
| `make crossings` | Outside CI: the short benches and one chain run at each of the 16 crossings of process, temperature, supply and passives, then the table in `doc/crossings.rst` (about 130 CPU-minutes on the schematic core) |
| `make montecarlo` | Outside CI: 50 mismatch samples of the chain and the trim at tt, then the table in `doc/montecarlo.rst` (about 350 CPU-minutes on the schematic core) |

`make check` is the project's test command, and `.ci/run` calls it after installing what it needs.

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
| `benches/` | ngspice decks, one per bench that signoff runs |
| `measure/` | Python measurements used by the benches' post steps, and the tables of the sweeps |
| `signoff/` | The configurations (the whole downconverter, and lo_core's drawing), the copy of the locked limits, and the pending list |
| `sweeps/` | Configurations run outside CI: the crossed corners and the Monte Carlo run |
| `tests/` | Python tests, with planted faults in `tests/faults/` |
| `doc/` | Datasheet, design review, the model, the trim logic, layout, crossings, Monte Carlo, solver accuracy and notes on design failures |
