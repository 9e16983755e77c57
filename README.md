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
clean-clone run of `.ci/run` on 2026-12-20 (`signoff run signoff/downconverter.toml`): the three
corners of the locked limits (tt; ss at 1.62 V and -40 C with high passives; ff at 1.98 V and 125 C
with low passives), with 8 fixed-seed mismatch samples at each corner where the row asks for them.
Nothing here is extracted yet, and the real-number model is not written yet.

| Row | Limit | Worst | Where | Typical |
|---|---|---|---|---|
| Image rejection of the chain, every corner and sample | at least 30 dB | 39.8 dB | ss_cold, sample 2 | 66.9 dB |
| I/Q phase error | at most 2.5 deg | 0.96 deg | ss_cold, sample 1 | 0.025 deg |
| I/Q gain mismatch | at most 0.3 dB | 0.18 dB | ss_cold, sample 2 | 0.007 dB |
| Conversion gain | at least 18 dB | 19.26 dB | ss_cold, sample 7 | 20.95 dB |
| Supply current, tt | at most 14 mA | 7.50 mA | tt | 7.50 mA |
| Offset after trim, every corner and sample | at most 20 mV | 6.49 mV | ff_hot, sample 1 | 5.02 mV |
| Offset before trim (printed) | none | 56.2 mV | tt, sample 3 | 0.02 mV |
| Start-up from the supply ramp | at most 300 ns | 249 ns | ss_cold, sample 7 | 141 ns |
| Trim time after reset release | at most 640 ns | 531 ns | every run | 531 ns |
| Differential phase margin, LO running or stopped | at least 55 deg | 59.0 deg | ff_hot | 64.4 deg |
| Common-mode phase margin | at least 55 deg | 62.4 deg | ff_hot | 66.0 deg |
| TIA closed-loop bandwidth | at least 7 MHz | 17.6 MHz | ss_cold | 21.2 MHz |
| DAC trial residual 65 ns after a 160 mV step (own row) | at most 3 mV | 2.14 mV | tt | 2.14 mV |
| Half-step when search rises (own row) | -6 to -4 mV | -4.89 mV | ss_cold | -4.98 mV |
| Worst duty-cycle error of the gate phases (own row) | at most 3% | 1.46% | ff_hot | 0.49% |

The noise figure is a stretch row and is missed: 25.9 to 29.4 dB over the corners (29.1 dB at tt), estimated from .noise with the switches
frozen, against 12 dB (see doc/failures/noise_figure.rst). The rows for the model, the trim
logic's own bench and flow, and the extracted core stand in `signoff/pending` with the parts that
are not built yet.

![Baseband outputs at tt](doc/img/chain_tt.png)

The chain bench takes about 4.3 CPU-minutes and the trim bench about 7 at tt on an idle core
(`signoff sim ... --samples 0`, one thread). The whole CI run took 62 minutes (3721 s) on 8 cores, over the
30-minute aim, mostly in the 27 trim runs.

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
