"""Trial residuals from LO-period averages, on records of known settling."""

import math
from pathlib import Path

import numpy as np
import pytest

from measure import trial_residual
from measure.iq import RecordError
from measure.records import read_table
from measure.trial_residual import (LO_PERIOD, NotExponential, Residual, Trial, main, period_average,
                                    read_trials, residual_at_end, residuals, worst_mv)

CASES = Path(__file__).parent / "cases"
TAU = 15e-9


def solver_time(start, stop, seed=5):
    """Time points as uneven as the trim bench's, at most a fortieth of an LO period apart."""
    steps = np.random.default_rng(seed).uniform(0.3, 1.0, int((stop - start) / (0.3 * LO_PERIOD / 40)) + 10)
    time = start + np.concatenate([[0], np.cumsum(steps)]) * LO_PERIOD / 40
    return time[time <= stop]


def ripple(time, volts=5e-3):
    angle = 2 * np.pi * time / LO_PERIOD
    return volts * (np.cos(angle + 0.4) + 0.6 * np.cos(2 * angle + 1.1))


def search_record(changes, steps, stop, tau=TAU):
    """Output after code changes at the given times, each a step that settles with tau, plus LO ripple."""
    time = solver_time(0, stop)
    value = ripple(time)
    for change, step in zip(changes, steps):
        late = time > change
        value[late] += step * -np.expm1(-(time[late] - change) / tau)
    return time, value


def exact(changes, steps, at, tau=TAU):
    return -sum(step * math.exp(-(at - change) / tau) for change, step in zip(changes, steps) if change < at)


# known answers

@pytest.mark.parametrize("step", [0.16, -0.16, 0.08])
def test_residual_of_one_exponential_through_ripple(step):
    time, value = search_record([10e-9], [step], 80e-9)
    strobe = 76e-9
    found = trial_residual.trial_residual(time, value, strobe, 10e-9)
    assert found == pytest.approx(exact([10e-9], [step], strobe), rel=0.01)
    assert abs(found) > 0.5e-3


def test_period_average_removes_lo_ripple():
    time = solver_time(0, 20e-9)
    assert period_average(time, 0.3 + ripple(time, 0.05), 15e-9) == pytest.approx(0.3, abs=50e-6)


def test_settled_output_reads_zero():
    time = solver_time(0, 80e-9)
    assert trial_residual.trial_residual(time, 0.02 + ripple(time), 76e-9, 0) == 0.0


def test_denominator_near_zero_does_not_blow_up():
    assert residual_at_end(0.1, 0.1 + 2e-6, 0.1 + 4e-6) == 0.0


def test_settle_bench_waveform_against_its_dc_final_value():
    # The settle bench at tt, schematic, frozen LO state (ip, qn) with 2 pF and 20 kohm:
    # 160 mV trial at 20.0 to 20.1 ns, output 2.13402 mV below its DC final value at 85.1 ns.
    table = read_table(CASES / "settle_ip_qn_tt.dat", ["time", "vbi"])
    found = trial_residual.trial_residual(table["time"], table["vbi"], table["time"][-1], 20.1e-9)
    assert found == pytest.approx(-2.13402e-3, abs=0.03e-3)


# the search

SEARCH = [Trial(1, 214.5e-9, 217.5e-9, 218.0e-9), Trial(2, 285.6e-9, 288.6e-9, 288.1e-9),
          Trial(3, 356.7e-9, 359.7e-9, 359.7e-9)]


def test_each_trial_sees_its_own_code_change():
    changes_i, steps_i = [217.5e-9, 288.6e-9], [-0.16, 0.08]
    changes_q, steps_q = [218.0e-9, 288.1e-9], [-0.16, -0.08]
    time, vbi = search_record(changes_i, steps_i, 360e-9)
    vbq = search_record(changes_q, steps_q, 360e-9)[1]
    found = residuals(SEARCH, time, vbi, vbq, release=1.4e-9)
    assert [entry.number for entry in found] == [1, 2, 3]
    assert found[0].residual_i == 0.0 and found[0].residual_q == 0.0
    for entry, trial in zip(found[1:], SEARCH[1:]):
        assert entry.residual_i == pytest.approx(exact(changes_i, steps_i, trial.strobe), rel=0.02)
        assert entry.residual_q == pytest.approx(exact(changes_q, steps_q, trial.strobe), rel=0.02)
    assert found[2].residual_i < 0 < found[2].residual_q


@pytest.mark.parametrize("found", [
    [Residual(1, 1e-3, -2e-3), Residual(2, 0.5e-3, 0.0)],
    [Residual(1, 0.0, 0.5e-3), Residual(2, -2e-3, 1e-3)],
])
def test_worst_over_channels_and_trials(found):
    assert worst_mv(found) == pytest.approx(2.0)
    assert worst_mv(found[::-1]) == pytest.approx(2.0)


# what can't give a figure

@pytest.mark.parametrize("averages, bound", [((0.10, 0.11, 0.12), 0.01), ((0.10, 0.11, 0.105), -0.01),
                                             ((0.10, 0.11, 0.13), 0.02), ((0.10, 0.09, 0.095), 0.01)])
def test_no_decaying_exponential_gives_the_larger_move(averages, bound):
    with pytest.raises(NotExponential) as error:
        residual_at_end(*averages)
    assert error.value.bound == pytest.approx(bound)


def test_windows_before_the_code_change_fail():
    time, value = search_record([10e-9], [0.16], 80e-9)
    with pytest.raises(RecordError):
        trial_residual.trial_residual(time, value, 45e-9, 10e-9)


def test_window_outside_the_record_fails():
    time, value = search_record([10e-9], [0.16], 70e-9)
    with pytest.raises(RecordError):
        trial_residual.trial_residual(time, value, 76e-9, 10e-9)


TRIAL_LINE = "trial {}: t {} ns, code_i 32, code_q 32, out_i 0.01 mV, out_q -0.02 mV, rdy_i 3.0 ns, rdy_q 3.5 ns"


RUN_I = ([217.5e-9, 288.5e-9], [-0.16, 0.08])
RUN_Q = ([218.0e-9, 289.0e-9], [-0.16, -0.08])


def write_run(folder, lines, stop=360e-9):
    time, vbi = search_record(*RUN_I, stop)
    vbq = search_record(*RUN_Q, stop)[1]
    (folder / "run.log").write_text("\n".join(["start state: fine", *lines, "done_ns = 604.2"]) + "\n")
    rows = [" time vbi vbq"] + [f" {t:.10e} {i:.10e} {q:.10e}" for t, i, q in zip(time, vbi, vbq)]
    (folder / "trim_outputs.dat").write_text("\n".join(rows) + "\n")


def test_run_folder_prints_the_worst(tmp_path, capsys, monkeypatch):
    write_run(tmp_path, [TRIAL_LINE.format(1, 214.5), TRIAL_LINE.format(2, 285.5), TRIAL_LINE.format(3, 356.5)])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main() == 0
    printed = capsys.readouterr().out
    expected = 1e3 * max(abs(exact(changes, steps, strobe)) for strobe in (285.5e-9, 356.5e-9)
                         for changes, steps in (RUN_I, RUN_Q))
    value = float(printed.split("residual_run_mv = ")[1].split()[0])
    assert value == pytest.approx(expected, rel=0.02)
    assert "trial 3 residual at the strobe" in printed


@pytest.mark.parametrize("lines", [
    [],
    ["trial 1: t 214.5 ns, code_i 32, code_q 32, out_i 0.01 mV, out_q -0.02 mV"],
    ["trial 1: t 214.5 ns, code_i 32, code_q 32, out_i 0.01 mV, out_q -0.02 mV, rdy_i 3.0 ns, rdy_q x ns"],
    [TRIAL_LINE.format(1, 214.5), TRIAL_LINE.format(3, 356.5)],
])
def test_missing_or_garbled_trial_lines_fail(tmp_path, lines):
    write_run(tmp_path, lines)
    with pytest.raises(RecordError):
        read_trials(tmp_path / "run.log")


def test_missing_or_garbled_record_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main() == 1
    write_run(tmp_path, [TRIAL_LINE.format(1, 214.5)])
    (tmp_path / "trim_outputs.dat").write_text(" time vbi vbq\n 1e-9 0.1 nope\n")
    assert main() == 1
    (tmp_path / "trim_outputs.dat").unlink()
    assert main() == 1


def test_output_that_does_not_settle_is_bounded_by_its_moves(tmp_path, capsys, monkeypatch):
    time = solver_time(0, 220e-9)
    bump = 1e-3 * np.exp(-(((time - 194.5e-9) / 3e-9) ** 2))
    rows = [" time vbi vbq"] + [f" {t:.10e} {i:.10e} 0.0" for t, i in zip(time, bump)]
    (tmp_path / "trim_outputs.dat").write_text("\n".join(rows) + "\n")
    (tmp_path / "run.log").write_text(TRIAL_LINE.format(1, 214.5) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main() == 0
    printed = capsys.readouterr().out
    assert "trial 1 I" in printed and "not one exponential" in printed
    value = float(printed.split("residual_run_mv = ")[1].split()[0])
    averages = [period_average(time, bump, 214.5e-9 - count * 20e-9) for count in (2, 1, 0)]
    assert value == pytest.approx(1e3 * max(abs(averages[1] - averages[0]), abs(averages[2] - averages[1])))
