"""Duty, gaps, order and edges of the four LO phases, and supply power."""

import numpy as np

from .tone import covers
from .waveform import MeasurementError

PHASES = ("g0", "g90", "g180", "g270")
DUTY_CENTRE = 23.5  # percent; the middle of the 22 to 25 % window


def crossings(time, values, level, direction):
    """Interpolated times where values cross level upward (+1) or downward (-1)."""
    above = values >= level
    if direction > 0:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    first, second = values[index], values[index + 1]
    share = (level - first) / (second - first)
    return time[index] + share * (time[index + 1] - time[index])


def window(time, start, stop, *series):
    keep = (time >= start) & (time <= stop)
    return (time[keep],) + tuple(values[keep] for values in series)


def pulses(time, values, level, period, name):
    """Rising and falling crossings; a phase that does not toggle fails."""
    rises = crossings(time, values, level, +1)
    falls = crossings(time, values, level, -1)
    expected = int((time[-1] - time[0]) / period) - 1
    if min(rises.size, falls.size) < max(expected, 1):
        raise MeasurementError(
            f"{name} has {rises.size} rising and {falls.size} falling edges in "
            f"{(time[-1] - time[0]) / period:.1f} LO periods; the divider does not toggle or the phase loses pulses")
    return rises, falls


def require_toggling(waveform, params, start, stop, name="g0"):
    """A bench whose divider is stuck fails here, before any figure is printed."""
    covers(waveform.time, start, stop)
    time, values = window(waveform.time, start, stop, waveform[name])
    pulses(time, values, params["vdd"] / 2, 1.0 / params["f_lo"], name.upper())


def high_times(rises, falls):
    """Each high pulse that starts and ends inside the window."""
    widths = []
    for rise in rises:
        later = falls[falls > rise]
        if later.size:
            widths.append(later[0] - rise)
    return np.array(widths)


def furthest_from_centre(duties):
    """The duty that is furthest from the centre of the window, with its sign kept."""
    duties = np.asarray(duties, dtype=float)
    return float(duties[np.argmax(np.abs(duties - DUTY_CENTRE))])


def gaps(falls, next_rises, period):
    """Next phase's rise minus this phase's fall, for the rise nearest each fall."""
    values = []
    for fall in falls:
        if next_rises.size == 0:
            break
        nearest = next_rises[np.argmin(np.abs(next_rises - fall))]
        if abs(nearest - fall) < period / 2:
            values.append(nearest - fall)
    return np.array(values)


def order_errors(rises_by_phase, period):
    """Count adjacent phases that do not rise a quarter period (within an eighth) after the one before."""
    worst = 0
    first = rises_by_phase[0]
    for start in first[first < first[-1] - period] if first.size > 1 else first:
        errors = 0
        current = start
        for rises in rises_by_phase[1:] + rises_by_phase[:1]:
            later = rises[rises > current + 1e-15]
            if later.size == 0:
                errors += 1
                break
            step = later[0] - current
            if not period / 8 < step < 3 * period / 8:
                errors += 1
            current = later[0]
        worst = max(worst, errors)
    return worst


def edge_times(time, values, low, high, direction):
    """10 to 90 % times of every full edge in the window."""
    result = []
    start_level, end_level = (low, high) if direction > 0 else (high, low)
    starts = crossings(time, values, start_level, direction)
    ends = crossings(time, values, end_level, direction)
    for begin in starts:
        later = ends[ends > begin]
        if later.size:
            result.append(later[0] - begin)
    return np.array(result)


def paired_skew(time, true, complement, level, period, direction, names):
    """True node's crossing minus its complement's opposite crossing in the same transition.

    Only edges of the true node at least a quarter period inside the window are paired,
    so that the complement's edge of each transition is in the window too.
    """
    mine = crossings(time, true, level, direction)
    theirs = crossings(time, complement, level, -direction)
    mine = mine[(mine >= time[0] + period / 4) & (mine <= time[-1] - period / 4)]
    true_name, complement_name = names
    edge, opposite = ("rise", "fall") if direction > 0 else ("fall", "rise")
    if mine.size == 0:
        raise MeasurementError(f"{true_name} has no {edge} inside the window")
    differences = []
    for crossing in mine:
        nearest = theirs[np.argmin(np.abs(theirs - crossing))] if theirs.size else None
        if nearest is None or abs(nearest - crossing) >= period / 4:
            raise MeasurementError(
                f"no {opposite} of {complement_name} within a quarter period of the {true_name} {edge} "
                f"at {crossing * 1e9:.3f} ns")
        differences.append(crossing - nearest)
    differences = np.array(differences)
    return float(differences[np.argmax(np.abs(differences))])


def skews(time, true, complement, level, period, names):
    """Rise and fall skews of a complementary pair, positive when the true node crosses late."""
    rise = paired_skew(time, true, complement, level, period, +1, names)
    fall = paired_skew(time, true, complement, level, period, -1, names)
    return rise, fall


def measure(waveform, params):
    f_lo, vdd = params["f_lo"], params["vdd"]
    period = 1.0 / f_lo
    start = params["t_start"]
    stop = start + params["lo_periods"] * period
    covers(waveform.time, start, stop)
    time, *series = window(waveform.time, start, stop, *(waveform[name] for name in PHASES))
    half = vdd / 2

    rises, falls, duties, edges_up, edges_down = [], [], [], [], []
    for name, values in zip(PHASES, series):
        up, down = pulses(time, values, half, period, name.upper())
        rises.append(up)
        falls.append(down)
        widths = high_times(up, down)
        if widths.size == 0:
            raise MeasurementError(f"{name.upper()} has no whole high pulse in the window")
        duties.append(100 * widths / period)
        edges_up.append(edge_times(time, values, 0.1 * vdd, 0.9 * vdd, +1))
        edges_down.append(edge_times(time, values, 0.1 * vdd, 0.9 * vdd, -1))

    figures = {}
    all_duties = np.concatenate(duties)
    figures["duty_pct"] = furthest_from_centre(all_duties)
    figures["duty_min_pct"] = float(all_duties.min())
    figures["duty_max_pct"] = float(all_duties.max())
    for name, values in zip(PHASES, duties):
        figures[f"duty_{name}_pct"] = float(values.mean())

    pair_gaps = []
    for index, name in enumerate(PHASES):
        following = (index + 1) % len(PHASES)
        values = gaps(falls[index], rises[following], period)
        if values.size == 0:
            raise MeasurementError(f"no rise of {PHASES[following].upper()} near a fall of {name.upper()}")
        figures[f"gap_{name}_{PHASES[following]}_ps"] = 1e12 * float(values.min())
        pair_gaps.append(values.min())
    figures["gap_ps"] = 1e12 * float(min(pair_gaps))
    figures["order_errors"] = order_errors(rises, period)

    rise_edges = np.concatenate(edges_up)
    fall_edges = np.concatenate(edges_down)
    if rise_edges.size == 0 or fall_edges.size == 0:
        raise MeasurementError("no whole 10 to 90 % edge at the switch gates")
    figures["edge_rise_ps"] = 1e12 * float(rise_edges.max())
    figures["edge_fall_ps"] = 1e12 * float(fall_edges.max())

    divider = ("lo_i", "lo_ib", "lo_q", "lo_qb")
    present = [name for name in divider if name in waveform.columns]
    if present and len(present) < len(divider):
        raise MeasurementError(f"the run holds {', '.join(present)} but not every divider output {', '.join(divider)}")
    if present:
        _, i, ib, q, qb = window(waveform.time, start, stop, *(waveform[name] for name in divider))
        for name, true, complement in (("i", i, ib), ("q", q, qb)):
            rise, fall = skews(time, true, complement, half, period, (name.upper(), name.upper() + "B"))
            figures[f"skew_{name}_rise_ps"] = 1e12 * rise
            figures[f"skew_{name}_fall_ps"] = 1e12 * fall
            figures[f"skew_{name}_ps"] = 1e12 * max(abs(rise), abs(fall))

    figures["power_mw"] = 1e3 * power(waveform, params, start, stop)
    return figures


def power(waveform, params, start, stop):
    """Mean supply power over whole LO periods; the supply current is negative when sourcing."""
    time, current = window(waveform.time, start, stop, waveform["ivdd"])
    if time.size < 2:
        raise MeasurementError("no supply current samples in the window")
    charge = np.trapezoid(current, time) if hasattr(np, "trapezoid") else np.trapz(current, time)
    return -params["vdd"] * charge / (time[-1] - time[0])
