"""Plots for the datasheet, drawn from the run folders that signoff leaves."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from .chain_post import measure  # noqa: E402
from .iq import RecordError  # noqa: E402
from .records import read_table  # noqa: E402


def chain_record(folder, output):
    """Both baseband outputs over the chain bench's record, with the fitted figures."""
    folder = Path(folder)
    table = read_table(folder / "chain.dat", ["time", "vbi", "vbq"])
    figures = measure(folder)
    keep = table["time"] >= 150e-9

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


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="a chain run folder")
    parser.add_argument("output", help="the PNG to write")
    arguments = parser.parse_args()
    try:
        chain_record(arguments.folder, arguments.output)
    except RecordError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
