import math
import shutil
import subprocess

import numpy as np
import pytest

from measure.iq import RecordError, image_rejection_db
from model import fit, run

PERIOD = 1 / 900e6
POINTS = 1024


def square_gates(q_delay=0.0, high=1.8):
    """Ideal 50% gates, qp a quarter period (plus q_delay) after ip."""
    time = np.arange(POINTS) * PERIOD / POINTS

    def pulse(delay):
        return high * (((time - delay) % PERIOD) < PERIOD / 2)

    quarter = PERIOD / 4
    gates = {"ip": pulse(0.0), "qp": pulse(quarter + q_delay), "in": pulse(2 * quarter), "qn": pulse(3 * quarter + q_delay)}
    return time, gates


def step_curve(conductance=0.025):
    return fit.conductance_curve([0.0, 0.9, 0.91, 1.8], [0.0, 0.0, conductance, conductance])


# one period of a record


def test_one_period_averages_whole_periods():
    time = np.linspace(0, 5.5 * PERIOD, 20001)
    value = 0.3 + np.sin(2 * np.pi * time / PERIOD)
    grid, folded = fit.one_period(time, value, PERIOD, points=256)
    assert grid.size == 256
    expected = 0.3 + np.sin(2 * np.pi * grid / PERIOD)
    assert np.max(np.abs(folded - expected)) < 1e-3


def test_one_period_rejects_short_and_garbled_records():
    time = np.linspace(0, 0.8 * PERIOD, 100)
    with pytest.raises(RecordError):
        fit.one_period(time, np.zeros_like(time), PERIOD)
    time = np.linspace(0, 3 * PERIOD, 100)
    with pytest.raises(RecordError):
        fit.one_period(time[::-1], np.zeros_like(time), PERIOD)
    value = np.zeros_like(time)
    value[10] = np.nan
    with pytest.raises(RecordError):
        fit.one_period(time, value, PERIOD)


def test_conductance_curve_interpolates_and_rejects_bad_tables():
    curve = fit.conductance_curve([0.0, 1.0, 2.0], [0.0, 0.01, 0.03])
    assert curve(1.5) == pytest.approx(0.02)
    assert curve(-1.0) == 0.0
    with pytest.raises(RecordError):
        fit.conductance_curve([0.0, 2.0, 1.0], [0.0, 0.01, 0.03])
    with pytest.raises(RecordError):
        fit.conductance_curve([0.0, 1.0, 2.0], [0.0, 0.0, 0.0])


# mixers


def test_ideal_square_mixers_give_two_over_pi():
    conductance = 0.025
    time, gates = square_gates()
    mixers = fit.mixers(time, gates, step_curve(conductance))
    total = 1 / 50 + 2 * conductance
    expected = 2 / math.pi * conductance / (50 * total)
    assert abs(mixers.current[0]) == pytest.approx(expected, rel=2e-3)
    assert abs(mixers.current[1]) == pytest.approx(expected, rel=2e-3)
    assert mixers.admittance[0, 0] == pytest.approx(conductance - conductance**2 / total, rel=1e-3)
    assert abs(mixers.admittance[0, 1]) < 1e-3 * mixers.admittance[0, 0]


def test_gate_delay_is_the_quadrature_error_with_its_sign():
    shift_deg = 2.0
    delay = shift_deg / 360 * PERIOD
    for sign in (1, -1):
        time, gates = square_gates(q_delay=sign * delay)
        mixers = fit.mixers(time, gates, step_curve())
        out = fit.outputs(mixers, [0, 0], [1000, 1000])
        assert fit.conversion(mixers, out)["gate_error_deg"] == pytest.approx(sign * shift_deg, abs=0.4)


def test_outputs_divide_the_norton_current_at_the_amplifier_input():
    mixers = fit.Mixers(np.array([1e-3, 1e-3j]), np.array([[0.01, 0.0], [0.0, 0.02]]))
    out = fit.outputs(mixers, [10.0, 10.0], [2000.0, -2000.0])
    assert out[0] == pytest.approx(2000 * 1e-3 / 1.1)
    assert out[1] == pytest.approx(-2000 * 1e-3j / 1.2)


def test_conversion_takes_each_amplifier_phase_apart_from_the_gates():
    mixers = fit.Mixers(np.array([1e-3, 1e-3j]), np.zeros((2, 2)))
    out = mixers.current * 2000 * np.exp(-1j * np.radians([15.0, 17.0]))
    result = fit.conversion(mixers, out)
    assert result["gain_i"] == pytest.approx(2.0)
    assert result["gain_q"] == pytest.approx(2.0)
    assert result["gate_error_deg"] == pytest.approx(0.0, abs=1e-9)
    assert result["phase_i_deg"] == pytest.approx(-15.0)
    assert result["phase_q_deg"] == pytest.approx(-17.0)
    with pytest.raises(RecordError):
        fit.conversion(mixers, np.array([0.0, 1.0]))


# trim DAC


def dac_levels(weights_mv, half_mv, zero_mv):
    levels = {}
    for code in (0, 1, 2, 4, 8, 16, 32, 63):
        level = zero_mv + sum(weight for bit, weight in enumerate(weights_mv) if code >> bit & 1)
        levels[(code, 0)] = 1e-3 * level
    levels[(32, 1)] = 1e-3 * (zero_mv + weights_mv[5] + half_mv)
    return levels


def test_aperture_is_the_window_centred_on_the_reversal():
    assert fit.aperture(0.65) == pytest.approx(1.3)
    for bad in (0.0, -0.1, math.nan):
        with pytest.raises(RecordError):
            fit.aperture(bad)


def test_dac_fit_recovers_weights_half_step_and_offset():
    weights = [9.8, 20.3, 39.5, 80.9, 159.0, 321.0]
    result = fit.dac(dac_levels(weights, -4.8, -317.0))
    assert result["weights_mv"] == pytest.approx(weights, abs=1e-9)
    assert result["half_mv"] == pytest.approx(-4.8, abs=1e-9)
    assert result["static_offset_mv"] == pytest.approx(-317.0 + 321.0 - 4.8, abs=1e-9)


def test_dac_fit_rejects_missing_and_garbled_levels():
    levels = dac_levels([10, 20, 40, 80, 160, 320], -5, -315)
    without_search = {key: value for key, value in levels.items() if key[1] == 0}
    with pytest.raises(RecordError):
        fit.dac(without_search)
    short = dict(list(levels.items())[:5])
    with pytest.raises(RecordError):
        fit.dac(short)
    levels[(16, 0)] = math.nan
    with pytest.raises(RecordError):
        fit.dac(levels)


# the bench's readers


def test_channel_parameters_fail_on_a_missing_line(tmp_path):
    (tmp_path / "run.log").write_text("switch_s0 = 0\nzin_re_i0 = 1\n")
    with pytest.raises(RecordError):
        run.channel_parameters(tmp_path, 1.8)


def comparator_logs(tmp_path, threshold_text):
    threshold = tmp_path / "threshold"
    regeneration = tmp_path / "regeneration"
    threshold.mkdir()
    regeneration.mkdir()
    (threshold / "run.log").write_text(threshold_text)
    (regeneration / "run.log").write_text(
        "reversal_ns = 0.64\nregeneration_tau_ps = 126\ndecision_1uv_ns = 4.28\nrdy_after_out_ns = 0.92\n")
    return threshold, regeneration


def test_comparator_parameters_take_the_aperture_and_rdy_delay(tmp_path):
    logs = comparator_logs(tmp_path, "threshold_i_mv = 0.1\nthreshold_q_mv = -0.1\ncmp_delay_ns = 2.3\n"
                                     "rdy_delay_ns = 3.2\n")
    values, regenerating = run.comparator_parameters(*logs)
    assert values["rdy_delay_ns"] == pytest.approx(3.2)
    assert values["aperture_ns"] == pytest.approx(1.28)
    assert regenerating["regeneration_tau_ps"] == pytest.approx(126)


def test_comparator_parameters_fail_without_the_rdy_delay(tmp_path):
    logs = comparator_logs(tmp_path, "threshold_i_mv = 0.1\nthreshold_q_mv = -0.1\ncmp_delay_ns = 2.3\n")
    with pytest.raises(RecordError):
        run.comparator_parameters(*logs)


def test_deck_keeps_only_cells_that_the_netlist_lacks(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt lo_core a b\n.ends lo_core\n.subckt tia a b\n.ends tia\n")
    text = run.deck(run.ROOT / "benches/chain.sp", tmp_path / "header.spice", netlist)
    assert ".subckt downconverter" in text
    assert ".include ../circuits" not in text
    text = run.deck(run.ROOT / "benches/lo.sp", tmp_path / "header.spice", netlist)
    assert ".subckt" not in text


# the model in Icarus


def model_arguments(**changes):
    values = {
        "gain_i": 11.0, "gain_q": 11.0 * 10 ** (0.2 / 20), "phase_i_deg": -15.0, "phase_q_deg": -15.5,
        "gate_error_deg": 1.2, "offset_i_mv": 47.0, "offset_q_mv": -123.0, "half_i_mv": -5.0,
        "half_q_mv": -5.0, "threshold_i_mv": 0.0, "threshold_q_mv": 0.0, "aperture_ns": 1.3,
        "cmp_delay_ns": 2.0, "rdy_delay_ns": 3.0,
    }
    for bit in range(6):
        values[f"weight_i{bit}_mv"] = 10.0 * 2**bit
        values[f"weight_q{bit}_mv"] = 10.0 * 2**bit
    values.update(changes)
    return [f"+{name}={value}" for name, value in values.items()]


@pytest.fixture(scope="module")
def model_image(tmp_path_factory):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is needed to test the model")
    image = tmp_path_factory.mktemp("model") / "model.vvp"
    sources = [run.ROOT / "model/model_bench.sv", run.ROOT / "model/downconverter_model.sv", run.ROOT / "rtl/trim_sar.sv"]
    subprocess.run(["iverilog", "-g2012", "-o", str(image), *map(str, sources)], check=True)
    return image


def run_model(image, arguments):
    result = subprocess.run(["vvp", "-n", str(image), *arguments], capture_output=True, text=True)
    values = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        if value:
            values[name] = float(value)
    return result.returncode, values


def test_model_follows_its_equations(model_image):
    code, values = run_model(model_image, model_arguments())
    assert code == 0
    phase_error = 1.2 - 0.5
    assert values["phase_error_deg"] == pytest.approx(phase_error, abs=1e-3)
    assert values["gain_mismatch_db"] == pytest.approx(0.2, abs=1e-4)
    assert values["gain_i_db"] == pytest.approx(20 * math.log10(11.0), abs=1e-4)
    assert values["image_rejection_db"] == pytest.approx(image_rejection_db(10 ** (0.2 / 20), phase_error), abs=0.01)


def test_model_trims_both_channels_to_half_a_step(model_image):
    code, values = run_model(model_image, model_arguments())
    assert code == 0
    assert values["code_i"] == 27 and values["code_q"] == 44
    assert abs(values["offset_i_mv"]) <= 5.0 and abs(values["offset_q_mv"]) <= 5.0
    assert values["done_ns"] < 640


@pytest.mark.parametrize("name", ["gain_q", "rdy_delay_ns", "aperture_ns"])
def test_model_stops_on_a_missing_parameter(model_image, name):
    arguments = [argument for argument in model_arguments() if not argument.startswith(f"+{name}=")]
    code, values = run_model(model_image, arguments)
    assert code != 0
    assert "image_rejection_db" not in values


# The I code steps from 31 to 33 (-10 to +10 mV) at a given time after the strobe, or
# before it when the time is negative, and the Q code stays at 31.
COMPARATOR_BENCH = """
`timescale 1ns / 1ps
module comparator_bench;
  logic [5:0] code_i = 6'd31, code_q = 6'd31;
  logic cmp_clk = 1'b0;
  logic cmp_i, cmp_q, rdy_i, rdy_q;
  real step_ns, high_ns;
  downconverter_model model (.code_i, .code_q, .search(1'b1), .cmp_clk, .cmp_i, .cmp_q, .rdy_i, .rdy_q,
                             .bb_i(), .bb_q());
  initial begin
    if (!$value$plusargs("step_ns=%f", step_ns)) $fatal(1, "step_ns");
    if (!$value$plusargs("high_ns=%f", high_ns)) $fatal(1, "high_ns");
    if (step_ns < 0) code_i = 6'd33;
    #10 cmp_clk = 1'b1;
    fork
      if (step_ns >= 0) #(step_ns) code_i = 6'd33;
      #(high_ns) cmp_clk = 1'b0;
      begin
        @(posedge cmp_i) $display("cmp_i_rose_ns = %.3f", $realtime - 10.0);
      end
      begin
        @(posedge rdy_i) $display("rdy_i_rose_ns = %.3f", $realtime - 10.0);
        @(negedge rdy_i) $display("rdy_i_fell_ns = %.3f", $realtime - 10.0);
      end
    join_none
    #40 $display("cmp_i = %0d", cmp_i);
    $display("cmp_q = %0d", cmp_q);
    $display("rdy_i = %0d", rdy_i);
    $finish;
  end
endmodule
"""


@pytest.fixture(scope="module")
def comparator_image(tmp_path_factory):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is needed to test the model")
    folder = tmp_path_factory.mktemp("comparator")
    (folder / "comparator_bench.sv").write_text(COMPARATOR_BENCH)
    image = folder / "comparator.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(folder / "comparator_bench.sv"),
                    str(run.ROOT / "model/downconverter_model.sv")], check=True)
    return image


def strobe(image, step_ns, high_ns=35.5):
    code, values = run_model(image, model_arguments(offset_i_mv=0.0, offset_q_mv=0.0)
                             + [f"+step_ns={step_ns}", f"+high_ns={high_ns}"])
    assert code == 0
    return values


def test_comparator_decides_after_its_delays_and_rdy_falls_with_the_clock(comparator_image):
    values = strobe(comparator_image, step_ns=20.0)
    assert values["cmp_i"] == 0 and values["cmp_q"] == 0
    values = strobe(comparator_image, step_ns=-1.0)
    assert values["cmp_i"] == 1 and values["cmp_q"] == 0
    assert values["cmp_i_rose_ns"] == pytest.approx(2.0, abs=0.01)
    assert values["rdy_i_rose_ns"] == pytest.approx(3.0, abs=0.01)
    assert values["rdy_i_fell_ns"] == pytest.approx(35.5, abs=0.01)


def test_comparator_averages_the_output_over_its_aperture(comparator_image):
    # The mean over the 1.3 ns window is above zero once +10 mV holds for more than half
    # of it, so a step 0.55 ns after the strobe still counts and one at 0.75 ns not.
    assert strobe(comparator_image, step_ns=0.0)["cmp_i"] == 1
    assert strobe(comparator_image, step_ns=0.55)["cmp_i"] == 1
    assert strobe(comparator_image, step_ns=0.75)["cmp_i"] == 0
    assert strobe(comparator_image, step_ns=1.5)["cmp_i"] == 0


def test_comparator_reset_before_its_decision_gives_none(comparator_image):
    values = strobe(comparator_image, step_ns=-1.0, high_ns=1.5)
    assert values["cmp_i"] == 0 and values["rdy_i"] == 0
    assert "cmp_i_rose_ns" not in values and "rdy_i_rose_ns" not in values
