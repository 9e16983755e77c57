"""Reading the values.csv that a signoff run leaves."""

import pytest

from measure.iq import RecordError
from measure.records import read_signoff_values, read_toml

TABLE = """row,where,value,unit,netlist
dac_step,tt sample 1,10.045721571,,schematic
dac_step,tt sample 2,9.9261478837,,schematic
lo_duty,ss_m40_1v62_rlow,0.824959,%,schematic
"""


def test_rows_come_back_with_float_values(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(TABLE)
    rows = read_signoff_values(path)
    assert [row["row"] for row in rows] == ["dac_step", "dac_step", "lo_duty"]
    assert rows[1]["where"] == "tt sample 2"
    assert rows[1]["value"] == pytest.approx(9.9261478837)
    assert rows[2]["unit"] == "%"


def test_missing_file_fails(tmp_path):
    with pytest.raises(RecordError, match="missing"):
        read_signoff_values(tmp_path / "values.csv")


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    ("row,where,value,unit,netlist\n", "no rows"),
    ("row,where,value\ndac_step,tt,1\n", "no column"),
    ("row,where,value,unit,netlist\ndac_step,tt,oops,,schematic\n", "not a number"),
    ("row,where,value,unit,netlist\ndac_step,tt,1.0\n", "fields"),
])
def test_garbled_tables_fail(tmp_path, text, message):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(RecordError, match=message):
        read_signoff_values(path)


def test_configuration_reads_as_toml(tmp_path):
    path = tmp_path / "x.toml"
    path.write_text('kind = "models"\n[[corner]]\nname = "tt"\nvdd = 1.8\n')
    config = read_toml(path)
    assert config["corner"][0]["vdd"] == pytest.approx(1.8)


def test_missing_or_garbled_configuration_fails(tmp_path):
    with pytest.raises(RecordError, match="missing"):
        read_toml(tmp_path / "x.toml")
    path = tmp_path / "x.toml"
    path.write_text("kind = \n")
    with pytest.raises(RecordError):
        read_toml(path)


def test_header_alone_gives_no_rows_only_when_asked(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n")
    assert read_signoff_values(path, allow_no_rows=True) == []
    with pytest.raises(RecordError, match="no rows"):
        read_signoff_values(path)
