"""Input reflection at the 50 ohm port from port voltage and current."""

import cmath
import math

from .phases import require_toggling
from .tone import fit_tone
from .waveform import db


def phasor(tone):
    return cmath.rect(tone.amplitude, math.radians(tone.phase_deg))


def reflection(waveform, params):
    """S11 at f_lo over whole LO periods; the port current comes from the source resistor."""
    f_lo = params["f_lo"]
    resistance = params["r_port"]
    start = params["t_start"]
    stop = start + params["lo_periods"] / f_lo
    time = waveform.time
    require_toggling(waveform, params, start, stop)
    voltage = phasor(fit_tone(time, waveform["port"], f_lo, start, stop))
    current = phasor(fit_tone(time, (waveform["source"] - waveform["port"]) / resistance, f_lo, start, stop))
    impedance = voltage / current
    gamma = (impedance - resistance) / (impedance + resistance)
    return impedance, db(abs(gamma))


def measure(runs, params):
    """The worst S11 over the tone phases that were run."""
    figures = {}
    worst = None
    for name, waveform in runs.items():
        impedance, s11_db = reflection(waveform, params)
        figures[f"s11_{name}_db"] = s11_db
        if worst is None or s11_db > worst[1]:
            worst = (impedance, s11_db)
    figures["s11_db"] = worst[1]
    figures["z_real_ohm"] = worst[0].real
    figures["z_imag_ohm"] = worst[0].imag
    return figures
