"""Tuning bank figures: plate voltages under a blocker, and settling after a code step."""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from . import desense, phases
from .tone import boxcar, covers, fit_tone, phase_difference, require_steady
from .waveform import MeasurementError, db, print_figures, read_params, read_wrdata

BITS = 4
SIDES = ("p", "n")
ENDS = ("i", "q")
PIN_SHARE = 0.1  # a pin within this share of the supply from its rail counts as driven
SETTLE_TOLERANCE = 0.01  # share of the final amplitude
STEADY_TOLERANCE = 0.005  # largest envelope ripple allowed in the window that sets the final amplitude
LO_WINDOW_PERIODS = 5


def need(params, *names):
    missing = [name for name in names if name not in params]
    if missing:
        raise MeasurementError(f"parameter file lacks {', '.join(missing)}")
    return [params[name] for name in names]


def code_bits(code):
    """Bit states of a tuning code, least significant first."""
    if not float(code).is_integer() or not 0 <= code < 2 ** BITS:
        raise MeasurementError(f"tuning code {code!r} is not an integer from 0 to {2 ** BITS - 1}")
    return [bool(int(code) >> bit & 1) for bit in range(BITS)]


def plate_names(bit):
    return [f"k{side}{bit}{end}" for side in SIDES for end in ENDS]


def require_code(waveform, code, vdd, start=None, stop=None):
    """Each TUNE pin must sit at the rail that the code asks for, over the window."""
    time = waveform.time
    keep = np.ones_like(time, dtype=bool)
    if start is not None:
        keep &= time >= start
    if stop is not None:
        keep &= time <= stop
    if not keep.any():
        raise MeasurementError("no samples in the window where the code is checked")
    for bit, on in enumerate(code_bits(code)):
        values = waveform[f"tune{bit}"][keep]
        if on and values.min() < (1 - PIN_SHARE) * vdd:
            raise MeasurementError(f"TUNE{bit} falls to {values.min():.3f} V, but code {code:g} sets it")
        if not on and values.max() > PIN_SHARE * vdd:
            raise MeasurementError(f"TUNE{bit} rises to {values.max():.3f} V, but code {code:g} clears it")


# BLOCKER CASE

def plates(waveform, params):
    """Lowest and highest plate voltage of every bank switch, and the stress on the off ones."""
    code, vdd = need(params, "tune_code", "vdd")
    states = code_bits(code)
    if all(states) or not any(states):
        raise MeasurementError(f"code {code:g} leaves no bit {'off' if all(states) else 'on'}, so the case shows only one state")
    require_code(waveform, code, vdd)

    figures = {}
    extremes = {True: [], False: []}
    spread, gate_drain, gate_source = 0.0, [], []
    for bit, on in enumerate(states):
        gate = waveform[f"tune{bit}"]
        lows, highs = [], []
        for name in plate_names(bit):
            plate = waveform[name]
            lows.append(float(plate.min()))
            highs.append(float(plate.max()))
            if not on:
                gate_drain.append(float(np.max(plate - gate)))
                # whichever of plate and VSS is lower acts as the source
                gate_source.append(float(np.max(gate - np.minimum(plate, 0.0))))
        figures[f"bit{bit}_min_mv"] = 1e3 * min(lows)
        figures[f"bit{bit}_max_mv"] = 1e3 * max(highs)
        extremes[on].append((min(lows), max(highs)))
        spread = max(spread, max(lows) - min(lows), max(highs) - min(highs))

    for on, label in ((False, "off"), (True, "on")):
        figures[f"{label}_plate_min_mv"] = 1e3 * min(low for low, _ in extremes[on])
        figures[f"{label}_plate_max_mv"] = 1e3 * max(high for _, high in extremes[on])
    figures["plate_spread_mv"] = 1e3 * spread
    figures["off_gate_drain_max_mv"] = 1e3 * max(gate_drain)
    figures["off_gate_source_max_mv"] = 1e3 * max(gate_source)
    figures["rf_peak_mv"] = 1e3 * float(max(np.max(np.abs(waveform["rfp"])), np.max(np.abs(waveform["rfn"]))))
    return figures


def blocker(clean, blocked, params):
    figures = {"tune_code": need(params, "tune_code")[0]}
    figures.update(desense.measure(clean, blocked, params))
    figures.update(plates(blocked, params))
    return figures


# CODE STEPS

def dwells(params):
    """(code, start, end) of each dwell: the f_lo code, the next code, the low code and the f_lo code again."""
    code, following, low, first, dwell = need(params, "tune_code", "code_next", "code_low", "t_first", "t_dwell")
    f_if = need(params, "f_if")[0]
    if dwell < 1 / f_if or first < 1 / f_if:
        raise MeasurementError(f"dwells of {dwell * 1e9:g} ns and {first * 1e9:g} ns cannot hold one IF period")
    starts = [0.0, first, first + dwell, first + 2 * dwell]
    ends = [first, first + dwell, first + 2 * dwell, first + 3 * dwell]
    return list(zip([code, following, low, code], starts, ends))


def envelope(time, in_phase, quadrature, scale, smoothing):
    """Amplitude of the I tone from I and Q, with Q scaled to I's amplitude.

    The double boxcar over an LO period removes the sampling ripple and the products
    at f_lo +- f_if, and leaves a 10 MHz tone 0.03 % low, the same in every window.
    """
    smooth_i = boxcar(time, boxcar(time, in_phase, smoothing), smoothing)
    smooth_q = boxcar(time, boxcar(time, quadrature, smoothing), smoothing)
    return np.hypot(smooth_i, scale * smooth_q)


def lo_edges(waveform, params, start, stop):
    """Rises of the four phases in a window, which must toggle and keep their order."""
    vdd, f_lo = need(params, "vdd", "f_lo")
    covers(waveform.time, start, stop)
    time, *series = phases.window(waveform.time, start, stop, *(waveform[name] for name in phases.PHASES))
    rises = []
    for name, values in zip(phases.PHASES, series):
        up, _ = phases.pulses(time, values, vdd / 2, 1 / f_lo, name.upper())
        rises.append(up)
    return rises


def stepping(waveform, params):
    f_lo, f_if, va, vdd = need(params, "f_lo", "f_if", "va", "vdd")
    period = 1 / f_lo
    plan = dwells(params)
    covers(waveform.time, 0.0, plan[-1][2] + period)
    bb_i = waveform["bbip"] - waveform["bbin"]
    bb_q = waveform["bbqp"] - waveform["bbqn"]
    common = boxcar(waveform.time, 0.5 * (waveform["bbip"] + waveform["bbin"]), period)

    figures = {"tune_code": params["tune_code"], "code_next": params["code_next"]}
    settled = []
    reference_edge = None
    order_errors, lo_shift = 0, 0.0
    labels = ("start", "next", "low", "back")
    for label, (code, start, end) in zip(labels, plan):
        # The window stops two LO periods short of the next step, beyond the smoothing's reach.
        window = (end - 2 * period - 1 / f_if, end - 2 * period)
        require_code(waveform, code, vdd, start + 0.1 * (end - start), end - 0.02 * (end - start))
        tone_i = require_steady(fit_tone(waveform.time, bb_i, f_if, *window, smoothing=period), "BBIP - BBIN")
        tone_q = require_steady(fit_tone(waveform.time, bb_q, f_if, *window, smoothing=period), "BBQP - BBQN")
        amplitude = envelope(waveform.time, bb_i - tone_i.offset, bb_q - tone_q.offset,
                             tone_i.amplitude / tone_q.amplitude, period)
        inside = (waveform.time >= window[0]) & (waveform.time <= window[1])
        final = float(np.mean(amplitude[inside]))
        ripple = float(np.max(np.abs(amplitude[inside] - final))) / final
        if ripple > STEADY_TOLERANCE:
            raise MeasurementError(
                f"code {code:g}: the I amplitude still moves by {100 * ripple:.2f} % in the last IF period "
                f"before {end * 1e9:g} ns; lengthen t_dwell")
        figures[f"{label}_gain_db"] = db(tone_i.amplitude / va)
        figures[f"{label}_iq_phase_deg"] = phase_difference(tone_q, tone_i)

        rises = lo_edges(waveform, params, window[1] - LO_WINDOW_PERIODS * period, window[1])
        order_errors = max(order_errors, phases.order_errors(rises, period))
        edge = period * float(np.angle(np.mean(np.exp(2j * math.pi * rises[0] / period)))) / (2 * math.pi)
        if reference_edge is None:
            reference_edge = edge
        shift = (edge - reference_edge + period / 2) % period - period / 2
        lo_shift = max(lo_shift, abs(shift))

        if settled:
            previous = settled[-1]
            after = (waveform.time >= start) & (waveform.time <= window[1])
            time = waveform.time[after]
            error = np.abs(amplitude[after] - final)
            outside = np.nonzero(error > SETTLE_TOLERANCE * final)[0]
            step = f"to_{label}" if label != "back" else "back"
            figures[f"{step}_settle_ns"] = 1e9 * (time[outside[-1]] - start) if outside.size else 0.0
            band_low, band_high = min(previous, final), max(previous, final)
            beyond = max(float(np.max(amplitude[after])) - band_high, band_low - float(np.min(amplitude[after])), 0.0)
            figures[f"{step}_glitch_mv"] = 1e3 * beyond
            common_final = float(np.mean(common[inside]))
            figures[f"{step}_cm_glitch_mv"] = 1e3 * float(np.max(np.abs(common[after] - common_final)))
            figures[f"{step}_gain_change_db"] = db(final / previous)
        settled.append(final)

    figures["lo_order_errors"] = order_errors
    figures["lo_shift_ps"] = 1e12 * lo_shift
    return figures


# COMMAND

def run(case, folder):
    folder = Path(folder)
    params = read_params(folder / "params.txt")
    if case == "blocker":
        return blocker(read_wrdata(folder / "clean.txt"), read_wrdata(folder / "blocked.txt"), params)
    if case == "stepping":
        return stepping(read_wrdata(folder / "steps.txt"), params)
    raise MeasurementError(f"unknown case {case}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.bank")
    parser.add_argument("case", choices=["blocker", "stepping"])
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args(argv)
    if not args.folder:
        parser.error("no run folder given and SIGNOFF_DIR is not set")
    return print_figures(f"bank {args.case}", lambda: run(args.case, args.folder))


if __name__ == "__main__":
    sys.exit(main())
