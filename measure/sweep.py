import math
from dataclasses import dataclass

import numpy as np

from .waveform import MeasurementError


def _checked(xs, ys, what):
    xs = np.asarray(xs, dtype=float)
    ys = np.asarray(ys, dtype=float)
    if xs.shape != ys.shape or xs.ndim != 1:
        raise MeasurementError(f"{what}: {xs.size} points against {ys.size} values")
    if xs.size < 3:
        raise MeasurementError(f"{what}: {xs.size} points, at least 3 are needed")
    if not (np.all(np.isfinite(xs)) and np.all(np.isfinite(ys))):
        raise MeasurementError(f"{what}: a point or value is not a finite number")
    order = np.argsort(xs)
    xs, ys = xs[order], ys[order]
    if np.any(np.diff(xs) == 0):
        raise MeasurementError(f"{what}: a point is given twice")
    return xs, ys


def _interpolate(x0, y0, x1, y1, level):
    """The x at which the line through (x0, y0) and (x1, y1) reaches level."""
    return x0 + (level - y0) * (x1 - x0) / (y1 - y0)


@dataclass
class Passband:
    peak_hz: float
    peak_db: float
    low_3db_hz: float
    high_3db_hz: float
    centre_hz: float
    centre_offset_hz: float  # centre less f_lo
    peak_offset_hz: float


def passband(frequencies, gains_db, f_lo):
    """Peak and centre of a gain swept against tone frequency.

    The peak is the vertex of a parabola through the highest point and its two
    neighbours. The centre is the midpoint of the -3 dB points, each found by linear
    interpolation in dB between the sweep points on either side of it, walking out
    from the highest point. A response that does not fall 3 dB on both sides fails.
    """
    xs, ys = _checked(frequencies, gains_db, "bandpass sweep")
    top = int(np.argmax(ys))
    peak_hz, peak_db = xs[top], ys[top]
    if 0 < top < xs.size - 1:
        curvature, slope, value = np.polyfit(xs[top - 1:top + 2] - xs[top], ys[top - 1:top + 2], 2)
        if curvature < 0:
            peak_hz = xs[top] - slope / (2 * curvature)
            peak_db = value - slope ** 2 / (4 * curvature)
    level = ys[top] - 3.0

    low = high = None
    for index in range(top, 0, -1):
        if ys[index - 1] <= level:
            low = _interpolate(xs[index - 1], ys[index - 1], xs[index], ys[index], level)
            break
    for index in range(top, xs.size - 1):
        if ys[index + 1] <= level:
            high = _interpolate(xs[index], ys[index], xs[index + 1], ys[index + 1], level)
            break
    if low is None or high is None:
        side = "low" if low is None else "high"
        raise MeasurementError(f"bandpass sweep does not fall 3 dB below its {ys[top]:.2f} dB peak on the {side} side")
    centre = (low + high) / 2
    return Passband(float(peak_hz), float(peak_db), float(low), float(high), float(centre),
                    float(centre - f_lo), float(peak_hz - f_lo))


def first_crossing(levels, values, target):
    """First input level, going up, at which values reach target, by linear interpolation."""
    xs, ys = _checked(levels, values, "level sweep")
    if ys[0] >= target:
        raise MeasurementError(f"level sweep is already at {ys[0]:.3g} at its lowest level {xs[0]:g}, above {target:g}")
    for index in range(1, xs.size):
        if ys[index] >= target:
            return float(_interpolate(xs[index - 1], ys[index - 1], xs[index], ys[index], target))
    raise MeasurementError(f"level sweep reaches only {ys.max():.3g}, short of {target:g}, by {xs[-1]:g}")


def settling_time(time, values, start, tolerance=0.01, tail=0.05):
    """Time from start until values stay within tolerance of their final value.

    The final value is the mean of the last tail of the record. The record must have
    settled: over its last tenth it may move by no more than a tenth of the tolerance.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.size < 20 or values.shape != time.shape:
        raise MeasurementError("settling record is too short or its columns differ in length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise MeasurementError("settling record holds a value that is not a finite number")
    if not time[0] <= start < time[-1]:
        raise MeasurementError(f"settling starts at {start:g} s, outside the record")
    span = time[-1] - start
    final = float(np.mean(values[time >= time[-1] - tail * span]))
    if final == 0:
        raise MeasurementError("settling record ends at zero")
    last_tenth = values[time >= time[-1] - 0.1 * span]
    if np.ptp(last_tenth) > 0.1 * tolerance * abs(final):
        raise MeasurementError(f"settling record has not settled: it moves by {np.ptp(last_tenth):.3g} "
                               f"over its last tenth, against {0.1 * tolerance * abs(final):.3g}")
    outside = np.nonzero((time >= start) & (np.abs(values - final) > tolerance * abs(final)))[0]
    if outside.size == 0:
        return 0.0, final
    last = outside[-1]
    if last + 1 >= time.size:
        raise MeasurementError("settling record ends outside the tolerance")
    band = tolerance * abs(final) * np.sign(values[last] - final)
    crossing = _interpolate(time[last], values[last] - final, time[last + 1], values[last + 1] - final, band)
    return float(crossing - start), final


def desensitization_db(clean_gain_db, blocked_gain_db):
    if not (math.isfinite(clean_gain_db) and math.isfinite(blocked_gain_db)):
        raise MeasurementError("desensitization from a gain that is not a finite number")
    return clean_gain_db - blocked_gain_db
