"""The model bench at one corner: block runs, the fit, the model in Icarus, and the chain."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

from measure import chain_post
from measure.iq import RecordError, iq_figures
from measure.records import read_table, read_values

from . import fit

ROOT = Path(__file__).resolve().parent.parent
F_LO = 900e6
GATES = ("ip", "qp", "in", "qn")
SWITCH_POINTS = 21
DAC_CODES = (0, 1, 2, 4, 8, 16, 32, 63)
REGENERATION = ("reversal_ns", "regeneration_tau_ps", "decision_1uv_ns", "rdy_after_out_ns")

# what ngspice prints when a run can't be trusted
FAILED = re.compile(
    r"^\s*(error|fatal)\b(?!\s*=)|simulation\(s\) aborted|timestep too small|no such vector|"
    r"unable to open|undefined parameter|measure .* failed|failed!",
    re.I | re.M,
)


class RunError(RuntimeError):
    """A block run, the model or the comparison that did not give its figures."""


def subcircuits(text):
    return {line.split()[1].lower() for line in text.splitlines() if line.lower().startswith(".subckt ")}


def circuit(path, defined):
    """A circuit file's own subcircuits, without those that the netlist defines, and
    without its includes, whose cells the netlist holds."""
    out, skipping = [], False
    for line in path.read_text().splitlines():
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".include":
            continue
        if head == ".subckt" and words[1].lower() in defined:
            skipping = True
        if not skipping:
            out.append(line)
        if head == ".ends":
            skipping = False
    return out


def deck(source, header, netlist):
    """A bench deck with the corner's header and netlist in place of its own includes."""
    defined = subcircuits(Path(netlist).read_text())
    lines = Path(source).read_text().splitlines()
    out = [lines[0], f".include {header}", f".include {netlist}"]
    for line in lines[1:]:
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include":
            out += circuit((Path(source).parent / words[1]).resolve(), defined)
        else:
            out.append(line)
    return "\n".join(out) + "\n"


def simulate(name, source, folder, header, netlist):
    """Runs one deck in its own folder and gives back the folder and its log."""
    place = folder / name
    place.mkdir(parents=True, exist_ok=True)
    (place / "run.sp").write_text(deck(source, header, netlist))
    with open(place / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=place, stdout=log, stderr=subprocess.STDOUT)
    text = (place / "run.log").read_text(errors="replace")
    if result.returncode != 0:
        raise RunError(f"{name}: ngspice exited with {result.returncode} (see {place / 'run.log'})")
    if match := FAILED.search(text):
        raise RunError(f"{name}: {match.group(0).strip()} (see {place / 'run.log'})")
    return place


def gate_waveforms(place):
    columns = [f"v(xlo.lo_{gate})" for gate in GATES]
    table = read_table(place / "gates.dat", ["time", *columns])
    waves = {}
    for gate, column in zip(GATES, columns):
        grid, waves[gate] = fit.one_period(table["time"], table[column], 1 / F_LO)
    return grid, waves


def channel_parameters(place, vdd):
    names = [f"switch_s{point}" for point in range(SWITCH_POINTS)]
    for channel in "iq":
        names += [f"{part}_{kind}_{channel}0" for part in ("zin", "zt") for kind in ("re", "im")]
        names += [f"{channel}_code{code}" for code in DAC_CODES] + [f"{channel}_code32_search"]
    values = read_values(place / "run.log", names)

    gate_v = [vdd * point / (SWITCH_POINTS - 1) for point in range(SWITCH_POINTS)]
    curve = fit.conductance_curve(gate_v, [values[f"switch_s{point}"] for point in range(SWITCH_POINTS)])
    amplifier = {}
    for channel in "iq":
        amplifier[channel] = (
            complex(values[f"zin_re_{channel}0"], values[f"zin_im_{channel}0"]),
            complex(values[f"zt_re_{channel}0"], values[f"zt_im_{channel}0"]),
        )
        levels = {(code, 0): values[f"{channel}_code{code}"] for code in DAC_CODES}
        levels[(32, 1)] = values[f"{channel}_code32_search"]
        amplifier[channel] += (fit.dac(levels),)
    return curve, amplifier


def comparator_parameters(threshold, regeneration):
    """Thresholds and delays from the threshold deck, and the decision aperture and
    regeneration figures from the regeneration deck."""
    values = read_values(threshold / "run.log", ["threshold_i_mv", "threshold_q_mv", "cmp_delay_ns", "rdy_delay_ns"])
    regenerating = read_values(regeneration / "run.log", list(REGENERATION))
    values["aperture_ns"] = fit.aperture(regenerating["reversal_ns"])
    return values, regenerating


def plusargs(parameters):
    return [f"+{name}={value:.9g}" for name, value in parameters.items()]


def icarus(folder, parameters):
    sources = [ROOT / "model/model_bench.sv", ROOT / "model/downconverter_model.sv", ROOT / "rtl/trim_sar.sv"]
    image = folder / "model.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(image), *map(str, sources)],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise RunError(f"model: iverilog failed: {compiled.stderr.strip()}")
    (folder / "model.args").write_text("\n".join(plusargs(parameters)) + "\n")
    result = subprocess.run(["vvp", "-n", str(image), *plusargs(parameters)], capture_output=True, text=True)
    (folder / "model.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        raise RunError(f"model: vvp failed (see {folder / 'model.log'})")
    return read_values(folder / "model.log", [
        "image_rejection_db", "gain_i_db", "gain_q_db", "phase_error_deg", "gain_mismatch_db",
        "offset_i_mv", "offset_q_mv", "code_i", "code_q", "done_ns",
    ])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--without-chain", action="store_true",
                        help="skip the chain run, and start the trim from the frozen-switch offset")
    options = parser.parse_args(argv)
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"error: the model bench runs under signoff, which sets SIGNOFF_DIR and the rest ({error})",
              file=sys.stderr)
        return 2

    try:
        # block runs at the corner
        gates = simulate("lo", ROOT / "benches/lo.sp", folder, header, netlist)
        channel = simulate("channel", ROOT / "model/decks/channel.sp", folder, header, netlist)
        threshold = simulate("threshold", ROOT / "model/decks/threshold.sp", folder, header, netlist)
        regeneration = simulate("regeneration", ROOT / "model/decks/regeneration.sp", folder, header, netlist)

        # the fit
        lo = read_values(gates / "run.log", ["iq_phase_error_deg"])
        grid, waves = gate_waveforms(gates)
        curve, amplifier = channel_parameters(channel, vdd)
        mixers = fit.mixers(grid, waves, curve)
        out = fit.outputs(mixers, [amplifier[c][0] for c in "iq"], [amplifier[c][1] for c in "iq"])
        parameters = fit.conversion(mixers, out)
        comparators, regenerating = comparator_parameters(threshold, regeneration)
        parameters.update(comparators)
        for channel in "iq":
            dac = amplifier[channel][2]
            parameters[f"half_{channel}_mv"] = dac["half_mv"]
            for bit, weight in enumerate(dac["weights_mv"]):
                parameters[f"weight_{channel}{bit}_mv"] = weight

        # The untrimmed offset needs the LO running, so it comes from the chain run, which
        # holds code 32 with search high. Without the chain the trim starts from the
        # frozen-switch offset at that code, which moves the codes but not the tone.
        figures = None
        if options.without_chain:
            for channel in "iq":
                parameters[f"offset_{channel}_mv"] = amplifier[channel][2]["static_offset_mv"]
        else:
            chain = simulate("chain", ROOT / "benches/chain.sp", folder, header, netlist)
            tone_i, tone_q, rf_peak = chain_post.tones(chain)
            figures = iq_figures(tone_i, tone_q, rf_peak)
            parameters["offset_i_mv"] = 1e3 * tone_i.offset
            parameters["offset_q_mv"] = 1e3 * tone_q.offset

        model = icarus(folder, parameters)
    except (RecordError, RunError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for channel in "iq":
        print(f"dac_static_offset_{channel}_mv = {amplifier[channel][2]['static_offset_mv']:.4f}")
    for name in ("gate_error_deg", "phase_i_deg", "phase_q_deg", "threshold_i_mv", "threshold_q_mv",
                 "aperture_ns", "cmp_delay_ns", "rdy_delay_ns"):
        print(f"fit_{name} = {parameters[name]:.6g}")
    for name, value in regenerating.items():
        print(f"comparator_{name} = {value:.6g}")
    for name, value in model.items():
        print(f"model_{name} = {value:.6g}")
    print(f"gate_phase_error_deg = {lo['iq_phase_error_deg']:.6g}")
    print(f"image_rejection_db = {model['image_rejection_db']:.6g}")
    print(f"gain_db = {min(model['gain_i_db'], model['gain_q_db']):.6g}")
    if figures is None:
        return 0

    print(f"chain_gain_i_db = {figures.gain_i_db:.6g}")
    print(f"chain_gain_q_db = {figures.gain_q_db:.6g}")
    print(f"chain_image_rejection_db = {figures.image_rejection_db:.6g}")
    error = max(abs(model["gain_i_db"] - figures.gain_i_db), abs(model["gain_q_db"] - figures.gain_q_db))
    print(f"gain_error_db = {error:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
