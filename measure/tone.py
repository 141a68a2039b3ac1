"""Tone amplitude and phase over whole periods."""

import math
from dataclasses import dataclass

import numpy as np

from .waveform import MeasurementError

DRIFT_LIMIT = 0.05  # baseline change across the window, as a share of the tone


@dataclass
class Tone:
    amplitude: float
    phase_deg: float
    offset: float
    drift: float  # baseline change from the first to the last sample of the window

    @property
    def drift_ratio(self):
        if self.amplitude <= 0:
            return math.inf
        return abs(self.drift) / self.amplitude


def whole_periods(frequency, span, what="tone"):
    """Number of whole periods of frequency in span; the window must hold an integer count."""
    count = frequency * span
    periods = round(count)
    # A one-period window taken as stop minus start can come out a rounding error short.
    if periods < 1 or abs(count - periods) > 1e-6 * max(count, 1):
        raise MeasurementError(f"{what} at {frequency:g} Hz does not fit the {span * 1e9:g} ns window in whole periods")
    return int(periods)


def boxcar(time, values, width):
    """Moving average over width, centred, from the running integral."""
    integral = np.concatenate([[0.0], np.cumsum(0.5 * (values[1:] + values[:-1]) * np.diff(time))])
    upper = np.interp(time + width / 2, time, integral)
    lower = np.interp(time - width / 2, time, integral)
    return (upper - lower) / width


def covers(time, start, stop):
    slack = 1e-6 * (stop - start)
    if time.size < 2 or start < time[0] - slack or stop > time[-1] + slack:
        first = time[0] if time.size else math.nan
        last = time[-1] if time.size else math.nan
        raise MeasurementError(
            f"record {first * 1e9:.3f} to {last * 1e9:.3f} ns does not cover "
            f"{start * 1e9:.3f} to {stop * 1e9:.3f} ns; the waveform is truncated")


def fit_tone(time, values, frequency, start, stop, smoothing=None, samples_per_period=32):
    """Amplitude and phase of one sinusoid over the whole periods in [start, stop).

    With smoothing (a length, normally one LO period) the baseline drift is also
    measured: the record is averaged over that length, and its change from the
    start to the end of the window is the drift.  Anything periodic in the window
    (the tone, its harmonics, LO ripple, a blocker on a harmonic of the IF) returns
    to the same value, so only a change of baseline remains.  The drift is taken
    out as a straight line before the tone is fitted.  The record must then reach
    half the smoothing length beyond both ends.  A record that does not cover the
    window raises MeasurementError instead of giving a short window.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    span = stop - start
    if span <= 0:
        raise MeasurementError("empty measurement window")
    margin = smoothing / 2 if smoothing else 0.0
    covers(time, start - margin, stop + margin)
    periods = whole_periods(frequency, span)
    inside = np.count_nonzero((time >= start) & (time <= stop))
    count = max(samples_per_period * periods, inside, 256)
    grid = start + span * np.arange(count) / count
    sampled = np.interp(grid, time, values)

    drift = 0.0
    if smoothing:
        ends = np.interp([start, stop], time, boxcar(time, values, smoothing))
        drift = float(ends[1] - ends[0])
        sampled = sampled - drift * (grid - start) / span

    phase = 2 * math.pi * frequency * (grid - start)
    design = np.column_stack([np.ones(count), np.cos(phase), np.sin(phase)])
    (offset, in_phase, quadrature), *_ = np.linalg.lstsq(design, sampled, rcond=None)
    amplitude = math.hypot(in_phase, quadrature)
    phase_deg = math.degrees(math.atan2(-quadrature, in_phase))
    return Tone(amplitude, phase_deg, float(offset), drift)


def require_steady(tone, what, limit=DRIFT_LIMIT):
    """Reject a window whose baseline moves by more than limit of the tone."""
    if tone.drift_ratio > limit:
        raise MeasurementError(
            f"{what}: baseline drifts by {abs(tone.drift):.3g} across the window, "
            f"{100 * tone.drift_ratio:.1f} % of the {tone.amplitude:.3g} tone (limit {100 * limit:.0f} %); "
            "the bench has not settled")
    return tone


def phase_difference(leading, lagging):
    """Phase of leading minus lagging, wrapped to (-180, 180] degrees."""
    difference = (leading.phase_deg - lagging.phase_deg) % 360.0
    if difference > 180.0:
        difference -= 360.0
    return difference
