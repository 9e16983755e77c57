"""Plots for the datasheet, drawn from the run folders that signoff leaves."""

import argparse
import dataclasses
import math
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.ticker import FixedLocator, FuncFormatter, NullLocator  # noqa: E402

from .chain_post import measure  # noqa: E402
from .iq import RecordError  # noqa: E402
from .records import NUMBER, TRIAL, read_table  # noqa: E402

MEASURED = re.compile(rf"^\s*(pre_i|pre_q|post_i|post_q)\s*=\s*({NUMBER})(?:\s|$)")
LIMIT_MV = 20
BASEBAND_PERIOD = 256 / 900e6
HALF_STEP_MV = 5


def chain_record(folder, output):
    """Both baseband outputs over the chain bench's record, with the fitted figures."""
    folder = Path(folder)
    table = read_table(folder / "chain.dat", ["time", "vbi", "vbq"])
    figures = measure(folder)
    # the last whole baseband period, which the fit reads
    keep = table["time"] >= table["time"][-1] - BASEBAND_PERIOD * (1 + 1e-6)

    figure, axis = plt.subplots(figsize=(6.4, 3.2), dpi=100)
    axis.plot(table["time"][keep] * 1e9, table["vbi"][keep] * 1e3, label="I  (bbi_p - bbi_n)")
    axis.plot(table["time"][keep] * 1e9, table["vbq"][keep] * 1e3, label="Q  (bbq_p - bbq_n)")
    axis.set_xlabel("time (ns)")
    axis.set_ylabel("differential output (mV)")
    axis.set_title(f"gain {figures.gain_db:.2f} dB, phase error {figures.phase_error_deg:.3f} deg, "
                   f"image rejection {figures.image_rejection_db:.1f} dB", fontsize=9)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8, loc="upper right")
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


@dataclasses.dataclass(frozen=True)
class Trial:
    number: int
    time_ns: float
    code_i: int
    code_q: int
    out_i_mv: float
    out_q_mv: float


@dataclasses.dataclass(frozen=True)
class TrimRecord:
    trials: tuple[Trial, ...]
    untrimmed_mv: tuple[float, float]
    trimmed_mv: tuple[float, float]


def code(path, number, text):
    value = float(text)
    if not (abs(value - round(value)) < 1e-6 and 0 <= round(value) <= 63):
        raise RecordError(f"{path}:{number}: {text} is not a 6-bit code")
    return int(round(value))


def read_trim(path):
    """The trial lines of a trim run.log, with the outputs before the search and after it."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path} is missing")

    trials = []
    measured = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        if line.startswith("trial "):
            match = TRIAL.match(line.strip())
            if not match:
                raise RecordError(f"{path}:{number}: garbled trial line: {line.strip()[:80]}")
            values = [float(match[index]) for index in (2, 5, 6)]
            if not all(math.isfinite(value) for value in values):
                raise RecordError(f"{path}:{number}: a trial value is not finite")
            trials.append(Trial(int(match[1]), values[0], code(path, number, match[3]), code(path, number, match[4]),
                                values[1], values[2]))
        elif match := MEASURED.match(line):
            measured[match[1]] = 1e3 * float(match[2])

    if not trials:
        raise RecordError(f"{path} holds no trial lines")
    if [trial.number for trial in trials] != list(range(1, len(trials) + 1)):
        raise RecordError(f"{path}: the trials are numbered {[trial.number for trial in trials]}, not 1 upwards")
    if absent := [name for name in ("pre_i", "pre_q", "post_i", "post_q") if name not in measured]:
        raise RecordError(f"{path} prints no {', '.join(absent)}")
    if not all(math.isfinite(value) for value in measured.values()):
        raise RecordError(f"{path}: an output before or after the search is not finite")
    return TrimRecord(tuple(trials), (measured["pre_i"], measured["pre_q"]), (measured["post_i"], measured["post_q"]))


def trim_record(folder, output):
    """Both channels' output and DAC code at each decision of the trim search."""
    folder = Path(folder)
    record = read_trim(folder / "run.log")
    count = len(record.trials)
    steps = list(range(count + 2))
    out_i = [record.untrimmed_mv[0]] + [trial.out_i_mv for trial in record.trials] + [record.trimmed_mv[0]]
    out_q = [record.untrimmed_mv[1]] + [trial.out_q_mv for trial in record.trials] + [record.trimmed_mv[1]]
    code_i = [32] + [trial.code_i for trial in record.trials]
    code_q = [32] + [trial.code_q for trial in record.trials]

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.0), dpi=100,
                                         gridspec_kw={"height_ratios": [2, 1]})

    # outputs, linear inside the limit band
    top.axhspan(-LIMIT_MV, LIMIT_MV, color="tab:green", alpha=0.12, label=f"limit, ±{LIMIT_MV} mV")
    for level in (-HALF_STEP_MV, HALF_STEP_MV):
        top.axhline(level, color="0.4", linestyle=":", linewidth=1,
                    label=f"±{HALF_STEP_MV} mV, half a step" if level > 0 else None)
    top.plot(steps, out_i, "o-", markersize=4, label="I  (bbi_p - bbi_n)")
    top.plot(steps, out_q, "s--", markersize=4, label="Q  (bbq_p - bbq_n)")
    top.set_yscale("symlog", linthresh=LIMIT_MV, linscale=1)
    top.yaxis.set_major_locator(FixedLocator([-500, -200, -100, -50, -20, -10, -5, 0, 5, 10, 20, 50, 100, 200, 500]))
    top.yaxis.set_major_formatter(FuncFormatter(lambda value, position: f"{value:g}"))
    top.yaxis.set_minor_locator(NullLocator())
    top.set_ylim(min(-1.5 * LIMIT_MV, 1.5 * min(out_i + out_q)), max(1.5 * LIMIT_MV, 1.5 * max(out_i + out_q)))
    top.set_ylabel("output (mV)")
    top.grid(alpha=0.3)
    top.legend(fontsize=7, loc="best")
    trimmed = max(abs(value) for value in record.trimmed_mv)
    top.set_title(f"trim search at {folder.name}, trimmed offset {trimmed:.2f} mV", fontsize=9)

    # codes
    bottom.step(steps[:-1], code_i, "o-", where="post", markersize=4, label="I")
    bottom.step(steps[:-1], code_q, "s--", where="post", markersize=4, label="Q")
    bottom.set_ylim(0, 63)
    bottom.set_yticks([0, 16, 32, 48, 63])
    bottom.set_ylabel("DAC code")
    bottom.grid(alpha=0.3)
    bottom.legend(fontsize=7, loc="upper right")
    bottom.set_xticks(steps, ["start"] + [str(trial.number) for trial in record.trials] + ["end"])
    bottom.set_xlabel("decision (outputs just before its strobe)")

    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


def read_strobe(path):
    """The trim bench's waveforms around one strobe: time, strobe, cmp, rdy, code and output."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path} is missing")
    rows = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        words = line.split()
        if not words:
            continue
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise RecordError(f"{path}:{number}: garbled line: {line.strip()[:80]}") from None
        # wrdata gives the scale before each vector
        if len(values) != 10 or any(values[index] != values[0] for index in (2, 4, 6, 8)):
            raise RecordError(f"{path}:{number}: expected time and five vectors")
        if not all(math.isfinite(value) for value in values):
            raise RecordError(f"{path}:{number}: a value is not finite")
        rows.append([values[0]] + values[1::2])
    if len(rows) < 20:
        raise RecordError(f"{path} holds {len(rows)} rows, too few for a strobe")
    times = [row[0] for row in rows]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise RecordError(f"{path}: time does not rise")
    return tuple(tuple(column) for column in zip(*rows))


def strobe_record(folder, output):
    """Strobe, comparator decision, rdy and the I code around one strobe of the trim search."""
    folder = Path(folder)
    time, strobe, decision, ready, code_i, out_i = read_strobe(folder / "trim_strobe.txt")
    start = next(t for t, level in zip(time, strobe) if level > max(strobe) / 2)
    time_ns = [1e9 * (t - start) for t in time]

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.0), dpi=100,
                                         gridspec_kw={"height_ratios": [3, 2]})
    top.plot(time_ns, strobe, label="comparator clock (strobe)")
    top.plot(time_ns, decision, label="cmp_i (decision)")
    top.plot(time_ns, ready, "--", label="rdy_i")
    top.set_ylabel("V")
    top.grid(alpha=0.3)
    top.legend(fontsize=7, loc="center right")
    top.set_title(f"one strobe of the trim search at {folder.name}", fontsize=9)

    bottom.step(time_ns, code_i, where="post", color="tab:red", label="code_i")
    bottom.set_ylabel("DAC code I", color="tab:red")
    bottom.grid(alpha=0.3)
    right = bottom.twinx()
    right.plot(time_ns, [1e3 * value for value in out_i], color="0.3", linewidth=1)
    right.set_ylabel("bbi_p - bbi_n (mV)", color="0.3")
    bottom.set_xlabel("time from the strobe (ns)")

    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else list(arguments)

    # the first form took a chain folder and the output alone
    if arguments and arguments[0] not in ("chain", "trim", "strobe", "-h", "--help"):
        arguments = ["chain"] + arguments

    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    for name, text in (("chain", "a chain run folder"), ("trim", "a trim run folder"),
                       ("strobe", "a trim run folder")):
        command = commands.add_parser(name)
        command.add_argument("folder", help=text)
        command.add_argument("output", help="the PNG to write")
    arguments = parser.parse_args(arguments)
    draw = {"chain": chain_record, "trim": trim_record, "strobe": strobe_record}[arguments.command]
    try:
        draw(arguments.folder, arguments.output)
    except RecordError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
