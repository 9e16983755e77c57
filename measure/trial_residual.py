"""Post step of the trim bench: each trial's residual at its strobe, with the LO running."""

import dataclasses
import math
import sys
from pathlib import Path

import numpy as np

from .iq import RecordError, record
from .records import TRIAL, post_step, read_table

LO_PERIOD = 1 / 900e6
SPACING = 20e-9
SETTLED_V = 10e-6


class NotExponential(ValueError):
    """Three averages that do not decay towards a final value as one exponential.

    bound is the larger of the two moves between them, which such a trial is given instead.
    """

    def __init__(self, message, bound):
        super().__init__(message)
        self.bound = bound


@dataclasses.dataclass(frozen=True)
class Trial:
    number: int
    strobe: float
    rdy_i: float
    rdy_q: float


@dataclasses.dataclass(frozen=True)
class Residual:
    number: int
    residual_i: float
    residual_q: float
    bounded: tuple = ()


def period_average(time, value, end, period=LO_PERIOD):
    """Average of value over the whole period that ends at end, from the solver's uneven points."""
    if end - period < time[0] or end > time[-1]:
        raise RecordError(f"the period ending at {end * 1e9:.3f} ns lies outside the record "
                          f"({time[0] * 1e9:.3f} to {time[-1] * 1e9:.3f} ns)")
    inside = (time > end - period) & (time < end)
    points = np.concatenate([[end - period], time[inside], [end]])
    levels = np.interp(points, time, value)
    return float(np.sum(np.diff(points) * (levels[1:] + levels[:-1])) / (2 * period))


def residual_at_end(first, second, third, spacing=SPACING, period=LO_PERIOD, settled=SETTLED_V):
    """Residual at the end of the last averaging period, from three period averages spacing apart.

    The estimate assumes that the output approaches its final value as a single exponential over
    the three averages, so that Aitken's delta-squared gives that value exactly. The averages lag
    their ends by about half a period, so the last one is carried to its end along the same
    exponential. Changes below settled read as a settled output, whose denominator is noise.
    """
    early, late = second - first, third - second
    if max(abs(early), abs(late)) < settled:
        return 0.0
    ratio = late / early if early else math.inf
    if not 0 < ratio < 1:
        raise NotExponential(f"the output moved by {early * 1e3:.4f} mV and then {late * 1e3:.4f} mV",
                             math.copysign(max(abs(early), abs(late)), late))

    final = (first * third - second * second) / (first + third - 2 * second)
    lag = period * math.log(1 / ratio) / spacing
    return (third - final) * lag / math.expm1(lag)


def trial_residual(time, value, strobe, change, spacing=SPACING, period=LO_PERIOD):
    """Residual at the strobe of a trial whose code last changed at change."""
    if strobe - 2 * spacing - period <= change:
        raise RecordError(f"the first average before the strobe at {strobe * 1e9:.3f} ns starts before "
                          f"the code changed at {change * 1e9:.3f} ns")
    averages = [period_average(time, value, strobe - count * spacing, period) for count in (2, 1, 0)]
    return residual_at_end(*averages, spacing=spacing, period=period)


def read_trials(path):
    """Strobe and rdy instants of each trial line in a trim run.log."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path} is missing")
    trials = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        if not line.startswith("trial "):
            continue
        match = TRIAL.match(line.strip())
        if not match or match[7] is None:
            raise RecordError(f"{path}:{number}: garbled trial line: {line.strip()[:80]}")
        strobe, rdy_i, rdy_q = (float(match[index]) * 1e-9 for index in (2, 7, 8))
        if not all(map(math.isfinite, (strobe, rdy_i, rdy_q))) or min(rdy_i, rdy_q) <= 0:
            raise RecordError(f"{path}:{number}: a strobe or rdy time is not a positive number")
        trials.append(Trial(int(match[1]), strobe, strobe + rdy_i, strobe + rdy_q))

    if not trials:
        raise RecordError(f"{path} holds no trial lines")
    if [trial.number for trial in trials] != list(range(1, len(trials) + 1)):
        raise RecordError(f"{path}: the trials are numbered {[trial.number for trial in trials]}, not 1 upwards")
    if any(later.strobe <= earlier.rdy_i or later.strobe <= earlier.rdy_q for earlier, later in zip(trials, trials[1:])):
        raise RecordError(f"{path}: a strobe comes before the previous trial's rdy")
    return trials


def residuals(trials, time, vbi, vbq, release=0.0):
    """Each trial's residual in both channels. The first trial's code has stood since release."""
    time, vbi = record(time, vbi)
    time, vbq = record(time, vbq)
    found = []
    change_i = change_q = release
    for trial in trials:
        estimates = []
        bounded = []
        for name, value, change in (("I", vbi, change_i), ("Q", vbq, change_q)):
            try:
                estimates.append(trial_residual(time, value, trial.strobe, change))
            except NotExponential as error:
                estimates.append(error.bound)
                bounded.append(f"{name} {error}")
        found.append(Residual(trial.number, *estimates, tuple(bounded)))
        change_i, change_q = trial.rdy_i, trial.rdy_q
    return found


def worst_mv(found):
    return 1e3 * max(max(abs(entry.residual_i), abs(entry.residual_q)) for entry in found)


def measure(folder):
    folder = Path(folder)
    trials = read_trials(folder / "run.log")
    table = read_table(folder / "trim_outputs.dat", ["time", "vbi", "vbq"])
    return residuals(trials, table["time"], table["vbi"], table["vbq"])


def report(folder):
    found = measure(folder)
    for entry in found:
        print(f"trial {entry.number} residual at the strobe: I {entry.residual_i * 1e3:.4f} mV, "
              f"Q {entry.residual_q * 1e3:.4f} mV")
        for note in entry.bounded:
            print(f"trial {entry.number} {note}, not one exponential: the larger move is taken")
    print(f"residual_run_mv = {worst_mv(found):.6g}")


def main():
    return post_step(report)


if __name__ == "__main__":
    sys.exit(main())
