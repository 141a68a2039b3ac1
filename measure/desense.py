"""Drop of the wanted tone under a blocker, from two runs of one deck."""

import math

import numpy as np

from .phases import require_toggling
from .tone import fit_tone, require_steady
from .waveform import db


def smoothing_length(params):
    """A length holding whole periods of both the LO and the blocker's offset.

    The downconverted blocker is far larger than the wanted tone, and averaging
    over this length removes it with the LO ripple before the drift is judged.
    """
    common = math.gcd(round(params["f_lo"]), round(params["f_offset"]))
    return 1.0 / common


def wanted(waveform, params):
    f_if = params["f_if"]
    start = params["t_start"]
    stop = start + params["if_periods"] / f_if
    require_toggling(waveform, params, start, stop)
    values = waveform["bbip"] - waveform["bbin"]
    tone = fit_tone(waveform.time, values, f_if, start, stop, smoothing=smoothing_length(params))
    return require_steady(tone, "BBIP - BBIN")


def peak_swing(waveform, params, nodes=("ap0", "an0")):
    """Largest excursion of a bottom plate from its window mean."""
    start = params["t_start"]
    stop = start + params["if_periods"] / params["f_if"]
    keep = (waveform.time >= start) & (waveform.time <= stop)
    return max(float(np.max(np.abs(waveform[node][keep] - np.mean(waveform[node][keep])))) for node in nodes)


def measure(clean, blocked, params):
    reference = wanted(clean, params)
    loaded = wanted(blocked, params)
    return {
        "desense_db": db(reference.amplitude / loaded.amplitude),
        "gain_db": db(reference.amplitude / params["va"]),
        "gain_blocked_db": db(loaded.amplitude / params["va"]),
        "swing_clean_mv": 1e3 * peak_swing(clean, params),
        "swing_blocked_mv": 1e3 * peak_swing(blocked, params),
    }
