"""Table of the crossed-corner run, from synthetic signoff folders."""

import itertools
import json
import math
import tomllib
from pathlib import Path

import pytest

from measure import crossings
from measure.crossings import Row, judge, read_config

CONFIG = """
kind = "models"
kit = "sky130"

[[corner]]
name = "ss_m40_1v62_high"
process = "ss"
vdd = 1.62
temp = -40
res = "high"
cap = "high"

[[corner]]
name = "ff_125_1v98_low"
process = "ff"
vdd = 1.98
temp = 125
res = "low"
cap = "low"

[[bench]]
name = "loop"
deck = "benches/loop.sp"

[[bench]]
name = "settle"
deck = "benches/settle.sp"

[[bench]]
name = "dac"
deck = "benches/dac.sp"

[[bench]]
name = "trim"
deck = "benches/trim.sp"

[[spec]]
name = "phase_margin_diff"
figure = "loop.pm_diff_deg"
min = 55
unit = "deg"

[[spec]]
name = "trial_settling"
figure = "settle.settle_mv"
max = 3
unit = "mV"

[[spec]]
name = "gain_margin"
figure = "loop.gain_margin_db"
unit = "dB"
stretch = true

[[spec]]
name = "half_step_direction"
figure = "dac.half_step_mv"
min = -6
max = -4
unit = "mV"

[[spec]]
name = "offset_trimmed"
figure = "trim.offset_mv"
max = 20
unit = "mV"
corners = ["ss_m40_1v62_high"]
reason = "long bench"
"""

DOC = """Crossed corners
===============

Text above the table.

.. crossings table start

Old table.

.. crossings table end

Text below the table.
"""

PASSING = {
    ("phase_margin_diff", "ss_m40_1v62_high"): 58.4,
    ("phase_margin_diff", "ff_125_1v98_low"): 56.2,
    ("trial_settling", "ss_m40_1v62_high"): 2.1,
    ("trial_settling", "ff_125_1v98_low"): 1.4,
    ("gain_margin", "ss_m40_1v62_high"): 9.3,
    ("gain_margin", "ff_125_1v98_low"): 11.7,
    ("half_step_direction", "ss_m40_1v62_high"): -4.93,
    ("half_step_direction", "ff_125_1v98_low"): -4.97,
    ("offset_trimmed", "ss_m40_1v62_high"): 6.5,
}


MIXER = """* mixer
.subckt mixer rf_p rf_n lo_p lo_n bb_p bb_n vss
xs_pp rf_p lo_p bb_p vss sky130_fd_pr__nfet_01v8 w=70 l=0.15 nf=14 ad=10.15 as=11.6 pd=74.06 ps=84.64
xs_nn rf_n lo_p bb_n vss sky130_fd_pr__nfet_01v8 w=70 l=0.15 nf=14 ad=10.15 as=11.6 pd=74.06 ps=84.64
.ends mixer
"""


def make_decks(root):
    (root / "circuits").mkdir(exist_ok=True)
    (root / "circuits" / "mixer.spice").write_text(MIXER)
    (root / "circuits" / "tia.spice").write_text(".subckt tia a b\n.ends tia\n")
    (root / "benches").mkdir(exist_ok=True)
    for bench in ("loop", "settle", "dac"):
        (root / "benches" / f"{bench}.sp").write_text(
            f"{bench}: title\n.include ../circuits/mixer.spice\n.include ../circuits/tia.spice\n.end\n")
    (root / "benches" / "trim.sp").write_text("trim: title\n.include ../circuits/tia.spice\n.end\n")


def make_run(tmp_path, values=PASSING, verdict="PASS"):
    make_decks(tmp_path)
    config = tmp_path / "crossings.toml"
    config.write_text(CONFIG)
    doc = tmp_path / "crossings.rst"
    doc.write_text(DOC)
    folder = tmp_path / "run"
    (folder / "spec").mkdir(parents=True)
    lines = ["row,where,value,unit,netlist"]
    lines += [f"{row},{where},{value},,schematic" for (row, where), value in values.items()]
    (folder / "spec" / "values.csv").write_text("\n".join(lines) + "\n")
    if verdict:
        (folder / "report.json").write_text(json.dumps({"verdict": verdict}))
    return folder, config, doc


def run(folder, config, doc, *options):
    return crossings.main([str(folder), "--config", str(config), "--doc", str(doc),
                           "--root", str(config.parent), "--commit", "0123abc", *options])


def table(doc, name="crossings"):
    text = doc.read_text()
    start, end = crossings.markers(name)
    return text[text.index(start):text.index(end)]


# marks against limits

@pytest.mark.parametrize("low, high, value, status", [
    (55, None, 55.01, "pass"),
    (55, None, 54.99, "fail"),
    (None, 3, 2.99, "pass"),
    (None, 3, 3.01, "fail"),
    (None, 3, -0.5, "fail"),
    (-6, -4, -4.01, "pass"),
    (-6, -4, -3.99, "fail"),
    (-6, -4, -6.01, "fail"),
    (-6, -4, 5.0, "fail"),
    (9, 11, 10.0, "pass"),
    (9, 11, 20.0, "fail"),
    (8, 8, 8, "pass"),
    (8, 8, 9, "fail"),
    (8, 8, 7, "fail"),
    (55, None, math.nan, "fail"),
    (None, None, 4.2, "printed"),
    (None, None, math.nan, "fail"),
])
def test_marks(low, high, value, status):
    row = Row("row", "bench", "figure", "", low, high, False, ["tt"])
    assert judge(row, value).status == status


def test_missing_figure_is_a_failure_even_when_printed():
    row = Row("row", "bench", "figure", "", None, None, True, ["tt"])
    assert judge(row, None).status == "missing"


def test_stretch_row_out_of_limit_is_a_miss():
    row = Row("row", "bench", "figure", "", None, 12, True, ["tt"])
    assert judge(row, 25.9).status == "miss"


# whole table

def test_passing_run_writes_the_table_and_keeps_the_text(tmp_path, capsys):
    folder, config, doc = make_run(tmp_path)
    assert run(folder, config, doc) == 0
    text = doc.read_text()
    assert "Text above the table." in text and "Text below the table." in text
    assert "Old table." not in text

    generated = table(doc)
    assert generated.splitlines()[2].startswith("This table is generated by ``python3 -m measure.crossings")
    assert "(verdict PASS), on commit 0123abc." in " ".join(generated.split())
    assert "58.4 pass" in generated and "-4.93 pass" in generated
    assert "9.3\n" in generated
    assert "FAIL" not in generated
    assert "Every figure is within its limit." in generated


@pytest.mark.parametrize("cold, hot, where", [(58.4, 56.2, "ff_125_1v98_low"), (56.2, 58.4, "ss_m40_1v62_high")])
def test_worst_phase_margin_is_the_lowest(tmp_path, cold, hot, where):
    values = dict(PASSING)
    values[("phase_margin_diff", "ss_m40_1v62_high")] = cold
    values[("phase_margin_diff", "ff_125_1v98_low")] = hot
    folder, config, doc = make_run(tmp_path, values)
    assert run(folder, config, doc) == 0
    note = " ".join(table(doc).split())
    assert f"margin (pm_diff_deg) is 56.2 deg at {where}" in note
    assert "aims at 57 deg" in note


def test_figure_out_of_limit_fails(tmp_path):
    values = dict(PASSING)
    values[("phase_margin_diff", "ff_125_1v98_low")] = 54.9
    values[("trial_settling", "ss_m40_1v62_high")] = 3.2
    folder, config, doc = make_run(tmp_path, values)
    assert run(folder, config, doc) == 1
    generated = " ".join(table(doc).split())
    assert "54.9 **FAIL**" in generated and "3.2 **FAIL**" in generated
    assert "``phase_margin_diff`` at ff_125_1v98_low: pm_diff_deg = 54.9 deg (at least 55 deg)" in generated
    assert "``trial_settling`` at ss_m40_1v62_high: settle_mv = 3.2 mV (at most 3 mV)" in generated


def test_missing_crossing_fails(tmp_path):
    values = {key: value for key, value in PASSING.items() if key[1] != "ff_125_1v98_low"}
    folder, config, doc = make_run(tmp_path, values)
    assert run(folder, config, doc) == 1
    generated = " ".join(table(doc).split())
    assert generated.count("missing **FAIL**") == 4
    assert "loop: no pm_diff_deg, gain_margin_db at 1 of its 2 crossings (ff_125_1v98_low)" in generated
    assert "settle: no settle_mv at 1 of its 2 crossings (ff_125_1v98_low)" in generated
    assert "dac: no half_step_mv at 1 of its 2 crossings (ff_125_1v98_low)" in generated


def test_missing_bench_fails(tmp_path):
    values = {key: value for key, value in PASSING.items() if key[0] != "offset_trimmed"}
    folder, config, doc = make_run(tmp_path, values)
    assert run(folder, config, doc) == 1
    assert "trim: no offset_mv at all 1 of its crossings" in " ".join(table(doc).split())


def test_folder_without_report_is_partial_and_fails(tmp_path):
    folder, config, doc = make_run(tmp_path, verdict=None)
    assert run(folder, config, doc) == 1
    assert "no report.json" in table(doc)


def test_failed_verdict_fails_with_every_figure_inside(tmp_path):
    folder, config, doc = make_run(tmp_path, verdict="FAIL")
    assert run(folder, config, doc) == 1
    assert "The signoff verdict is FAIL." in table(doc)


# switches and markers

def test_table_names_the_switches_of_the_benches_that_include_a_mixer(tmp_path):
    folder, config, doc = make_run(tmp_path)
    assert run(folder, config, doc) == 0
    generated = " ".join(table(doc).split())
    assert ("The benches loop, settle and dac simulate the mixer of ``circuits/mixer.spice``, whose switches "
            "are sky130_fd_pr__nfet_01v8 with w=70 l=0.15 nf=14.") in generated


def test_candidate_mixer_is_named_from_the_deck(tmp_path):
    folder, config, doc = make_run(tmp_path)
    (tmp_path / "sweeps").mkdir()
    (tmp_path / "sweeps" / "mixer_lvt90.spice").write_text(
        MIXER.replace("nfet_01v8 w=70", "nfet_01v8_lvt w=90").replace("nf=14", "nf=18"))
    (tmp_path / "build").mkdir()
    (tmp_path / "build" / "loop.sp").write_text("loop: copy\n.include ../sweeps/mixer_lvt90.spice\n.end\n")
    config.write_text(CONFIG.replace('deck = "benches/loop.sp"', 'deck = "build/loop.sp"'))
    assert run(folder, config, doc) == 0
    generated = " ".join(table(doc).split())
    assert ("The bench loop simulates the mixer of ``sweeps/mixer_lvt90.spice``, whose switches are "
            "sky130_fd_pr__nfet_01v8_lvt with w=90 l=0.15 nf=18.") in generated
    assert "The benches settle and dac simulate the mixer of ``circuits/mixer.spice``" in generated


def test_own_markers_leave_the_other_table_alone(tmp_path):
    folder, config, doc = make_run(tmp_path)
    doc.write_text(DOC + "\n.. switches table start\n\nOld switches.\n\n.. switches table end\n")
    assert run(folder, config, doc, "--table", "switches") == 0
    assert "Old table." in table(doc)
    assert "58.4 pass" in table(doc, "switches") and "Old switches." not in doc.read_text()
    assert "--table switches``" in " ".join(table(doc, "switches").split())


@pytest.mark.parametrize("damage", ["no deck", "no include", "mixer without devices"])
def test_unreadable_switches_fail(tmp_path, damage):
    folder, config, doc = make_run(tmp_path)
    if damage == "no deck":
        (tmp_path / "benches" / "settle.sp").unlink()
    elif damage == "no include":
        (tmp_path / "circuits" / "mixer.spice").unlink()
    else:
        (tmp_path / "circuits" / "mixer.spice").write_text(".subckt mixer a b\n.ends mixer\n")
    assert run(folder, config, doc) == 2
    assert doc.read_text() == DOC


def test_commit_outside_a_repository_fails(tmp_path):
    with pytest.raises(crossings.RecordError):
        crossings.commit_text(tmp_path)


# unreadable inputs leave the document alone

@pytest.mark.parametrize("text", [
    None,
    "",
    "row,where,value\nphase_margin_diff,ss_m40_1v62_high,58\n",
    "row,where,value,unit,netlist\nphase_margin_diff,ss_m40_1v62_high,oops,deg,schematic\n",
    "row,where,value,unit,netlist\nphase_margin_diff,tt,58,deg,schematic\n",
    "row,where,value,unit,netlist\nnoise_figure,ss_m40_1v62_high,28,dB,schematic\n",
    "row,where,value,unit,netlist\nphase_margin_diff,ss_m40_1v62_high,58,deg,schematic\n"
    "phase_margin_diff,ss_m40_1v62_high,57,deg,schematic\n",
])
def test_garbled_or_missing_table_fails(tmp_path, text):
    folder, config, doc = make_run(tmp_path)
    values = folder / "spec" / "values.csv"
    if text is None:
        values.unlink()
    else:
        values.write_text(text)
    assert run(folder, config, doc) == 2
    assert doc.read_text() == DOC


def test_garbled_report_fails(tmp_path):
    folder, config, doc = make_run(tmp_path)
    (folder / "report.json").write_text("{")
    assert run(folder, config, doc) == 2
    assert doc.read_text() == DOC


@pytest.mark.parametrize("text", [DOC.replace(".. crossings table end\n", ""), DOC + "\n.. crossings table start\n"])
def test_document_without_its_markers_fails(tmp_path, text):
    folder, config, doc = make_run(tmp_path)
    doc.write_text(text)
    assert run(folder, config, doc) == 2
    assert doc.read_text() == text


# the project's configuration

ROOT = Path(__file__).resolve().parent.parent


def test_every_crossing_runs_once():
    corners, rows, _ = read_config(ROOT / "sweeps" / "crossings.toml")
    seen = sorted((corner.process, corner.temp, corner.vdd, corner.passives) for corner in corners)
    assert seen == sorted(itertools.product(["ss", "ff"], [-40, 125], [1.62, 1.98], ["low", "high"]))
    assert len({corner.name for corner in corners}) == 16

    hardest = {"ss_m40_1v62_high", "ss_m40_1v98_high", "ff_125_1v62_low", "ff_125_1v98_low"}
    for row in rows:
        expected = hardest if row.bench in ("trim", "startup") else {corner.name for corner in corners}
        assert set(row.corners) == expected, row.name


def test_limits_are_those_of_the_sign_off():
    reference = {}
    for name in ("downconverter.limits.toml", "downconverter.toml"):
        for entry in tomllib.loads((ROOT / "signoff" / name).read_text()).get("spec", []):
            reference[entry["name"]] = entry

    _, rows, _ = read_config(ROOT / "sweeps" / "crossings.toml")
    for row in rows:
        if row.printed:
            continue
        assert row.name in reference, row.name
        assert (row.low, row.high) == (reference[row.name].get("min"), reference[row.name].get("max")), row.name
        assert f"{row.bench}.{row.figure}" == reference[row.name]["figure"], row.name


SHORT = {"loop.pm_diff_deg", "loop.pm_cm_deg", "loop.pm_diff_off_deg", "loop.pm_cm_off_deg", "loop.gain_margin_db",
         "loop.bandwidth_mhz", "settle.settle_mv", "dac.half_step_mv", "dac.dac_step_mv", "noise.nf_dsb_db"}


def corner_settings(path):
    return [{key: entry.get(key) for key in ("name", "process", "vdd", "temp", "res", "cap")}
            for entry in tomllib.loads(path.read_text())["corner"]]


@pytest.mark.parametrize("name, deck_folder", [("crossings_short", "benches/"), ("switches", "build/switch_benches/")])
def test_short_sweeps_run_the_frozen_switch_benches_at_the_crossings(name, deck_folder):
    path = ROOT / "sweeps" / f"{name}.toml"
    crossed = corner_settings(ROOT / "sweeps" / "crossings.toml")
    locked = corner_settings(ROOT / "signoff" / "downconverter.limits.toml")
    expected = crossed if name == "crossings_short" else locked + crossed
    assert corner_settings(path) == expected

    corners, rows, decks = read_config(path)
    assert {f"{row.bench}.{row.figure}" for row in rows} == SHORT
    assert all(row.corners == [corner.name for corner in corners] for row in rows)
    assert decks == {bench: f"{deck_folder}{bench}.sp" for bench in ("loop", "settle", "dac", "noise")}


@pytest.mark.parametrize("name", ["crossings_short", "switches"])
def test_short_sweep_limits_are_those_of_the_sign_off(name):
    reference = {}
    for file in ("downconverter.limits.toml", "downconverter.toml"):
        for entry in tomllib.loads((ROOT / "signoff" / file).read_text()).get("spec", []):
            reference[entry["name"]] = entry
    crossed = {entry["name"]: entry for entry in tomllib.loads((ROOT / "sweeps" / "crossings.toml").read_text())["spec"]}

    _, rows, _ = read_config(ROOT / "sweeps" / f"{name}.toml")
    for row in rows:
        source = crossed[row.name] if row.name in crossed else reference[row.name]
        assert (row.low, row.high, row.stretch) == (source.get("min"), source.get("max"), bool(source.get("stretch")))
        assert f"{row.bench}.{row.figure}" == source["figure"], row.name


def test_candidate_mixer_has_the_ports_of_the_schematic_one():
    def ports(path):
        line = next(line for line in path.read_text().splitlines() if line.startswith(".subckt"))
        return line.split()[1:]

    assert ports(ROOT / "sweeps" / "mixer_lvt90.spice") == ports(ROOT / "circuits" / "mixer.spice")
    assert crossings.mixer_switches(ROOT / "sweeps" / "mixer_lvt90.spice") == [
        "sky130_fd_pr__nfet_01v8_lvt with w=90 l=0.15 nf=18"]
