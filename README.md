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

All figures below come from the schematic (kit transistors with estimated wire loads), from one
clean-clone run of `.ci/run` on 2026-12-21 (`signoff run signoff/downconverter.toml`): the three
corners of the locked limits (tt; ss at 1.62 V and -40 C with high passives; ff at 1.98 V and 125 C
with low passives), with 8 fixed-seed mismatch samples at each corner where the row asks for them.
Nothing here is extracted yet, and the real-number model is not written yet.

| Row | Limit | Worst | Where | Typical (tt) |
|---|---|---|---|---|
| Image rejection of the chain, every corner | at least 30 dB | 55.3 dB | ff_hot | 58.2 dB |
| I/Q phase error, every corner and sample | at most 2.5 deg | 0.83 deg | ss_cold, sample 5 | 0.14 deg |
| I/Q gain mismatch, every corner and sample | at most 0.3 dB | 0.16 dB | ss_cold, sample 2 | 0.005 dB |
| Conversion gain, every corner | at least 18 dB | 19.62 dB | ff_hot | 20.95 dB |
| Supply current, tt | at most 14 mA | 7.49 mA | tt | 7.49 mA |
| Offset after trim, every corner and sample | at most 20 mV | 7.47 mV | ss_cold, sample 7 | 5.06 mV |
| Offset before trim (printed) | none | 56.3 mV | tt, sample 3 | 0.02 mV |
| Start-up from the supply ramp (startup bench) | at most 300 ns | 233.5 ns | ss_cold | 172.9 ns |
| Trim time after reset release | at most 640 ns | 531.3 ns | every corner | 531.3 ns |
| Differential phase margin, LO running or stopped | at least 55 deg | 59.0 deg | ff_hot | 64.4 deg |
| Common-mode phase margin, LO running or stopped | at least 55 deg | 62.4 deg | ff_hot | 66.0 deg |
| TIA closed-loop bandwidth | at least 7 MHz | 17.5 MHz | ss_cold | 21.2 MHz |
| DAC trial residual 65 ns after a 160 mV step (own row) | at most 3 mV | 2.14 mV | tt | 2.14 mV |
| Half-step when search rises (own row) | -6 to -4 mV | -4.87 mV | ss_cold | -4.98 mV |
| Average DAC step (own row) | 9 to 11 mV | 9.89 mV | ff_hot | 9.98 mV |
| Trim-clock edges from release to done (own row) | exactly 8 | 8 | every corner | 8 |
| Worst duty-cycle error of the gate phases (own row) | at most 3% | 1.48% | ff_hot | 0.49% |

The noise figure is a stretch row and is missed: 25.9 to 29.4 dB over the corners (29.1 dB at tt),
estimated from .noise with the switches frozen, against 12 dB (see doc/failures/noise_figure.rst).
The rows for the model, the trim logic's own bench and flow, and the extracted core stand in
`signoff/pending` with the parts that are not built yet.

Two sweeps run outside CI. `make crossings` runs the short benches and one chain run at each of the
16 crossings of process, temperature, supply and passives (doc/crossings.rst, schematic). Every row holds
there except two, which stand in `signoff/pending` under `crossed_corners`: the conversion gain
falls to 16.9 dB at ss, 125 C, 1.62 V with low passives, and the loop bench's trial residual reaches
19.8 mV in one frozen LO state at ff, -40 C, 1.98 V with high passives, although the trim bench
with the LO running trims the offset to 5.3 mV there. `make montecarlo` runs 50 mismatch samples of the
chain and the trim at tt (doc/montecarlo.rst, schematic), and every sample meets every row: phase error
0.73 deg worst, gain mismatch 0.11 dB, image rejection 42.6 dB and trimmed offset 9.8 mV.

![Baseband outputs at tt](doc/img/chain_tt.png)

## CI cost

CI runs on the submitting machine, which may have only 2 cores, with a 120-minute limit, so its
cost is counted in CPU-minutes. The table gives the CPU time (user + sys) of one run of each bench
at tt with `signoff sim signoff/downconverter.toml BENCH --corner tt --samples 0 -j 1`, times the
runs that `make check` makes of it. Chain, trim, startup and loop were measured together, five runs
on the 8-core machine, and the three short benches while more runs shared it.

| Bench | CPU-minutes a run | Runs in `make check` | CPU-minutes |
|---|---|---|---|
| chain | 2.40 | 27 (3 corners, and 8 samples at each) | 64.8 |
| trim | 4.53 | 27 (3 corners, and 8 samples at each) | 122.2 |
| startup | 3.20 | 3 | 9.6 |
| loop | 1.92 | 6 (3 corners, and 3 more for the planted fault) | 11.5 |
| noise | 0.19 | 3 | 0.6 |
| lo | 0.19 | 3 | 0.6 |
| dac | 0.11 | 3 | 0.3 |
| Total | | | 209.6 |

The comparator bench is not run by `make check`, because no row uses it. The estimate is within the
220 CPU-minute budget but above the 180 that we aim at. The clean-clone `.ci/run` of 2026-12-21
took 211 CPU-minutes (user + sys of the whole run) and 30 minutes (1812 s) of wall time on
8 cores, so a 2-core machine should finish in about 110 minutes, close to CI's limit. The chain and
trim settings and their accuracy are in doc/accuracy.rst.

## Use

| Command | What it does |
|---|---|
| `make demo` | One run of the whole chain at the typical corner, printing its figures (about 2.5 minutes) |
| `make check` | Builds everything from source, runs the Python tests, runs `signoff run` on each configuration in `signoff/`, and prints `signoff/pending` |
| `make crossings` | Outside CI: the short benches and one chain run at each of the 16 crossings of process, temperature, supply and passives, then the table in `doc/crossings.rst` (about 130 CPU-minutes) |
| `make montecarlo` | Outside CI: 50 mismatch samples of the chain and the trim at tt, then the table in `doc/montecarlo.rst` (about 350 CPU-minutes) |

`make check` is the project's test command, and `.ci/run` calls it after installing what it needs.

## Tools

| Tool | Use |
|---|---|
| `signoff` | The project's sign-off. It runs the benches at every corner and mismatch sample and holds each figure to the locked limits. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending` |
| ngspice 45 | Every circuit bench, with d_cosim for the trim logic |
| Icarus Verilog | Compiles the trim logic for d_cosim |
| SKY130 (`$PDK_ROOT/sky130A`) | Device models |
| Python 3 with numpy, pytest and matplotlib | Measurements, tests and plots (`requirements.txt`) |

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | One SPICE subcircuit per block, and the top level `downconverter.spice` |
| `rtl/` | The trim search in SystemVerilog and its d_cosim wrapper |
| `benches/` | ngspice decks, one per bench that signoff runs |
| `measure/` | Python measurements used by the benches' post steps, and the tables of the sweeps |
| `signoff/` | The configuration, the copy of the locked limits, and the pending list |
| `sweeps/` | Configurations run outside CI: the crossed corners and the Monte Carlo run |
| `tests/` | Python tests, with planted faults in `tests/faults/` |
| `doc/` | Design review, datasheet, crossings, Monte Carlo, solver accuracy and notes on design failures |
