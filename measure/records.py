"""Readers for what ngspice writes: wrdata tables and 'name = number' lines."""

import os
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

from .iq import RecordError

VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
TRIAL = re.compile(rf"^trial (\d+): t ({NUMBER}) ns, code_i ({NUMBER}), code_q ({NUMBER}), "
                   rf"out_i ({NUMBER}) mV, out_q ({NUMBER}) mV(?:, rdy_i ({NUMBER}) ns, rdy_q ({NUMBER}) ns)?$")


def read_table(path, columns):
    """The named columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path} is missing")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) < 2:
        raise RecordError(f"{path} holds no data")

    header = [name.lower() for name in lines[0].split()]
    wanted = [name.lower() for name in columns]
    if absent := [name for name in wanted if name not in header]:
        raise RecordError(f"{path} has no column {', '.join(absent)}; its header is {' '.join(header)}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(header):
            raise RecordError(f"{path}:{number}: {len(words)} fields, the header has {len(header)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise RecordError(f"{path}:{number}: not a number: {line.strip()[:60]}") from None

    table = np.array(rows)
    return {name: table[:, header.index(name)] for name in wanted}


def read_values(path, names):
    """The last value printed as 'name = number' for each name; a missing or unparsed one fails."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path} is missing")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        match = VALUE.match(line)
        if match and match[1].lower() in names:
            try:
                found[match[1].lower()] = float(match[2])
            except ValueError:
                raise RecordError(f"{path}: {match[1]} is not a number: {match[2]}") from None
    if absent := [name for name in names if name not in found]:
        raise RecordError(f"{path} prints no {', '.join(absent)}")
    return found


def read_signoff_values(path, allow_no_rows=False):
    """Rows of the values.csv that a signoff run leaves: row, where, value, unit, netlist.

    Each row comes back as a dict with the value as a float; a missing file, a missing column,
    an empty table or a value that is not a number fails. A header with no rows (every run of
    every row failed) fails too, unless allow_no_rows asks for an empty list.
    """
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path} is missing")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines:
        raise RecordError(f"{path} is empty")

    header = [name.strip().lower() for name in lines[0].split(",")]
    needed = ["row", "where", "value", "unit", "netlist"]
    if absent := [name for name in needed if name not in header]:
        raise RecordError(f"{path} has no column {', '.join(absent)}; its header is {lines[0]}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = [field.strip() for field in line.split(",")]
        if len(fields) != len(header):
            raise RecordError(f"{path}:{number}: {len(fields)} fields, the header has {len(header)}")
        entry = dict(zip(header, fields))
        try:
            entry["value"] = float(entry["value"])
        except ValueError:
            raise RecordError(f"{path}:{number}: not a number: {entry['value']}") from None
        rows.append(entry)
    if not rows and not allow_no_rows:
        raise RecordError(f"{path} holds no rows")
    return rows


def read_toml(path):
    """A signoff configuration as a dict; a missing file or one that is not TOML fails."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path} is missing")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise RecordError(f"{path}: {error}") from None


def post_step(report, argv=None):
    """Runs a bench's post step on its run folder (SIGNOFF_DIR, else the first argument).

    report(folder) reads the records and prints the figures. The exit code is 0 when it did, 1 for
    a missing or garbled record, and 2 without a folder.
    """
    argv = sys.argv if argv is None else argv
    folder = os.environ.get("SIGNOFF_DIR") or (argv[1] if len(argv) > 1 else "")
    if not folder:
        print("error: give the run folder (SIGNOFF_DIR or an argument)", file=sys.stderr)
        return 2
    try:
        report(Path(folder))
    except RecordError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0
