"""Post step of the noise bench: the devices that dominate the I output's noise at 2 MHz."""

import re
import sys
from pathlib import Path

from .iq import RecordError
from .records import post_step

TOP = 8


def read_raw(path):
    """Vectors of a one-point ascii raw file, by name."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise RecordError(f"{path}: {error.strerror}") from None
    match = re.search(r"^No\. Points:\s*(\d+)\s*$.*?^Variables:\s*\n(.*?)^Values:\s*\n(.*)", text,
                      re.S | re.M)
    if not match:
        raise RecordError(f"{path}: not an ascii raw file")
    if int(match.group(1)) != 1:
        raise RecordError(f"{path}: {match.group(1)} points, one expected")
    names = []
    for line in match.group(2).strip().splitlines():
        fields = line.split()
        if len(fields) < 2:
            raise RecordError(f"{path}: garbled variable line '{line.strip()}'")
        names.append(fields[1])
    fields = match.group(3).split()
    try:
        values = [float(field) for field in fields[1:]]
    except ValueError:
        raise RecordError(f"{path}: a value is not a number") from None
    if len(values) != len(names):
        raise RecordError(f"{path}: {len(values)} values for {len(names)} variables")
    return dict(zip(names, values))


def device_shares(vectors):
    """Each device's share of the output noise power, largest first.

    ngspice gives every device a total (onoise.m.PATH.MODEL, onoise_r.PATH.rbody) and its parts
    under longer names. Only the totals are summed, per instance path, and a device drawn as two
    halves (PATH_a, PATH_b) counts once.
    """
    if "onoise_spectrum" not in vectors:
        raise RecordError("no onoise_spectrum in the noise record")
    total = vectors["onoise_spectrum"] ** 2
    if total <= 0:
        raise RecordError("the output noise is zero")
    shares = {}
    for name, value in vectors.items():
        mosfet = re.fullmatch(r"onoise\.m\.(.+)\.msky130_fd_pr__\w+", name)
        resistor = re.fullmatch(r"onoise_r\.(.+)\.r(?:body|head)", name)
        found = mosfet or resistor
        if found:
            path = re.sub(r"_[ab]$", "", found.group(1))
            shares[path] = shares.get(path, 0.0) + value ** 2 / total
    if not shares:
        raise RecordError("the noise record has no device totals")
    return sorted(shares.items(), key=lambda item: item[1], reverse=True)


def report(folder):
    for path, share in device_shares(read_raw(folder / "noise_devices.raw"))[:TOP]:
        print(f"noise share at 2 MHz, I output, (ip, qp): {100 * share:5.1f}% {path}")


def main():
    return post_step(report)


if __name__ == "__main__":
    sys.exit(main())
