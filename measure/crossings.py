"""Tables of the crossed-corner and switch sweeps for doc/crossings.rst and doc/switches.rst."""

import argparse
import json
import math
import re
import shlex
import subprocess
import sys
import textwrap
from dataclasses import dataclass, field
from datetime import datetime, timezone
from pathlib import Path

from .iq import RecordError
from .records import read_signoff_values, read_toml

TABLE = "crossings"
PM_DIFF = "loop.pm_diff_deg"
PM_DIFF_AIM = 57
WIDTH = 100


@dataclass
class Corner:
    name: str
    process: str
    temp: float
    vdd: float
    passives: str


@dataclass
class Row:
    name: str
    bench: str
    figure: str
    unit: str
    low: float | None
    high: float | None
    stretch: bool
    corners: list = field(default_factory=list)

    @property
    def printed(self):
        return self.low is None and self.high is None


@dataclass
class Mark:
    value: float | None
    status: str  # pass, fail, missing, printed or miss (a stretch row out of its limit)


# configuration

def read_config(path):
    try:
        return parse_config(path)
    except (KeyError, TypeError, AttributeError) as error:
        raise RecordError(f"{path}: an entry lacks or garbles {error}") from None


def parse_config(path):
    path = Path(path)
    config = read_toml(path)

    corners = []
    for entry in config.get("corner", []):
        res, cap = entry.get("res"), entry.get("cap")
        if res != cap:
            raise RecordError(f"{path}: corner {entry.get('name')} has res {res} and cap {cap}")
        corners.append(Corner(entry["name"], entry["process"], entry["temp"], entry["vdd"], res or "typical"))
    if not corners:
        raise RecordError(f"{path} names no corner")
    names = [corner.name for corner in corners]

    decks = {bench["name"]: bench.get("deck") or bench.get("command", "") for bench in config.get("bench", [])}
    rows = []
    for entry in config.get("spec", []):
        bench, _, figure = entry["figure"].partition(".")
        if bench not in decks:
            raise RecordError(f"{path}: row {entry['name']} reads {entry['figure']}, and there is no bench {bench}")
        row_corners = entry.get("corners", names)
        if unknown := [name for name in row_corners if name not in names]:
            raise RecordError(f"{path}: row {entry['name']} names unknown corners {', '.join(unknown)}")
        if entry.get("samples"):
            raise RecordError(f"{path}: row {entry['name']} asks for samples, and the table holds one run a crossing")
        rows.append(Row(entry["name"], bench, figure, entry.get("unit", ""), entry.get("min"), entry.get("max"),
                        bool(entry.get("stretch")), list(row_corners)))
    if not rows:
        raise RecordError(f"{path} holds no [[spec]] row")
    return corners, rows, decks


# switches

def deck_mixer(deck, root):
    """The file that a deck includes directly and that defines the mixer, or None."""
    if not deck.is_file():
        raise RecordError(f"{deck} is missing")
    for line in deck.read_text(errors="replace").splitlines():
        match = re.match(r"""\.inc\w*\s+['"]?([^'"\s]+)""", line.strip(), re.I)
        if not match:
            continue
        target = deck.parent / match[1]
        if not target.exists():
            target = root / match[1]
        if not target.is_file():
            raise RecordError(f"{deck} includes {match[1]}, which is missing")
        if re.search(r"(?im)^\s*\.subckt\s+mixer\s", target.read_text(errors="replace")):
            return target.resolve()
    return None


def mixer_switches(path):
    """Model, w, l and nf of each distinct switch device in the mixer subcircuit of a file."""
    found, inside = [], False
    for line in path.read_text(errors="replace").splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        first = words[0].lower()
        if first == ".subckt":
            inside = len(words) > 1 and words[1].lower() == "mixer"
        elif first == ".ends":
            inside = False
        elif inside and first[0] in "xm":
            models = [word for word in words if word.startswith("sky130_fd_pr__")]
            sizes = dict(word.split("=", 1) for word in words if "=" in word)
            if len(models) != 1 or not {"w", "l"} <= sizes.keys():
                raise RecordError(f"{path}: the mixer device {words[0]} has no kit model, w or l that can be read")
            device = f"{models[0]} with w={sizes['w']} l={sizes['l']} nf={sizes.get('nf', '1')}"
            if device not in found:
                found.append(device)
    if not found:
        raise RecordError(f"{path} defines a mixer with no switch device")
    return found


def switches_text(decks, root):
    """One sentence for each mixer file that the benches include, naming its switches."""
    root = Path(root).resolve()
    users = {}
    for bench, deck in decks.items():
        if deck.endswith((".sp", ".spice", ".cir")):
            mixer = deck_mixer(root / deck, root)
            if mixer:
                users.setdefault(mixer, []).append(bench)
    if not users:
        return ["No bench includes a mixer of its own."]
    lines = []
    for mixer, benches in users.items():
        name = mixer.relative_to(root) if mixer.is_relative_to(root) else mixer
        subject = f"The benches {join(benches)} simulate" if len(benches) > 1 else f"The bench {benches[0]} simulates"
        lines.append(f"{subject} the mixer of ``{name}``, whose switches are {join(mixer_switches(mixer))}.")
    return lines


def join(words):
    words = list(words)
    return words[0] if len(words) == 1 else ", ".join(words[:-1]) + " and " + words[-1]


# commit

def commit_text(root):
    """The commit of the working tree, and whether its circuits, benches or sweeps differ from it."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True,
                              text=True, check=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "--", "circuits", "benches", "sweeps"],
                                 cwd=root, capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise RecordError(f"the commit of {root} can't be read: {error}") from None
    if not head:
        raise RecordError(f"git gives no commit for {root}")
    return f"{head} with uncommitted changes to circuits, benches or sweeps" if changed else head


# judging

def judge(row, value):
    if value is None:
        return Mark(None, "missing")
    if row.printed:
        return Mark(value, "printed" if math.isfinite(value) else "fail")

    # signoff fails a lone max met only by a negative figure, and the table must agree with it
    inside = math.isfinite(value)
    if row.low is not None:
        inside = inside and value >= row.low
    if row.high is not None:
        inside = inside and value <= row.high
        if row.low is None and value < 0:
            inside = False
    if inside:
        return Mark(value, "pass")
    return Mark(value, "miss" if row.stretch else "fail")


def collect(values, corners, rows):
    """Marks by (row, corner); a figure of an unknown row or crossing, or a repeated one, fails."""
    known_rows = {row.name for row in rows}
    known_corners = {corner.name for corner in corners}
    found = {}
    for entry in values:
        if entry["row"] not in known_rows:
            raise RecordError(f"the run holds row {entry['row']}, which the configuration does not define")
        if entry["where"] not in known_corners:
            raise RecordError(f"the run holds {entry['row']} at {entry['where']}, which is no crossing")
        key = (entry["row"], entry["where"])
        if key in found:
            raise RecordError(f"the run holds {entry['row']} at {entry['where']} twice")
        found[key] = entry["value"]

    return {(row.name, name): judge(row, found.get((row.name, name))) for row in rows for name in row.corners}


def lowest(marks, rows, figure):
    """The lowest value of one bench figure over the crossings, as (value, corner), or None."""
    candidates = [(mark.value, name) for row in rows if f"{row.bench}.{row.figure}" == figure
                  for (row_name, name), mark in marks.items()
                  if row_name == row.name and mark.value is not None and math.isfinite(mark.value)]
    if not candidates:
        return None
    return min(candidates)


# report

def read_report(folder):
    """Verdict and date of the signoff run, or None for a folder that signoff sim left."""
    path = Path(folder) / "report.json"
    if not path.is_file():
        return None
    try:
        verdict = json.loads(path.read_text())["verdict"]
    except (json.JSONDecodeError, KeyError, TypeError):
        raise RecordError(f"{path} holds no verdict") from None
    date = datetime.fromtimestamp(path.stat().st_mtime, timezone.utc)
    return verdict, date


# formatting

def wrap(text, width, **options):
    return textwrap.wrap(text, width, break_on_hyphens=False, break_long_words=False, **options)


def describe(corner):
    return f"{corner.name} ({corner.process}, {corner.temp:g} C, {corner.vdd:g} V, {corner.passives} passives)"


def number(value):
    if not math.isfinite(value):
        return str(value)
    if abs(value) >= 1000:
        return f"{value:.0f}"
    return f"{value:.4g}"


def limit_text(row):
    unit = f" {row.unit}" if row.unit else ""
    if row.printed:
        return "printed"
    if row.low is not None and row.high is not None:
        if row.low == row.high:
            return f"exactly {number(row.low)}{unit}"
        return f"{number(row.low)} to {number(row.high)}{unit}"
    if row.low is not None:
        return f"at least {number(row.low)}{unit}"
    return f"at most {number(row.high)}{unit}"


def cell(mark):
    if mark.status == "missing":
        return "missing **FAIL**"
    text = number(mark.value)
    if mark.status == "printed":
        return text
    if mark.status == "fail":
        return f"{text} **FAIL**"
    if mark.status == "miss":
        return f"{text} miss (stretch)"
    return f"{text} pass"


def groups(rows, corners, decks):
    """Tables as (title, rows, corners): one a bench, with the benches of a shorter corner list together."""
    every = [corner.name for corner in corners]
    tables = {}
    for row in rows:
        key = row.bench if row.corners == every else tuple(row.corners)
        tables.setdefault(key, []).append(row)

    result = []
    for key, members in tables.items():
        benches = list(dict.fromkeys(row.bench for row in members))
        title = ", ".join(f"{bench} ({decks[bench]})" for bench in benches)
        names = set(name for row in members for name in row.corners)
        result.append((title, members, [corner for corner in corners if corner.name in names]))
    return result


def list_table(title, members, table_corners, marks):
    lines = [f".. list-table:: {title}", "   :header-rows: 1", ""]
    header = ["Process", "Temp (C)", "VDD (V)", "Passives"]
    header += [f"{row.figure}, {limit_text(row)}" for row in members]
    body = [header]
    for corner in table_corners:
        line = [corner.process, f"{corner.temp:g}", f"{corner.vdd:g}", corner.passives]
        for row in members:
            mark = marks.get((row.name, corner.name))
            line.append(cell(mark) if mark else "not run")
        body.append(line)

    for entries in body:
        lines.append(f"   * - {entries[0]}")
        lines.extend(f"     - {entry}" for entry in entries[1:])
    return lines


def misses(marks, rows, corners):
    """One line per figure out of its limit, and one per bench with figures missing."""
    lines = []
    for row in rows:
        for name in row.corners:
            mark = marks[(row.name, name)]
            if mark.status in ("fail", "miss"):
                stretch = ", stretch" if mark.status == "miss" else ""
                unit = f" {row.unit}" if row.unit else ""
                lines.append(f"``{row.name}`` at {name}: {row.figure} = {number(mark.value)}{unit} "
                             f"({limit_text(row)}{stretch})")

    order = [corner.name for corner in corners]
    absent = {}
    for row in rows:
        for name in row.corners:
            if marks[(row.name, name)].status == "missing":
                absent.setdefault(row.bench, {}).setdefault(name, []).append(row.figure)
    for bench, where in absent.items():
        runs = max(len(row.corners) for row in rows if row.bench == bench)
        names = sorted(where, key=order.index)
        figures = list(dict.fromkeys(figure for found in where.values() for figure in found))
        place = f"all {runs} of its crossings" if len(names) == runs else \
            f"{len(names)} of its {runs} crossings ({', '.join(names)})"
        lines.append(f"{bench}: no {', '.join(figures)} at {place}")
    return lines


def generate(folder, config, command, root=".", commit=None):
    """The generated part of doc/crossings.rst, and whether everything passed."""
    folder = Path(folder)
    corners, rows, decks = read_config(config)
    switches = switches_text(decks, root)
    commit = commit or commit_text(root)
    values = read_signoff_values(folder / "spec" / "values.csv")
    report = read_report(folder)
    marks = collect(values, corners, rows)

    if report:
        verdict, date = report
        origin = f"the signoff run of {date:%Y-%m-%d %H:%M} UTC in {folder} (verdict {verdict})"
    else:
        verdict = None
        origin = f"{folder}, which holds no report.json, so it is no signoff run and the table is partial"

    lines = wrap(f"This table is generated by ``{command}`` from {origin}, on commit {commit}. "
                 "Do not edit it by hand.", WIDTH) + [""]
    netlists = sorted(set(entry["netlist"] for entry in values))
    if netlists == ["schematic"]:
        lines.append("Every figure comes from the schematic (kit transistors with estimated wire loads).")
    else:
        lines.append(f"The figures come from these netlists: {', '.join(netlists)}.")
    for line in switches:
        lines.extend(wrap(line, WIDTH))
    lines.append("")
    for title, members, table_corners in groups(rows, corners, decks):
        lines.extend(list_table(title, members, table_corners, marks))
        lines.append("")

    pm = lowest(marks, rows, PM_DIFF)
    if pm:
        where = describe(next(corner for corner in corners if corner.name == pm[1]))
        lines.extend(wrap(f"The worst differential phase margin (pm_diff_deg) is {number(pm[0])} deg at "
                                   f"{where}, where the design aims at {PM_DIFF_AIM} deg.", WIDTH))
    else:
        lines.append("There is no differential phase margin (pm_diff_deg) in this run.")
    lines.append("")

    found = misses(marks, rows, corners)
    if found:
        lines.append("Misses:")
        lines.append("")
        for line in found:
            lines.extend(wrap(line, WIDTH, initial_indent="* ", subsequent_indent="  "))
    else:
        lines.append("Every figure is within its limit.")

    failed = any(mark.status in ("fail", "missing") for mark in marks.values())
    if not report:
        failed = True
    elif verdict != "PASS":
        lines.extend(["", f"The signoff verdict is {verdict}."])
        failed = True
    return lines, not failed


def markers(table):
    return f".. {table} table start", f".. {table} table end"


def place(doc, lines, table=TABLE):
    """Replaces what stands between the markers of the document."""
    doc = Path(doc)
    if not doc.is_file():
        raise RecordError(f"{doc} is missing")
    start, end = markers(table)
    text = doc.read_text().splitlines()
    starts = [index for index, line in enumerate(text) if line.strip() == start]
    ends = [index for index, line in enumerate(text) if line.strip() == end]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise RecordError(f"{doc} needs exactly one '{start}' line followed by one '{end}' line")
    new = text[:starts[0] + 1] + [""] + lines + [""] + text[ends[0]:]
    doc.write_text("\n".join(new) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.crossings")
    parser.add_argument("folder", help="the --out folder of the signoff run of sweeps/crossings.toml")
    parser.add_argument("--config", default="sweeps/crossings.toml")
    parser.add_argument("--doc", default="doc/crossings.rst")
    parser.add_argument("--table", default=TABLE, help="the words of the markers '.. WORDS table start' and end")
    parser.add_argument("--root", default=".", help="the project's root, where the decks' paths start")
    parser.add_argument("--commit", help="the commit to name, instead of the one that git gives for the root")
    options = parser.parse_args(argv)

    argv = sys.argv[1:] if argv is None else argv
    command = " ".join(["python3 -m measure.crossings", *(shlex.quote(word) for word in argv)])
    try:
        lines, passed = generate(options.folder, options.config, command, options.root, options.commit)
        place(options.doc, lines, options.table)
    except RecordError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    print(f"{options.doc}: table of {options.folder} written, {'every figure passes' if passed else 'with failures'}")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
