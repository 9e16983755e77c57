"""I/Q fits on synthetic records of known phase and gain error."""

import math

import numpy as np
import pytest

from measure import chain_post
from measure.iq import RecordError, fit_tone, image_rejection_db, iq_figures

FREQUENCY = 900e6 / 256
PERIOD = 1 / FREQUENCY
REFERENCE = 5e-3


def uneven_time(start, stop, count=3000, seed=7):
    """Time points as uneven as a solver's."""
    steps = np.random.default_rng(seed).uniform(0.2, 1.8, count)
    return start + (stop - start) * np.concatenate([[0], np.cumsum(steps)]) / steps.sum()


def record(gain_i=10.0, gain_q=10.0, phase_i=30.0, quadrature=-90.0, offset=0.0, start=150e-9, periods=1.0):
    time = uneven_time(start, start + periods * PERIOD)
    angle = 2 * np.pi * FREQUENCY * time
    vi = gain_i * REFERENCE * np.cos(angle + math.radians(phase_i)) + offset
    vq = gain_q * REFERENCE * np.cos(angle + math.radians(phase_i + quadrature)) - offset
    return time, vi, vq


def figures(time, vi, vq):
    return iq_figures(fit_tone(time, vi, FREQUENCY), fit_tone(time, vq, FREQUENCY), REFERENCE)


# known answers

def test_tone_fit_recovers_amplitude_phase_and_offset():
    time = uneven_time(0, 3 * PERIOD)
    tone = fit_tone(time, 0.02 * np.cos(2 * np.pi * FREQUENCY * time - math.radians(40)) + 0.55, FREQUENCY)
    assert tone.amplitude == pytest.approx(0.02, rel=1e-4)
    assert tone.phase_deg == pytest.approx(-40, abs=0.01)
    assert tone.offset == pytest.approx(0.55, abs=1e-5)


def test_ideal_pair_has_no_error():
    result = figures(*record())
    assert result.gain_db == pytest.approx(20.0, abs=1e-3)
    assert result.phase_error_deg == pytest.approx(0, abs=0.01)
    assert result.gain_mismatch_db == pytest.approx(0, abs=1e-3)
    assert result.image_rejection_db > 70


def test_budget_corner_gives_31_1_db():
    # 2.5 degrees with 0.3 dB, the budget's own example
    result = figures(*record(gain_q=10 * 10 ** (0.3 / 20), quadrature=-92.5))
    assert result.phase_error_deg == pytest.approx(2.5, abs=0.01)
    assert result.gain_mismatch_db == pytest.approx(0.3, abs=0.002)
    assert result.image_rejection_db == pytest.approx(31.1, abs=0.05)


def test_factor_of_two_in_gain_is_seen():
    assert figures(*record(gain_i=20, gain_q=20)).gain_db == pytest.approx(20 * math.log10(20), abs=1e-3)
    assert figures(*record(gain_i=10, gain_q=20)).gain_mismatch_db == pytest.approx(6.0206, abs=1e-3)


def test_sign_of_the_phase_error():
    assert figures(*record(quadrature=-92)).phase_error_signed_deg == pytest.approx(2, abs=0.01)
    assert figures(*record(quadrature=-88)).phase_error_signed_deg == pytest.approx(-2, abs=0.01)
    assert figures(*record(quadrature=92)).phase_error_signed_deg == pytest.approx(2, abs=0.01)


def test_inverted_output_is_a_180_degree_error():
    # one output taken with its two wires swapped: I and Q are then 270 degrees apart, which is 90 the other way
    time, vi, vq = record(quadrature=-90)
    assert figures(time, vi, -vq).phase_error_deg == pytest.approx(0, abs=0.01)
    time, vi, vq = record(quadrature=0)
    assert figures(time, vi, vq).phase_error_deg == pytest.approx(90, abs=0.01)


def test_offset_does_not_move_the_fit():
    plain = figures(*record(gain_q=11))
    shifted = figures(*record(gain_q=11, offset=0.1))
    assert shifted.gain_i_db == pytest.approx(plain.gain_i_db, abs=1e-4)
    assert shifted.gain_q_db == pytest.approx(plain.gain_q_db, abs=1e-4)


def test_image_rejection_formula():
    assert image_rejection_db(1.0, 0.0) == math.inf
    assert image_rejection_db(10 ** (0.3 / 20), 2.5) == pytest.approx(31.1, abs=0.05)
    assert image_rejection_db(1.0, 1.0) == pytest.approx(41.2, abs=0.05)


# both orders

@pytest.mark.parametrize("gains", [(9.0, 12.0), (12.0, 9.0)])
def test_worse_channel_in_both_orders(gains):
    result = figures(*record(gain_i=gains[0], gain_q=gains[1], quadrature=-91.5))
    assert result.gain_db == pytest.approx(20 * math.log10(9.0 * REFERENCE / REFERENCE), abs=1e-3)
    assert result.gain_mismatch_db == pytest.approx(20 * math.log10(12 / 9), abs=1e-3)
    assert result.phase_error_deg == pytest.approx(1.5, abs=0.01)


def test_swapping_i_and_q_keeps_the_figures():
    time, vi, vq = record(gain_i=10, gain_q=10.5, quadrature=-93)
    ahead, behind = figures(time, vi, vq), figures(time, vq, vi)
    assert behind.phase_error_deg == pytest.approx(ahead.phase_error_deg, abs=1e-6)
    assert behind.gain_mismatch_db == pytest.approx(ahead.gain_mismatch_db, abs=1e-9)
    assert behind.image_rejection_db == pytest.approx(ahead.image_rejection_db, abs=1e-6)
    assert behind.gain_db == pytest.approx(ahead.gain_db, abs=1e-9)


# inputs that must fail

def test_truncated_record_fails():
    with pytest.raises(RecordError, match="periods"):
        figures(*record(periods=0.9))


def test_short_or_uneven_records_fail():
    with pytest.raises(RecordError):
        fit_tone([0, 1, 2], [0, 1, 2], FREQUENCY)
    time, vi, _ = record()
    with pytest.raises(RecordError, match="rise"):
        fit_tone(time[::-1], vi, FREQUENCY)
    vi = vi.copy()
    vi[100] = np.nan
    with pytest.raises(RecordError, match="finite"):
        fit_tone(time, vi, FREQUENCY)


def test_silent_output_fails():
    time, vi, vq = record()
    with pytest.raises(RecordError, match="no tone"):
        figures(time, vi, np.zeros_like(vq))


# the post step on files

def write_run(folder, time, vi, vq, log="bb_freq_hz = 3.515625e+06\nrf_peak_v = 5.000000e-03\n"):
    rows = "\n".join(f" {t:.12e}  {i:.12e}  {q:.12e}" for t, i, q in zip(time, vi, vq))
    (folder / "chain.dat").write_text(" time  vbi  vbq\n" + rows + "\n")
    (folder / "run.log").write_text(log)


def test_post_step_on_a_written_run(tmp_path):
    write_run(tmp_path, *record(gain_q=10 * 10 ** (0.3 / 20), quadrature=-92.5))
    result = chain_post.measure(tmp_path)
    assert result.image_rejection_db == pytest.approx(31.1, abs=0.05)


def test_post_step_fails_on_a_missing_file(tmp_path):
    with pytest.raises(RecordError, match="missing"):
        chain_post.measure(tmp_path)


def test_post_step_fails_on_a_garbled_line(tmp_path):
    write_run(tmp_path, *record())
    path = tmp_path / "chain.dat"
    lines = path.read_text().splitlines()
    lines[500] = " 1.2e-07  oops  3.0e-01"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(RecordError, match="not a number"):
        chain_post.measure(tmp_path)


def test_post_step_fails_on_a_cut_line(tmp_path):
    write_run(tmp_path, *record())
    path = tmp_path / "chain.dat"
    path.write_text(path.read_text()[:-20])
    with pytest.raises(RecordError, match="fields"):
        chain_post.measure(tmp_path)


def test_post_step_fails_without_the_tone_settings(tmp_path):
    write_run(tmp_path, *record(), log="rf_peak_v = 5e-3\n")
    with pytest.raises(RecordError, match="bb_freq_hz"):
        chain_post.measure(tmp_path)


def test_post_step_exit_code(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert chain_post.main() == 1
    write_run(tmp_path, *record())
    assert chain_post.main() == 0
    assert "image_rejection_db = " in capsys.readouterr().out
