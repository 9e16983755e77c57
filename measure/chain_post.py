"""Post step of the chain bench: I/Q figures of one coherent baseband period."""

import sys
from pathlib import Path

from .iq import fit_tone, iq_figures
from .records import post_step, read_table, read_values


def tones(folder):
    """The fitted I and Q tones of a chain run, and the RF source's open-circuit peak."""
    folder = Path(folder)
    settings = read_values(folder / "run.log", ["bb_freq_hz", "rf_peak_v"])
    table = read_table(folder / "chain.dat", ["time", "vbi", "vbq"])
    frequency = settings["bb_freq_hz"]
    tone_i = fit_tone(table["time"], table["vbi"], frequency)
    tone_q = fit_tone(table["time"], table["vbq"], frequency)
    return tone_i, tone_q, settings["rf_peak_v"]


def measure(folder):
    return iq_figures(*tones(folder))


def report(folder):
    for name, value in vars(measure(folder)).items():
        print(f"{name} = {value:.6g}")


def main():
    return post_step(report)


if __name__ == "__main__":
    sys.exit(main())
