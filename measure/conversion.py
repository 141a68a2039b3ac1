"""Conversion gain, stacking ratio and the loss terms."""

from .phases import require_toggling
from .tone import fit_tone, phase_difference, require_steady
from .waveform import MeasurementError, db


def differential(waveform, positive, negative):
    return waveform[positive] - waveform[negative]


def sideband(waveform, params, sign):
    """Figures of one run with the tone at f_lo + sign * f_if."""
    f_lo, f_if, va = params["f_lo"], params["f_if"], params["va"]
    start = params["t_start"]
    stop = start + params["if_periods"] / f_if
    f_rf = f_lo + sign * f_if
    time = waveform.time
    require_toggling(waveform, params, start, stop)

    def at_if(values, what):
        return require_steady(fit_tone(time, values, f_if, start, stop, smoothing=1 / f_lo), what)

    baseband_i = at_if(differential(waveform, "bbip", "bbin"), "BBIP - BBIN")
    baseband_q = at_if(differential(waveform, "bbqp", "bbqn"), "BBQP - BBQN")
    path = at_if((waveform["rfp"] - waveform["ap0"]) - (waveform["rfn"] - waveform["an0"]), "path capacitor 0")
    port = fit_tone(time, waveform["port"], f_rf, start, stop)
    radio = fit_tone(time, differential(waveform, "rfp", "rfn"), f_rf, start, stop)

    return {
        "gain_i_db": db(baseband_i.amplitude / va),
        "gain_q_db": db(baseband_q.amplitude / va),
        "ratio": baseband_i.amplitude / path.amplitude,
        "port_db": db(port.amplitude / va),
        "rf_db": db(radio.amplitude / va),
        "cap_db": db(path.amplitude / va),
        "iq_phase_deg": phase_difference(baseband_q, baseband_i),
        "drift_pct": 100 * max(tone.drift_ratio for tone in (baseband_i, baseband_q, path)),
    }


def measure(upper, lower, params):
    """Gain rows take the smaller sideband, so an off-centre passband shows."""
    high = sideband(upper, params, +1)
    low = sideband(lower, params, -1)
    figures = {
        "gain_db": min(high["gain_i_db"], low["gain_i_db"]),
        "gain_iq_db": min(high["gain_i_db"], high["gain_q_db"], low["gain_i_db"], low["gain_q_db"]),
        "gain_upper_db": high["gain_i_db"],
        "gain_lower_db": low["gain_i_db"],
        "gain_q_upper_db": high["gain_q_db"],
        "sideband_db": high["gain_i_db"] - low["gain_i_db"],
        "ratio": high["ratio"],
        "ratio_lower": low["ratio"],
        "port_db": high["port_db"],
        "rf_db": high["rf_db"],
        "cap_db": high["cap_db"],
        "iq_phase_deg": high["iq_phase_deg"],
        "iq_phase_lower_deg": low["iq_phase_deg"],
        "drift_pct": max(high["drift_pct"], low["drift_pct"]),
    }
    figures["iq_error_deg"] = quadrature_error(figures["iq_phase_deg"], figures["iq_phase_lower_deg"])
    return figures


def core(upper, params):
    """The core bench runs the upper sideband only, with the gate edges that its table gave."""
    missing = [name for name in ("edge_rise", "edge_fall", "r_drive") if name not in params]
    if missing:
        raise MeasurementError(f"the core deck printed no {', '.join(missing)}")
    high = sideband(upper, params, +1)
    return {
        "ratio": high["ratio"],
        "gain_db": high["gain_i_db"],
        "gain_q_db": high["gain_q_db"],
        "cap_db": high["cap_db"],
        "rf_db": high["rf_db"],
        "port_db": high["port_db"],
        "iq_phase_deg": high["iq_phase_deg"],
        "drift_pct": high["drift_pct"],
        "edge_rise_ps": 1e12 * params["edge_rise"],
        "edge_fall_ps": 1e12 * params["edge_fall"],
        "r_drive_ohm": params["r_drive"],
    }


def quadrature_error(upper, lower):
    """Distance from BBQ leading BBI by 90 degrees above the LO and lagging it below.

    A swapped I/Q order or a crossed pair reads about 180 here, while every
    amplitude stays the same.
    """
    def wrap(angle):
        return (angle + 180.0) % 360.0 - 180.0
    return max(abs(wrap(upper - 90.0)), abs(wrap(lower + 90.0)))

