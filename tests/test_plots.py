"""Trial lines of the trim bench and the plots drawn from them."""

import pytest

from measure.iq import RecordError
from measure import plots
from measure.plots import main, read_trim

LOG = """Note: Simulation executed
pre_i               =  -1.803721e-05 from=  7.333330e-08 to=  1.733441e-07
pre_q               =  4.210000e-02 from=  7.333330e-08 to=  1.733441e-07
tstrobe             =  1.779334e-07
trial_code_i        =  4.800000e+01
trial 1: t 213.333 ns, code_i 48, code_q 16, out_i 156.774 mV, out_q -113.5 mV
trial_out_i         =  8.61054e-02
trial 2: t 284.444 ns, code_i 40, code_q 24, out_i 86.1054 mV, out_q -40.25 mV
trial 3: t 355.556 ns, code_i 36, code_q 28, out_i -4.2E-01 mV, out_q 3.5 mV
post_i              =  5.027175e-03 from=  5.744440e-07 to=  6.011345e-07
post_q              =  -2.1e-03 from=  5.744440e-07 to=  6.011345e-07
trimmed codes: I 36, Q 28
offset_mv = 5.02717
"""


def write(tmp_path, text):
    folder = tmp_path / "tt"
    folder.mkdir(exist_ok=True)
    (folder / "run.log").write_text(text)
    return folder


def test_trial_lines_parse_to_codes_and_outputs(tmp_path):
    record = read_trim(write(tmp_path, LOG) / "run.log")
    assert [trial.number for trial in record.trials] == [1, 2, 3]
    assert [trial.code_i for trial in record.trials] == [48, 40, 36]
    assert [trial.code_q for trial in record.trials] == [16, 24, 28]
    assert record.trials[0].time_ns == pytest.approx(213.333)
    assert record.trials[0].out_i_mv == pytest.approx(156.774)
    assert record.trials[0].out_q_mv == pytest.approx(-113.5)
    assert record.trials[2].out_i_mv == pytest.approx(-0.42)
    assert record.untrimmed_mv == (pytest.approx(-0.01803721), pytest.approx(42.1))
    assert record.trimmed_mv == (pytest.approx(5.027175), pytest.approx(-2.1))


def test_trim_plot_is_drawn(tmp_path):
    folder = write(tmp_path, LOG)
    assert main(["trim", str(folder), str(tmp_path / "trim.png")]) == 0
    assert (tmp_path / "trim.png").stat().st_size > 1000


@pytest.mark.parametrize("line, message", [
    ("trial 2: t 284.444 ns, code_i 40, code_q 24, out_i 86.1 mV", "garbled"),
    ("trial 2: t 284.444 ns, code_i 40, code_q 24, out_i x mV, out_q -40.25 mV", "garbled"),
    ("trial 2: t 284.444 ns, code_i 40.5, code_q 24, out_i 86.1 mV, out_q -40.25 mV", "6-bit code"),
    ("trial 2: t 284.444 ns, code_i 40, code_q 64, out_i 86.1 mV, out_q -40.25 mV", "6-bit code"),
    ("trial 4: t 284.444 ns, code_i 40, code_q 24, out_i 86.1 mV, out_q -40.25 mV", "numbered"),
])
def test_garbled_trial_line_fails(tmp_path, line, message):
    text = LOG.replace("trial 2: t 284.444 ns, code_i 40, code_q 24, out_i 86.1054 mV, out_q -40.25 mV", line)
    assert text != LOG
    with pytest.raises(RecordError, match=message):
        read_trim(write(tmp_path, text) / "run.log")


def test_log_without_trials_fails(tmp_path):
    text = "\n".join(line for line in LOG.splitlines() if not line.startswith("trial "))
    folder = write(tmp_path, text)
    with pytest.raises(RecordError, match="no trial lines"):
        read_trim(folder / "run.log")
    assert main(["trim", str(folder), str(tmp_path / "trim.png")]) == 1
    assert not (tmp_path / "trim.png").exists()


def test_missing_log_or_output_fails(tmp_path):
    with pytest.raises(RecordError, match="missing"):
        read_trim(tmp_path / "run.log")
    with pytest.raises(RecordError, match="post_q"):
        read_trim(write(tmp_path, LOG.replace("post_q ", "other ")) / "run.log")


def test_chain_usage_without_a_command_still_reads_a_chain_folder(tmp_path, capsys):
    assert main([str(tmp_path), str(tmp_path / "chain.png")]) == 1
    assert "missing" in capsys.readouterr().err


def strobe_lines(rows):
    return "\n".join(" ".join(f"{row[0]:.6e} {value:.6e}" for value in row[1:]) for row in rows) + "\n"


def strobe_rows(count=40):
    # strobe at 2 ns, decision and rdy at 4 ns, code from 16 to 24 at rdy
    rows = []
    for index in range(count):
        t = 0.25e-9 * index
        strobe = 1.8 if t >= 2e-9 else 0.0
        ready = 1.8 if t >= 4e-9 else 0.0
        rows.append((t, strobe, 0.0, ready, 24 if ready else 16, -0.16))
    return rows


def test_strobe_record_draws(tmp_path):
    (tmp_path / "trim_strobe.txt").write_text(strobe_lines(strobe_rows()))
    plots.strobe_record(tmp_path, tmp_path / "strobe.png")
    assert (tmp_path / "strobe.png").stat().st_size > 1000


def test_strobe_columns_in_order(tmp_path):
    (tmp_path / "trim_strobe.txt").write_text(strobe_lines(strobe_rows()))
    time, strobe, decision, ready, code_i, out_i = plots.read_strobe(tmp_path / "trim_strobe.txt")
    assert time[8] == pytest.approx(2e-9)
    assert (strobe[7], strobe[8]) == (0.0, 1.8)
    assert (code_i[15], code_i[16]) == (16, 24)
    assert out_i[0] == pytest.approx(-0.16)


@pytest.mark.parametrize("damage", ["missing", "garbled", "short", "scale", "backwards"])
def test_strobe_record_refuses_bad_input(tmp_path, damage):
    rows = strobe_rows()
    text = strobe_lines(rows)
    if damage == "garbled":
        text = text.replace("1.800000e+00", "1.8x", 1)
    elif damage == "short":
        text = strobe_lines(rows[:5])
    elif damage == "scale":
        lines = text.splitlines()
        words = lines[3].split()
        words[2] = "9.9e-9"
        lines[3] = " ".join(words)
        text = "\n".join(lines) + "\n"
    elif damage == "backwards":
        text = strobe_lines(rows[::-1])
    if damage != "missing":
        (tmp_path / "trim_strobe.txt").write_text(text)
    with pytest.raises(RecordError):
        plots.read_strobe(tmp_path / "trim_strobe.txt")
