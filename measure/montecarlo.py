"""Mean, sigma and worst sample of each mismatch row of a signoff run, tabulated into doc/montecarlo.rst."""

import argparse
import dataclasses
import datetime
import math
import re
import shlex
import sys
from pathlib import Path

import numpy as np

from .iq import RecordError
from .records import read_signoff_values, read_toml

CONFIG = Path("sweeps/montecarlo.toml")
DOC = Path("doc/montecarlo.rst")
START = ".. montecarlo table: start"
END = ".. montecarlo table: end"
WHERE = re.compile(r"^(\S+) sample (\d+)$")
COLUMNS = ["Row", "Limit", "Samples", "Mean", "Sigma", "Worst", "3 sigma", "Verdict"]


@dataclasses.dataclass(frozen=True)
class Row:
    name: str
    figure: str
    unit: str
    samples: int
    minimum: float | None
    maximum: float | None


@dataclasses.dataclass
class Summary:
    row: Row
    count: int
    mean: float | None = None
    sigma: float | None = None
    worst: float | None = None
    worst_sample: int | None = None
    three_sigma: tuple[float, ...] = ()
    three_sigma_side: str = ""
    worst_met: bool | None = None
    three_sigma_met: bool | None = None
    problem: str = ""


def read_rows(path):
    """The rows of a configuration that ask for mismatch samples, and its corner names."""
    path = Path(path)
    config = read_toml(path)

    corners = {corner["name"] for corner in config.get("corner", [])}
    rows = []
    for spec in config.get("spec", []):
        if "samples" not in spec:
            continue
        try:
            rows.append(Row(
                name=spec["name"],
                figure=spec["figure"],
                unit=spec.get("unit", ""),
                samples=int(spec["samples"]),
                minimum=spec.get("min"),
                maximum=spec.get("max"),
            ))
        except (KeyError, TypeError, ValueError) as error:
            raise RecordError(f"{path}: a row with samples is incomplete: {error}") from None
    if not rows:
        raise RecordError(f"{path} has no row with samples")
    return rows, corners


def samples_of(row, entries, corners):
    """Sample number to value for one row; a nominal entry or a repeated sample is garbled."""
    values = {}
    for entry in entries:
        match = WHERE.match(entry["where"])
        if not match or match[1] not in corners:
            raise RecordError(f"{row.name}: '{entry['where']}' is not a sample of a configured corner")
        sample = int(match[2])
        if sample in values:
            raise RecordError(f"{row.name}: sample {sample} has more than one value")
        if not math.isfinite(entry["value"]):
            raise RecordError(f"{row.name}: sample {sample} is not finite")
        values[sample] = entry["value"]
    return values


def margin(row, value):
    """Distance inside the nearer limit; negative beyond it."""
    margins = []
    if row.maximum is not None:
        margins.append(row.maximum - value)
    if row.minimum is not None:
        margins.append(value - row.minimum)
    return min(margins)


def summarize(row, values):
    summary = Summary(row=row, count=len(values))
    if not values:
        summary.problem = f"no values, {row.samples} asked for"
        return summary

    # statistics of whatever came back
    numbers = sorted(values)
    array = np.array([values[sample] for sample in numbers])
    summary.mean = float(array.mean())
    if len(array) > 1:
        summary.sigma = float(array.std(ddof=1))

    # worst sample, first one on a tie
    if row.minimum is None and row.maximum is None:
        index = int(np.argmax(np.abs(array)))
        summary.worst = float(abs(array[index]))
    else:
        index = int(np.argmin([margin(row, value) for value in array]))
        summary.worst = float(array[index])
        summary.worst_met = margin(row, summary.worst) >= 0
    summary.worst_sample = numbers[index]

    # 3 sigma on the side of each limit
    if summary.sigma is not None and (row.minimum is not None or row.maximum is not None):
        low = summary.mean - 3 * summary.sigma
        high = summary.mean + 3 * summary.sigma
        if row.minimum is None:
            summary.three_sigma, summary.three_sigma_side = (high,), "+"
        elif row.maximum is None:
            summary.three_sigma, summary.three_sigma_side = (low,), "-"
        else:
            summary.three_sigma, summary.three_sigma_side = (low, high), "±"
        summary.three_sigma_met = all(margin(row, value) >= 0 for value in summary.three_sigma)

    # completeness
    outside = [sample for sample in numbers if not 1 <= sample <= row.samples]
    if outside:
        summary.problem = f"sample {outside[0]} is outside 1 to {row.samples}"
    elif summary.count < row.samples:
        summary.problem = f"only {summary.count} of {row.samples} samples"
    return summary


def number(value):
    return "none" if value is None else f"{value:.4g}"


def limit_text(row):
    parts = []
    if row.minimum is not None:
        parts.append(f"at least {row.minimum:g}")
    if row.maximum is not None:
        parts.append(f"at most {row.maximum:g}")
    if not parts:
        return "none"
    return f"{', '.join(parts)} {row.unit}".strip()


def verdict_text(summary):
    if summary.problem:
        return f"FAIL: {summary.problem}"
    if summary.worst_met is None:
        return "printed, no limit"
    worst = "met" if summary.worst_met else "missed"
    if summary.three_sigma_met is None:
        return f"worst {worst}, no sigma from one sample"
    three = "met" if summary.three_sigma_met else "missed"
    return f"worst {worst}, 3 sigma {three}"


def cells(summary):
    row = summary.row
    worst = "none"
    if summary.worst is not None:
        kind = " in magnitude" if summary.worst_met is None else ""
        worst = f"{number(summary.worst)}{kind} (sample {summary.worst_sample})"
    three = "none"
    if summary.three_sigma:
        span = " to ".join(number(value) for value in summary.three_sigma)
        three = f"mean {summary.three_sigma_side} 3 sigma: {span}"
    return [
        f"{row.name} ({row.figure}, {row.unit})" if row.unit else f"{row.name} ({row.figure})",
        limit_text(row),
        f"{summary.count} of {row.samples}",
        number(summary.mean),
        number(summary.sigma),
        worst,
        three,
        verdict_text(summary),
    ]


def render(summaries, heading):
    lines = [heading, "", ".. list-table::", "   :header-rows: 1", ""]
    for values in [COLUMNS] + [cells(summary) for summary in summaries]:
        lines.append(f"   * - {values[0]}")
        lines.extend(f"     - {value}" for value in values[1:])

    failed = [summary for summary in summaries if summary.problem]
    missed = [summary for summary in summaries
              if not summary.problem and (summary.worst_met is False or summary.three_sigma_met is False)]
    lines.append("")
    if failed:
        lines.append("The run is incomplete, so the table is not a result: "
                     + "; ".join(f"{summary.row.name} has {summary.problem}" for summary in failed) + ".")
    elif missed:
        lines.append("Rows that miss their limit: "
                     + ", ".join(summary.row.name for summary in missed) + ".")
    else:
        lines.append("Every row has all its samples, and both its worst sample and its 3-sigma figure "
                     "meet the limit.")
    return "\n".join(lines) + "\n"


def read_time(path):
    """user, sys and real seconds from bash's time with TIMEFORMAT='%U %S %R'."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path} is missing")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) != 1:
        raise RecordError(f"{path} should hold one line 'user sys real', it holds {len(lines)}")
    words = lines[0].split()
    try:
        seconds = [float(word) for word in words]
    except ValueError:
        raise RecordError(f"{path}: not numbers: {lines[0][:60]}") from None
    if len(seconds) != 3 or not all(math.isfinite(value) and value >= 0 for value in seconds):
        raise RecordError(f"{path}: expected 'user sys real' in seconds, found {lines[0][:60]}")
    return tuple(seconds)


def replace_table(text, table):
    """The document with everything between the two markers replaced by the table."""
    if text.count(START) != 1 or text.count(END) != 1:
        raise RecordError(f"the document needs exactly one '{START}' and one '{END}'")
    if text.index(END) < text.index(START):
        raise RecordError("the table's end marker comes before its start marker")
    head, rest = text.split(START)
    tail = rest.split(END)[1]
    return f"{head}{START}\n\n{table}\n{END}{tail}"


def heading(command, run_date, netlists, time):
    source = f"figures from the {' and '.join(sorted(netlists))}" if netlists else "no figures"
    text = f"This table is generated by ``{command}`` from the signoff run of {run_date} ({source}), "
    if time is None:
        return text + "with no time file, so its CPU time is not recorded."
    user, system, real = time
    return text + (f"which took {(user + system) / 60:.1f} CPU-minutes (user + sys) "
                   f"and {real / 60:.1f} minutes of wall time.")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(prog="python3 -m measure.montecarlo",
                                     description="Tabulate the mismatch samples of a signoff run.")
    parser.add_argument("run", type=Path, help="the --out folder of the signoff run")
    parser.add_argument("time", type=Path, nargs="?", help="one line 'user sys real' in seconds")
    parser.add_argument("--config", type=Path, default=CONFIG)
    parser.add_argument("--doc", type=Path, default=DOC)
    arguments = parser.parse_args(argv)

    try:
        rows, corners = read_rows(arguments.config)
        values_path = arguments.run / "spec" / "values.csv"
        entries = read_signoff_values(values_path, allow_no_rows=True)
        time = read_time(arguments.time) if arguments.time else None
        if not arguments.doc.is_file():
            raise RecordError(f"{arguments.doc} is missing")
        document = arguments.doc.read_text()

        summaries = []
        for row in rows:
            own = [entry for entry in entries if entry["row"] == row.name]
            summaries.append(summarize(row, samples_of(row, own, corners)))

        run_date = datetime.date.fromtimestamp(values_path.stat().st_mtime).isoformat()
        netlists = {entry["netlist"] for entry in entries}
        command = shlex.join(["python3", "-m", "measure.montecarlo", *argv])
        table = render(summaries, heading(command, run_date, netlists, time))
        arguments.doc.write_text(replace_table(document, table))
    except RecordError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(table, end="")
    return 1 if any(summary.problem for summary in summaries) else 0


if __name__ == "__main__":
    sys.exit(main())
