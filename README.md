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

RESULTS_TABLE

## Use

| Command | What it does |
|---|---|
| `make demo` | Simulates the whole chain at the typical corner and prints its figures |
| `make check` | Builds everything from source, runs the Python tests, runs `signoff run` on each configuration in `signoff/`, and prints `signoff/pending` |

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
| `measure/` | Python measurements used by the benches' post steps |
| `signoff/` | The configuration, the copy of the locked limits, and the pending list |
| `tests/` | Python tests, with planted faults in `tests/faults/` |
| `doc/` | Design review, datasheet and notes on design failures |
