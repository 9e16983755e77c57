"""Parameters of the real-number model from the block runs at one corner."""

import cmath
import dataclasses
import math

import numpy as np

from measure.iq import RecordError, record

SOURCE_OHM = 50.0
BITS = 6


@dataclasses.dataclass(frozen=True)
class Mixers:
    """Both mixers seen from their amplifiers at the tone, per volt of RF open circuit.

    Each channel is a Norton source: current (A, complex) into an admittance matrix
    (siemens), whose off-diagonal terms couple the two channels.
    """

    current: np.ndarray
    admittance: np.ndarray


def one_period(time, value, period, points=1024):
    """The mean of a record over its whole periods, on an even grid of one period."""
    time, value = record(time, value, minimum=16)
    periods = int(math.floor((time[-1] - time[0]) / period * (1 + 1e-9)))
    if periods < 1:
        raise RecordError(f"a gate record covers {(time[-1] - time[0]) / period:.3f} LO periods, less than one")

    grid = time[-1] - periods * period + np.arange(periods * points) * (period / points)
    samples = np.interp(grid, time, value)
    return grid[:points], samples.reshape(periods, points).mean(axis=0)


def conductance_curve(gate_v, conductance):
    """Switch-pair conductance as a function of its gate voltage, from a swept table."""
    gate_v = np.asarray(gate_v, dtype=float)
    conductance = np.clip(np.asarray(conductance, dtype=float), 0.0, None)
    if gate_v.size < 3 or gate_v.shape != conductance.shape:
        raise RecordError("the switch table needs matching gate and conductance columns of 3 points or more")
    if np.any(np.diff(gate_v) <= 0):
        raise RecordError("the switch table's gate voltages do not rise steadily")
    if not conductance[-1] > 0:
        raise RecordError("the switch does not conduct at the top of its table")
    return lambda voltage: np.interp(voltage, gate_v, conductance)


def mixers(time, gates, curve, source_ohm=SOURCE_OHM):
    """Norton view of both mixers at the fundamental, from one LO period of the four gates.

    gates holds the waveforms ip, qp, in and qn on the grid time (one period). With switch
    conductances g, the RF port at v_r and the baseband inputs at v_i and v_q,
    i_i = s_i v_r - c_i v_i, where s = g_p - g_n and c = g_p + g_n, and the source gives
    (v_s - v_r) / R_s = c_i v_r - s_i v_i + c_q v_r - s_q v_q. Eliminating v_r and keeping
    what reaches baseband (the mean of each periodic factor, and the fundamental of the one
    that multiplies the RF) gives each channel's Norton current and admittance.
    """
    time = np.asarray(time, dtype=float)
    period = (time[1] - time[0]) * time.size
    g = {name: curve(np.asarray(gates[name], dtype=float)) for name in ("ip", "qp", "in", "qn")}
    s_i, c_i = g["ip"] - g["in"], g["ip"] + g["in"]
    s_q, c_q = g["qp"] - g["qn"], g["qp"] + g["qn"]
    d = 1.0 / source_ohm + c_i + c_q

    # A tone at fLO + df reaches baseband as Re{X e^(j 2 pi df t)}, X the coefficient of e^(-j w t).
    turn = np.exp(2j * np.pi * time / period)
    current = np.array([np.mean(s_i / (source_ohm * d) * turn), np.mean(s_q / (source_ohm * d) * turn)])
    cross = np.mean(s_i * s_q / d)
    admittance = np.array([[np.mean(c_i - s_i**2 / d), -cross], [-cross, np.mean(c_q - s_q**2 / d)]])
    return Mixers(current, admittance)


def outputs(mix, input_ohm, transimpedance_ohm):
    """Differential baseband outputs (complex, per volt of RF) with the amplifiers attached.

    Each amplifier takes i = I_N - Y v with v = Z_in i at its input, and gives Z_T i.
    """
    z_in = np.diag(np.asarray(input_ohm, dtype=complex))
    current = np.linalg.solve(np.eye(2) + mix.admittance @ z_in, mix.current)
    return np.asarray(transimpedance_ohm, dtype=complex) * current


def wrap_deg(angle):
    return (angle + 180.0) % 360.0 - 180.0


def conversion(mix, out):
    """Model conversion of both channels: gains (V/V), the gates' quadrature error and
    each amplifier's phase at the tone (degrees), I taken as the phase reference."""
    if not (abs(out[0]) > 0 and abs(out[1]) > 0):
        raise RecordError("a channel carries no tone")
    reference = cmath.phase(mix.current[0])
    gate_error = wrap_deg(math.degrees(cmath.phase(mix.current[1]) - reference) - 90.0)
    return {
        "gain_i": abs(out[0]),
        "gain_q": abs(out[1]),
        "gate_error_deg": gate_error,
        "phase_i_deg": wrap_deg(math.degrees(cmath.phase(out[0] / mix.current[0]))),
        "phase_q_deg": wrap_deg(math.degrees(cmath.phase(out[1] / mix.current[1]))),
    }


def aperture(reversal_ns):
    """Width of the model's decision window (ns) from the comparator's reversal time.

    The regeneration deck turns the comparator's input over at a bisected time after the
    strobe, and the comparator follows the part before the turn when it comes later than
    reversal_ns. The model averages its output over a window from the strobe, and the window
    with its middle at that time is twice as wide.
    """
    if not (math.isfinite(reversal_ns) and reversal_ns > 0):
        raise RecordError(f"the comparator's reversal time {reversal_ns} ns is not a positive number")
    return 2.0 * reversal_ns


def dac(levels):
    """Offset, bit weights and half-step of one channel's DAC from its levels.

    levels maps (code, search) to the differential output in volts. The fit is linear:
    out = zero + sum of weight_k for each set bit + half while search is high.
    """
    if len(levels) < BITS + 2:
        raise RecordError(f"the DAC fit needs at least {BITS + 2} levels, it has {len(levels)}")
    rows, values = [], []
    for (code, search), value in sorted(levels.items()):
        if not 0 <= code < 2**BITS:
            raise RecordError(f"DAC code {code} is out of range")
        if not math.isfinite(value):
            raise RecordError(f"the DAC level at code {code} is not finite")
        rows.append([1.0] + [float((code >> bit) & 1) for bit in range(BITS)] + [float(search)])
        values.append(value)
    basis = np.array(rows)
    if np.linalg.matrix_rank(basis) < basis.shape[1]:
        raise RecordError("the DAC levels do not set every bit and the half-step apart")
    solution, *_ = np.linalg.lstsq(basis, np.array(values), rcond=None)
    zero, weights, half = solution[0], solution[1:-1], solution[-1]
    return {
        "weights_mv": [1e3 * weight for weight in weights],
        "half_mv": 1e3 * half,
        "static_offset_mv": 1e3 * (zero + weights[-1] + half),
    }
