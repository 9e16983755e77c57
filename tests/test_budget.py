"""Image-rejection budget and the reader of a signoff run's chain and model folders."""

import pytest

from measure.budget import budget_rejection_db, main, read_chain, read_model, worst
from measure.iq import RecordError


def chain_log(phase, mismatch, rejection):
    return f"gain_db = 20\nphase_error_deg = {phase}\ngain_mismatch_db = {mismatch}\nimage_rejection_db = {rejection}\n"


def model_log(phase, mismatch, rejection, gate):
    return (f"model_phase_error_deg = {phase}\nmodel_gain_mismatch_db = {mismatch}\n"
            f"image_rejection_db = {rejection}\ngate_phase_error_deg = {gate}\n")


def write(folder, bench, where, name, text):
    run = folder / "spec" / bench / where
    run.mkdir(parents=True, exist_ok=True)
    (run / name).write_text(text)


@pytest.fixture
def run(tmp_path):
    write(tmp_path, "chain", "tt", "post.log", chain_log(0.24, 0.005, 53.6))
    write(tmp_path, "chain", "tt_sample_10", "post.log", chain_log(0.9, 0.1, 39.1))
    write(tmp_path, "chain", "tt_sample_2", "post.log", chain_log(0.03, 0.02, 49.8))
    write(tmp_path, "chain", "ff_hot", "post.log", chain_log(0.31, 0.01, 51.3))
    write(tmp_path, "chain", "ss_cold_sample_1", "post.log", chain_log(1.91, 0.05, 34.9))
    return tmp_path


def test_budget_point_gives_31_1_db():
    assert budget_rejection_db(2.5, 0.3) == pytest.approx(31.1, abs=0.05)
    assert budget_rejection_db(2.5, 0.0) == pytest.approx(33.2, abs=0.05)
    assert budget_rejection_db(0.0, 0.3) == pytest.approx(35.3, abs=0.05)


def test_chain_points_come_back_in_corner_and_sample_order(run):
    points = read_chain(run)
    assert [point.where for point in points] == ["tt", "tt_sample_2", "tt_sample_10", "ss_cold_sample_1", "ff_hot"]
    sample = points[2]
    assert (sample.corner, sample.sample) == ("tt", 10)
    assert sample.phase_error_deg == pytest.approx(0.9)
    assert sample.gain_mismatch_db == pytest.approx(0.1)
    assert sample.image_rejection_db == pytest.approx(39.1)
    assert points[0].sample is None


def test_model_points_take_the_size_of_a_signed_phase_error(run):
    write(run, "model", "tt", "command.log", model_log(-0.42, 0.02, 48.5, 0.337))
    write(run, "model", "ss_cold", "command.log", model_log(0.2, 0.01, 52.0, 0.150))
    points = read_model(run)
    assert [point.where for point in points] == ["tt", "ss_cold"]
    assert points[0].phase_error_deg == pytest.approx(0.42)
    assert points[0].image_rejection_db == pytest.approx(48.5)
    assert points[0].gate_phase_error_deg == pytest.approx(0.337)
    assert points[1].phase_error_deg == pytest.approx(0.2)


def test_missing_model_folder_leaves_the_model_out(run, tmp_path, capsys):
    assert read_model(run) is None
    assert main([str(run), str(tmp_path / "budget.png")]) == 0
    assert "no model points" in capsys.readouterr().err
    assert (tmp_path / "budget.png").stat().st_size > 1000


def test_plot_with_model_points(run, tmp_path):
    write(run, "model", "tt", "command.log", model_log(0.3, 0.02, 50.1, 0.337))
    assert main([str(run), str(tmp_path / "budget.png")]) == 0
    assert (tmp_path / "budget.png").stat().st_size > 1000


@pytest.mark.parametrize("first, second", [((53.6, "tt"), (34.9, "ss_cold")), ((34.9, "ss_cold"), (53.6, "tt"))])
def test_worst_is_the_least_rejection_in_either_order(tmp_path, first, second):
    for rejection, where in (first, second):
        write(tmp_path, "chain", where, "post.log", chain_log(0.5, 0.01, rejection))
    lowest = worst(read_chain(tmp_path))
    assert (lowest.where, lowest.image_rejection_db) == ("ss_cold", pytest.approx(34.9))


def test_missing_chain_folder_fails(tmp_path):
    with pytest.raises(RecordError, match="missing"):
        read_chain(tmp_path)
    (tmp_path / "spec" / "chain").mkdir(parents=True)
    with pytest.raises(RecordError, match="no run folders"):
        read_chain(tmp_path)
    assert main([str(tmp_path), str(tmp_path / "budget.png")]) == 1
    assert not (tmp_path / "budget.png").exists()


@pytest.mark.parametrize("text, message", [
    ("phase_error_deg = 0.2\nimage_rejection_db = 50\n", "gain_mismatch_db"),
    ("phase_error_deg = 0.2\ngain_mismatch_db = x\nimage_rejection_db = 50\n", "not a number"),
    ("phase_error_deg = nan\ngain_mismatch_db = 0.1\nimage_rejection_db = 50\n", "not finite"),
])
def test_garbled_chain_line_fails(run, text, message):
    write(run, "chain", "ff_hot", "post.log", text)
    with pytest.raises(RecordError, match=message):
        read_chain(run)


def test_chain_run_without_its_log_fails(run):
    (run / "spec" / "chain" / "ss_cold").mkdir()
    with pytest.raises(RecordError, match="missing"):
        read_chain(run)


def test_garbled_or_missing_model_line_fails(run):
    write(run, "model", "tt", "command.log", "model_phase_error_deg = 0.3\nimage_rejection_db = 50\n")
    with pytest.raises(RecordError, match="gate_phase_error_deg"):
        read_model(run)
    (run / "spec" / "model" / "tt" / "command.log").unlink()
    with pytest.raises(RecordError, match="missing"):
        read_model(run)
