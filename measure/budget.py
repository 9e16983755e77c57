"""Image rejection against I/Q phase error and gain mismatch, with the measured corners of a signoff run."""

import argparse
import dataclasses
import math
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from .iq import RecordError, image_rejection_db  # noqa: E402
from .records import read_values  # noqa: E402

PHASE_LIMIT_DEG = 2.5
MISMATCH_LIMIT_DB = 0.3
REJECTION_LIMIT_DB = 30
MISMATCHES_DB = (0.0, 0.1, 0.2, 0.3)
SAMPLE = re.compile(r"^(.+)_sample_(\d+)$")
CORNERS = ("tt", "ss_cold", "ff_hot")
MARKERS = ("o", "v", "^", "s", "D", "P")
COLOURS = ("tab:blue", "tab:green", "tab:red", "tab:purple", "tab:orange", "tab:brown")


@dataclasses.dataclass(frozen=True)
class Point:
    where: str
    corner: str
    sample: int | None
    phase_error_deg: float
    gain_mismatch_db: float
    image_rejection_db: float
    gate_phase_error_deg: float | None = None


def split_where(name):
    """Corner and sample number of a run folder's name; None for the nominal run."""
    match = SAMPLE.match(name)
    if match:
        return match[1], int(match[2])
    return name, None


def corner_order(names):
    """The locked corners in their usual order, then any others by name."""
    return [name for name in CORNERS if name in names] + sorted(set(names) - set(CORNERS))


def run_folders(folder):
    """Run folders under one bench, nominal first, then samples in numeric order, each corner in turn."""
    runs = [path for path in folder.iterdir() if path.is_dir()]
    corners = corner_order({split_where(path.name)[0] for path in runs})

    def order(path):
        corner, sample = split_where(path.name)
        return corners.index(corner), -1 if sample is None else sample

    return sorted(runs, key=order)


def finite(path, values):
    for name, value in values.items():
        if not math.isfinite(value):
            raise RecordError(f"{path}: {name} is not finite: {value}")
    return values


def read_chain(folder):
    """Every corner and sample of the chain bench from its post step's log."""
    bench = Path(folder) / "spec" / "chain"
    if not bench.is_dir():
        raise RecordError(f"{bench} is missing")
    runs = run_folders(bench)
    if not runs:
        raise RecordError(f"{bench} holds no run folders")

    points = []
    for run in runs:
        path = run / "post.log"
        values = finite(path, read_values(path, ["phase_error_deg", "gain_mismatch_db", "image_rejection_db"]))
        corner, sample = split_where(run.name)
        points.append(Point(run.name, corner, sample, values["phase_error_deg"], values["gain_mismatch_db"],
                            values["image_rejection_db"]))
    return points


def read_model(folder):
    """The model bench's corners, or None when the run has no model folder."""
    bench = Path(folder) / "spec" / "model"
    runs = run_folders(bench) if bench.is_dir() else []
    if not runs:
        return None

    names = ["model_phase_error_deg", "model_gain_mismatch_db", "image_rejection_db", "gate_phase_error_deg"]
    points = []
    for run in runs:
        path = run / "command.log"
        values = finite(path, read_values(path, names))
        corner, sample = split_where(run.name)
        points.append(Point(run.name, corner, sample, abs(values["model_phase_error_deg"]),
                            values["model_gain_mismatch_db"], values["image_rejection_db"],
                            values["gate_phase_error_deg"]))
    return points


def worst(points):
    """The point with the least image rejection, the first one on a tie."""
    if not points:
        raise RecordError("no measured points")
    return min(points, key=lambda point: point.image_rejection_db)


def budget_rejection_db(phase_error_deg=PHASE_LIMIT_DEG, mismatch_db=MISMATCH_LIMIT_DB):
    return image_rejection_db(10 ** (mismatch_db / 20), phase_error_deg)


def draw(chain, model, output):
    corners = corner_order({point.corner for point in chain + (model or [])})
    style = {corner: (MARKERS[index % len(MARKERS)], COLOURS[index % len(COLOURS)])
             for index, corner in enumerate(corners)}

    figure, axis = plt.subplots(figsize=(6.4, 4.0), dpi=100)

    # budget lines
    phase = np.linspace(0.01, 3, 300)
    shades = ("0.0", "0.3", "0.5", "0.7")
    for mismatch, shade in zip(MISMATCHES_DB, shades):
        curve = [image_rejection_db(10 ** (mismatch / 20), value) for value in phase]
        axis.plot(phase, curve, color=shade, linewidth=1, label=f"{mismatch:.1f} dB mismatch")
    axis.axhline(REJECTION_LIMIT_DB, color="black", linestyle="--", linewidth=1, label="30 dB limit")
    budget = budget_rejection_db()
    axis.plot([PHASE_LIMIT_DEG], [budget], "k*", markersize=10, label="budget limit point")
    axis.annotate(f"{PHASE_LIMIT_DEG} deg and {MISMATCH_LIMIT_DB} dB give {budget:.1f} dB",
                  (PHASE_LIMIT_DEG, budget), xytext=(-8, -10), textcoords="offset points", ha="right", va="top", fontsize=7)

    # chain bench, nominal large and samples small
    for corner in corners:
        marker, colour = style[corner]
        nominal = [point for point in chain if point.corner == corner and point.sample is None]
        samples = [point for point in chain if point.corner == corner and point.sample is not None]
        if nominal:
            axis.plot([point.phase_error_deg for point in nominal], [point.image_rejection_db for point in nominal],
                      marker, color=colour, markersize=7, linestyle="none", label=f"chain {corner}")
        if samples:
            axis.plot([point.phase_error_deg for point in samples], [point.image_rejection_db for point in samples],
                      marker, color=colour, markersize=4, markerfacecolor="none", linestyle="none",
                      label=f"{corner} samples" if not nominal else None)
    if any(point.sample is not None for point in chain):
        axis.plot([], [], "o", color="0.4", markersize=4, markerfacecolor="none", label="mismatch samples")

    # model bench, with the gate error as a tick on the phase axis
    if model:
        for point in model:
            marker, colour = style[point.corner]
            axis.plot([point.phase_error_deg], [point.image_rejection_db], "X", color=colour,
                      markeredgecolor="black", markersize=8, linestyle="none")
            axis.plot([point.gate_phase_error_deg], [0], marker=6, color=colour, markersize=8,
                      transform=axis.get_xaxis_transform(), clip_on=False)
        axis.plot([], [], "X", color="white", markeredgecolor="black", markersize=8, label="model")
        axis.annotate("gate", (max(point.gate_phase_error_deg for point in model), 0), xytext=(6, 4),
                      textcoords="offset points", xycoords=axis.get_xaxis_transform(), fontsize=7)

    lowest = worst(chain)
    top = max([65] + [point.image_rejection_db + 3 for point in chain + (model or [])])
    axis.set_xlim(0, 3)
    axis.set_ylim(25, top)
    axis.set_xlabel("total I/Q phase error (deg)")
    axis.set_ylabel("image rejection (dB)")
    axis.set_title(f"Image rejection, worst of the chain {lowest.image_rejection_db:.1f} dB ({lowest.where.replace('_sample_', ' sample ')})",
                   fontsize=9)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7, ncol=2, loc="upper right")
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


def budget_plot(folder, output):
    chain = read_chain(folder)
    model = read_model(folder)
    if model is None:
        print(f"note: {Path(folder) / 'spec' / 'model'} holds no runs, so the plot has no model points",
              file=sys.stderr)
    draw(chain, model, output)


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="a signoff run folder, such as build/signoff/downconverter")
    parser.add_argument("output", help="the PNG to write")
    arguments = parser.parse_args(arguments)
    try:
        budget_plot(arguments.folder, arguments.output)
    except RecordError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
