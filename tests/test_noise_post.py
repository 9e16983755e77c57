import pytest

from measure.iq import RecordError
from measure.noise_post import device_shares, read_raw

HEADER = """Title: noise bench
Date: Mon Dec 21 20:00:00  2026
Plotname: Noise Spectral Density Curves - (V^2 or A^2)/Hz
Flags: real
No. Variables: {count}
No. Points: 1
Variables:
{variables}Values:
 0\t{values}
"""


def raw(tmp_path, vectors):
    names = list(vectors)
    variables = "".join(f"\t{index}\t{name}\tvoltage-density\n" for index, name in enumerate(names))
    values = "\n\t".join(repr(vectors[name]) for name in names)
    path = tmp_path / "noise_devices.raw"
    path.write_text(HEADER.format(count=len(names), variables=variables, values=values))
    return path


def spectrum(pair, sink):
    # device totals and one part each, output noise from the totals (in V/rtHz)
    return {
        "frequency": 2e6,
        "onoise_spectrum": (pair ** 2 + sink ** 2) ** 0.5,
        "onoise.m.xtia_i.xamplifier.xin_p_a.msky130_fd_pr__pfet_01v8_lvt": pair,
        "onoise.m.xtia_i.xamplifier.xin_p_a.msky130_fd_pr__pfet_01v8_lvt.id": pair,
        "onoise_r.xtia_i.xamplifier.xdeg_n.rbody": sink,
        "onoise_r.xtia_i.xamplifier.xdeg_n.rbody_thermal": sink,
    }


def test_shares_of_known_powers(tmp_path):
    shares = device_shares(read_raw(raw(tmp_path, spectrum(3e-8, 4e-8))))
    assert shares[0][0] == "xtia_i.xamplifier.xdeg_n"
    assert shares[0][1] == pytest.approx(0.64)
    assert shares[1][1] == pytest.approx(0.36)


def test_order_follows_the_powers(tmp_path):
    shares = device_shares(read_raw(raw(tmp_path, spectrum(4e-8, 3e-8))))
    assert [path for path, _ in shares] == ["xtia_i.xamplifier.xin_p", "xtia_i.xamplifier.xdeg_n"]
    assert shares[0][1] == pytest.approx(0.64)


def test_halves_count_once(tmp_path):
    vectors = spectrum(3e-8, 4e-8)
    vectors["onoise.m.xtia_i.xamplifier.xin_p_b.msky130_fd_pr__pfet_01v8_lvt"] = 3e-8
    vectors["onoise_spectrum"] = (2 * 3e-8 ** 2 + 4e-8 ** 2) ** 0.5
    shares = dict(device_shares(read_raw(raw(tmp_path, vectors))))
    assert shares["xtia_i.xamplifier.xin_p"] == pytest.approx(18 / 34)


def test_missing_file_fails(tmp_path):
    with pytest.raises(RecordError):
        read_raw(tmp_path / "noise_devices.raw")


def test_garbled_value_fails(tmp_path):
    path = raw(tmp_path, spectrum(3e-8, 4e-8))
    path.write_text(path.read_text().replace("0\t", "0\tnot-a-number\n\t", 1))
    with pytest.raises(RecordError):
        read_raw(path)


def test_truncated_values_fail(tmp_path):
    path = raw(tmp_path, spectrum(3e-8, 4e-8))
    text = path.read_text()
    path.write_text(text[: text.rindex("\n\t")] + "\n")
    with pytest.raises(RecordError):
        read_raw(path)


def test_record_without_devices_fails(tmp_path):
    with pytest.raises(RecordError):
        device_shares(read_raw(raw(tmp_path, {"frequency": 2e6, "onoise_spectrum": 1e-8})))
