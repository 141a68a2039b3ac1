"""Linearity, harmonic response, LO leakage and image rejection on transistors."""

import argparse
import cmath
import math
import os
import sys
from pathlib import Path

import numpy as np

from .phases import require_toggling
from .record import DERIVED, read_record
from .tone import covers, fit_tone, require_steady, whole_periods
from .waveform import MeasurementError, db, print_figures, read_params, read_wrdata

PORT_RESISTANCE = 50.0


def differential(waveform, positive, negative):
    return waveform[positive] - waveform[negative]


def if_window(params):
    start = params["t_start"]
    return start, start + params["if_periods"] / params["f_if"]


def at_if(waveform, params, positive, negative):
    """The IF tone of one differential output, its window checked for a moving baseline."""
    start, stop = if_window(params)
    values = differential(waveform, positive, negative)
    tone = fit_tone(waveform.time, values, params["f_if"], start, stop, smoothing=1 / params["f_lo"])
    return require_steady(tone, f"{positive.upper()} - {negative.upper()}")


def phasor(tone):
    return tone.amplitude * cmath.exp(1j * math.radians(tone.phase_deg))


# SEVERAL TONES AT ONCE

def fit_tones(time, values, frequencies, start, stop, samples_per_period=32):
    """Amplitudes of several tones and a straight baseline, fitted together over [start, stop).

    Every tone must fit the window in whole periods.  The baseline's change across
    the window is returned as the drift.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    span = stop - start
    if span <= 0:
        raise MeasurementError("empty measurement window")
    covers(time, start, stop)
    top = max(whole_periods(frequency, span) for frequency in frequencies)
    count = max(samples_per_period * top, np.count_nonzero((time >= start) & (time <= stop)), 256)
    grid = start + span * np.arange(count) / count
    sampled = np.interp(grid, time, values)

    ramp = (grid - start) / span - 0.5
    columns = [np.ones(count), ramp]
    for frequency in frequencies:
        phase = 2 * math.pi * frequency * (grid - start)
        columns += [np.cos(phase), np.sin(phase)]
    solution, *_ = np.linalg.lstsq(np.column_stack(columns), sampled, rcond=None)
    amplitudes = {frequency: math.hypot(solution[2 + 2 * index], solution[3 + 2 * index])
                  for index, frequency in enumerate(frequencies)}
    return amplitudes, float(solution[1])


# TWO-TONE INTERMODULATION

def two_tone(wanted, tones, params):
    """Third-order product of two tones above the LO, referred to the input by the in-band gain.

    The product 2 f_first - f_second falls on f_if, so the wanted run's gain at f_if
    refers it to the port, and iip3_dbm is the intercept for a product slope of 3.
    """
    f_if, f_first, f_second = params["f_if"], params["f_first"], params["f_second"]
    if abs(2 * f_first - f_second - f_if) > 1e-6 * f_if:
        raise MeasurementError(f"2 x {f_first:g} - {f_second:g} Hz is not the IF of {f_if:g} Hz")
    start, stop = if_window(params)
    require_toggling(wanted, params, start, stop)
    require_toggling(tones, params, start, stop)

    reference = at_if(wanted, params, "bbip", "bbin")
    va_ref = available_voltage(params["ref_dbm"])
    frequencies = [f_if, f_first, f_second, f_second - f_first]
    amplitudes, drift = fit_tones(tones.time, differential(tones, "bbip", "bbin"), frequencies, start, stop)
    if abs(drift) > 0.05 * amplitudes[f_first]:
        raise MeasurementError(
            f"BBIP - BBIN: baseline drifts by {abs(drift):.3g} across the window, more than 5 % of the "
            f"{amplitudes[f_first]:.3g} tone at {f_first:g} Hz; the bench has not settled")

    pav = params["pav_dbm"]
    va = available_voltage(pav)
    im3_dbm = params["ref_dbm"] + db(amplitudes[f_if] / reference.amplitude)
    return {
        "gain_db": db(reference.amplitude / va_ref),
        "first_db": db(amplitudes[f_first] / va),
        "second_db": db(amplitudes[f_second] / va),
        "im3_out_mv": 1e3 * amplitudes[f_if],
        "im3_dbm": im3_dbm,
        "iip3_dbm": pav + (pav - im3_dbm) / 2,
        "drift_im3_pct": 100 * abs(drift) / amplitudes[f_if],
    }


def available_voltage(pav_dbm):
    """Half the open-circuit voltage of a 50 ohm source, as the decks compute va."""
    return math.sqrt(2 * PORT_RESISTANCE * 1e-3 * 10 ** (pav_dbm / 10))


# HARMONIC RESPONSE

def harmonic(first, third, fifth, params):
    """I and Q at the IF for tones at 3 f_lo + f_if and 5 f_lo + f_if, against f_lo + f_if."""
    start, stop = if_window(params)
    figures = {}
    wanted = {}
    for name, run in (("first", first), ("third", third), ("fifth", fifth)):
        require_toggling(run, params, start, stop)
        baseband_i = at_if(run, params, "bbip", "bbin")
        baseband_q = at_if(run, params, "bbqp", "bbqn")
        if name == "first":
            wanted = {"i": baseband_i.amplitude, "q": baseband_q.amplitude}
            figures["gain_db"] = db(baseband_i.amplitude / params["va"])
            figures["gain_q_db"] = db(baseband_q.amplitude / params["va"])
            continue
        relative_i = db(baseband_i.amplitude / wanted["i"])
        relative_q = db(baseband_q.amplitude / wanted["q"])
        figures[f"{name}_db"] = max(relative_i, relative_q)
        figures[f"{name}_i_db"] = relative_i
        figures[f"{name}_q_db"] = relative_q
        figures[f"{name}_iq_phase_deg"] = wrap(baseband_q.phase_deg - baseband_i.phase_deg)
    return figures


def wrap(angle):
    return (angle + 180.0) % 360.0 - 180.0


# LO LEAKAGE

def leakage(run, params):
    """Power into the 50 ohm source at f_lo and 2 f_lo, with no RF applied."""
    f_lo = params["f_lo"]
    start = params["t_start"]
    stop = start + params["lo_periods"] / f_lo
    require_toggling(run, params, start, stop)
    figures = {}
    for name, frequency in (("lo", f_lo), ("lo2", 2 * f_lo)):
        port = fit_tone(run.time, run["port"], frequency, start, stop)
        if port.amplitude <= 0:
            raise MeasurementError(f"no port voltage at {frequency:g} Hz")
        figures[f"{name}_dbm"] = 10 * math.log10(port.amplitude ** 2 / (2 * PORT_RESISTANCE) / 1e-3)
        figures[f"{name}_port_uv"] = 1e6 * port.amplitude
    across = fit_tone(run.time, differential(run, "rfp", "rfn"), f_lo, start, stop)
    common = fit_tone(run.time, (run["rfp"] + run["rfn"]) / 2, 2 * f_lo, start, stop)
    figures["lo_rf_differential_mv"] = 1e3 * across.amplitude
    figures["lo2_rf_common_mv"] = 1e3 * common.amplitude
    return figures


# IMAGE REJECTION AND DC OFFSET

def image_rejection(upper, lower, params):
    """Wanted against image in the complex baseband, for a tone on each side of the LO.

    BBQ leads BBI for a tone above the LO, so the upper tone lands at -f_if in
    I + jQ and its image at +f_if; the lower tone is the other way round.  A
    swapped I and Q pair reads as a negative rejection.
    """
    figures = {}
    for name, run, sign in (("upper", upper, +1), ("lower", lower, -1)):
        start, stop = if_window(params)
        require_toggling(run, params, start, stop)
        i = phasor(at_if(run, params, "bbip", "bbin"))
        q = phasor(at_if(run, params, "bbqp", "bbqn"))
        wanted = abs(i - sign * 1j * q)
        image = abs(i + sign * 1j * q)
        if image == 0:
            raise MeasurementError(f"{name} tone: no image at all, which a simulation does not give")
        figures[f"image_rejection_{name}_db"] = db(wanted / image)
    figures["image_rejection_db"] = min(figures["image_rejection_upper_db"], figures["image_rejection_lower_db"])

    start, stop = if_window(params)
    for name, positive, negative in (("i", "bbip", "bbin"), ("q", "bbqp", "bbqn")):
        figures[f"dc_{name}_mv"] = 1e3 * window_mean(upper.time, differential(upper, positive, negative), start, stop)
    return figures


def window_mean(time, values, start, stop):
    """Mean over [start, stop] by the trapezoid rule, with the ends interpolated."""
    covers(time, start, stop)
    inside = (time > start) & (time < stop)
    points = np.concatenate([[start], time[inside], [stop]])
    samples = np.interp(points, time, values)
    return float(np.sum(0.5 * (samples[1:] + samples[:-1]) * np.diff(points)) / (stop - start))


# FIGURES DERIVED FROM A RECORD

def one_db_point(levels, drops, what):
    """Level at which the drop first reaches 1 dB, interpolated between the two points around it."""
    order = np.argsort(levels)
    levels = np.asarray(levels, dtype=float)[order]
    drops = np.asarray(drops, dtype=float)[order]
    for index in range(1, levels.size):
        if drops[index - 1] < 1.0 <= drops[index]:
            share = (1.0 - drops[index - 1]) / (drops[index] - drops[index - 1])
            point = levels[index - 1] + share * (levels[index] - levels[index - 1])
            return point, levels[index - 1], levels[index]
    raise MeasurementError(f"{what}: the drop does not cross 1 dB between {levels[0]:g} and {levels[-1]:g} dBm")


def figure_of(runs, name, condition):
    pairs = []
    for run in runs:
        if run.failed or name not in run.figures or condition not in run.conditions:
            raise MeasurementError(f"{run.label()}: no {name} or {condition}")
        pairs.append((run.conditions[condition], run.figures[name]))
    return sorted(pairs)


def derive_linearity(record):
    """Input 1 dB compression of the wanted tone and the blocker level for 1 dB of desensitization."""
    conversion = figure_of(record.select("conversion"), "gain_upper_db", "pav_dbm")
    desense = figure_of(record.select("desense"), "desense_db", "blocker_dbm")
    if len(conversion) < 3 or len(desense) < 3:
        raise MeasurementError("fewer than three levels of the wanted tone or of the blocker")
    reference_dbm, reference_db = conversion[0]
    levels = [level for level, _ in conversion[1:]]
    drops = [reference_db - gain for _, gain in conversion[1:]]
    compression, below, above = one_db_point(levels, drops, "compression")
    blocker, blocker_below, blocker_above = one_db_point(*zip(*desense), "desensitization")
    return [
        f"p1db_dbm = {compression:.2f}, input level of the wanted tone at f_lo + 10 MHz for 1 dB less gain "
        f"than at {reference_dbm:g} dBm, interpolated between {below:g} and {above:g} dBm",
        f"blocker_1db_dbm = {blocker:.2f}, blocker level at f_lo + 80 MHz for 1 dB of desensitization, "
        f"interpolated between {blocker_below:g} and {blocker_above:g} dBm",
    ]


def derive_intermod(record):
    """Slope of the product against the tone level, and the intercept extrapolated from it."""
    points = figure_of(record.select("two_tone"), "im3_dbm", "pav_dbm")
    if len(points) < 2:
        raise MeasurementError("fewer than two levels of the two tones")
    levels = np.array([level for level, _ in points])
    products = np.array([product for _, product in points])
    slope, intercept = np.polyfit(levels, products, 1)
    if not 2.0 <= slope <= 4.0:
        raise MeasurementError(f"the product rises {slope:.2f} dB a dB, not near 3, so no intercept is extrapolated")
    iip3 = intercept / (1.0 - slope)
    listed = ", ".join(f"{level:g}" for level in levels)
    return [
        f"im3_slope = {slope:.2f}, dB of input-referred product a dB of each tone, fitted through {listed} dBm",
        f"iip3_dbm = {iip3:.1f}, extrapolated where the fitted product line meets the tone level",
    ]


def spread(values):
    values = np.asarray(values, dtype=float)
    return values.min(), values.max(), float(np.std(values, ddof=1))


def derive_mismatch(record):
    """Worst and spread of image rejection and DC offset over the mismatch samples."""
    runs = record.select("image")
    if len(runs) < 2:
        raise MeasurementError("fewer than two mismatch samples")
    figures = {}
    for name in ("image_rejection_db", "dc_i_mv", "dc_q_mv"):
        figures[name] = [value for _, value in figure_of(runs, name, "sample")]
    rejection = spread(figures["image_rejection_db"])
    lines = [
        f"image_rejection_worst_db = {rejection[0]:.1f}, the smaller of the upper and lower tone in the "
        f"worst of {len(runs)} samples, spread {rejection[0]:.1f} to {rejection[1]:.1f} dB, sigma {rejection[2]:.1f} dB",
    ]
    for name in ("dc_i_mv", "dc_q_mv"):
        low, high, sigma = spread(figures[name])
        worst = max(figures[name], key=abs)
        lines.append(f"{name.replace('_mv', '_worst_mv')} = {worst:.3f}, largest magnitude of {len(runs)} samples, "
                     f"spread {low:.3f} to {high:.3f} mV, sigma {sigma:.3f} mV")
    return lines


def derive_divider_speed(record):
    """Highest LO frequency up to which every run of the sweep kept its phases apart and in order."""
    runs = sorted(record.select("lo"), key=lambda run: run.conditions.get("f_lo", 0.0))
    if not runs or any("f_lo" not in run.conditions for run in runs):
        raise MeasurementError("no lo runs with f_lo in the record")
    highest, first_miss = None, None
    for run in runs:
        if not run.failed and not {"gap_ps", "order_errors"} <= run.figures.keys():
            raise MeasurementError(f"{run.label()} prints no gap_ps or no order_errors")
        good = not run.failed and run.figures["gap_ps"] > 0.0 and run.figures["order_errors"] == 0.0
        if not good:
            first_miss = run
            break
        highest = run
    if highest is None:
        raise MeasurementError(f"the lowest point, {runs[0].label()}, already has no positive gap")
    line = (f"highest_f_lo_ghz = {highest.conditions['f_lo'] / 1e9:.3f}, highest LO frequency of the sweep up to which "
            f"every run kept a positive gap with the phases in order (smallest gap there {highest.figures['gap_ps']:.1f} ps)")
    if first_miss is None:
        line += ", and no point of the sweep missed"
    else:
        line += f", and the next point, {first_miss.conditions['f_lo'] / 1e9:.3f} GHz, missed"
    return [line]


DERIVATIONS = {"linearity": derive_linearity, "intermod": derive_intermod, "mismatch": derive_mismatch,
               "divider_speed": derive_divider_speed}
FAILURES_EXPECTED = {"divider_speed"}  # the sweep runs on past the point where the divider fails


def append_derived(path, kind):
    """Add the derived lines to a record that the record writer has just written."""
    record = read_record(path)
    if record.failures and kind not in FAILURES_EXPECTED:
        raise MeasurementError(f"{path}: the record lists failed runs")
    if record.derived:
        raise MeasurementError(f"{path}: already holds derived lines; rebuild it from its target")
    lines = DERIVATIONS[kind](record)
    with open(path, "a") as handle:
        for line in lines:
            handle.write(f"{DERIVED}{line}\n")
    return lines


# BENCH POST-PROCESSING

def run_bench(bench, folder):
    folder = Path(folder)
    params = read_params(folder / "params.txt")

    def wave(name):
        return read_wrdata(folder / f"{name}.txt")

    if bench == "two_tone":
        return two_tone(wave("wanted"), wave("tones"), params)
    if bench == "harmonic":
        return harmonic(wave("first"), wave("third"), wave("fifth"), params)
    if bench == "lo_leakage":
        return leakage(wave("leakage"), params)
    if bench == "image":
        return image_rejection(wave("upper"), wave("lower"), params)
    raise MeasurementError(f"unknown bench {bench}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.characterise")
    parser.add_argument("what", choices=["two_tone", "harmonic", "lo_leakage", "image", *DERIVATIONS])
    parser.add_argument("path", nargs="?", default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder of a bench, or the record to derive from")
    args = parser.parse_args(argv)
    if not args.path:
        parser.error("no run folder or record given and SIGNOFF_DIR is not set")
    if args.what in DERIVATIONS:
        try:
            lines = append_derived(args.path, args.what)
        except MeasurementError as error:
            print(f"{args.what}: {error}", file=sys.stderr)
            return 1
        print("\n".join(lines))
        return 0
    return print_figures(args.what, lambda: run_bench(args.what, args.path))


if __name__ == "__main__":
    sys.exit(main())
