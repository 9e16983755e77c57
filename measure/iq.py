"""Sine fits and I/Q figures of a coherent baseband record."""

import dataclasses
import math

import numpy as np


class RecordError(ValueError):
    """A record that can't give a figure: missing, garbled, truncated or not finite."""


@dataclasses.dataclass(frozen=True)
class Tone:
    amplitude: float
    phase_deg: float
    offset: float


@dataclasses.dataclass(frozen=True)
class IQFigures:
    gain_i_db: float
    gain_q_db: float
    gain_db: float
    phase_error_signed_deg: float
    phase_error_deg: float
    gain_mismatch_db: float
    image_rejection_db: float


def record(time, value, minimum=8):
    """Time and value of a record as arrays; mismatched, short, non-finite or unordered ones fail."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < minimum:
        raise RecordError(f"a record needs matching time and value columns of {minimum} points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise RecordError("the record holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise RecordError("the record's time does not rise steadily")
    return time, value


def fit_tone(time, value, frequency, periods=1, points_per_period=2048):
    """Amplitude, phase and offset of value = A cos(2 pi f t + phase) + offset.

    The fit covers the last whole periods of the record. The solver's time
    points are uneven, so the record is first resampled on an even grid.
    """
    time, value = record(time, value)
    if frequency <= 0 or periods < 1:
        raise RecordError("the tone needs a positive frequency and at least one period")

    span = periods / frequency
    end = time[-1]
    if time[0] > end - span * (1 - 1e-9):
        raise RecordError(f"the record covers {(end - time[0]) * frequency:.3f} periods, less than the {periods} asked for")

    count = periods * points_per_period
    grid = end - span + np.arange(count) * (span / count)
    samples = np.interp(grid, time, value)
    angle = 2 * np.pi * frequency * grid
    basis = np.column_stack([np.cos(angle), np.sin(angle), np.ones_like(angle)])
    (cosine, sine, offset), *_ = np.linalg.lstsq(basis, samples, rcond=None)

    # A cos(wt + p) = A cos p cos wt - A sin p sin wt
    return Tone(float(math.hypot(cosine, sine)), math.degrees(math.atan2(-sine, cosine)), float(offset))


def image_rejection_db(gain_ratio, phase_error_deg):
    """Image rejection of a quadrature pair with amplitude ratio and phase error."""
    g, c = gain_ratio, math.cos(math.radians(phase_error_deg))
    wanted = 1 + g * g + 2 * g * c
    image = 1 + g * g - 2 * g * c
    if image <= 0:
        return math.inf
    return 10 * math.log10(wanted / image)


def iq_figures(tone_i, tone_q, reference):
    """Figures of the I and Q tones against the reference amplitude (the source's open-circuit peak)."""
    if reference <= 0:
        raise RecordError("the reference amplitude must be positive")
    for name, tone in (("I", tone_i), ("Q", tone_q)):
        if not tone.amplitude > 0:
            raise RecordError(f"the {name} output carries no tone")

    gain_i = 20 * math.log10(tone_i.amplitude / reference)
    gain_q = 20 * math.log10(tone_q.amplitude / reference)

    # quadrature is 90 degrees either way round; the error is what is left
    difference = (tone_i.phase_deg - tone_q.phase_deg + 180) % 360 - 180
    signed = abs(difference) - 90

    return IQFigures(
        gain_i_db=gain_i,
        gain_q_db=gain_q,
        gain_db=min(gain_i, gain_q),
        phase_error_signed_deg=signed,
        phase_error_deg=abs(signed),
        gain_mismatch_db=abs(gain_i - gain_q),
        image_rejection_db=image_rejection_db(tone_q.amplitude / tone_i.amplitude, signed),
    )
