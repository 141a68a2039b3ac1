import math
import os
import time
from pathlib import Path

from .model import (DEFAULT_WORKDIR, ROOT, bank_code, read_parameters, reflection_db, run_bench, run_model,
                    write_parameters)
from .sweep import desensitization_db, first_crossing, passband, settling_time
from .waveform import MeasurementError

RANGES = (("low", 0, 0.6e9), ("high", 1, 1.2e9))

# Desense bench on the extracted core at typical, clean-clone run at commit 2cf2fe7
TRANSISTOR_DESENSE_DB = {-5: 0.11, -15: 0.008}


def describe(params_path):
    path = Path(params_path).resolve()
    try:
        shown = path.relative_to(ROOT)
    except ValueError:
        shown = path
    if path.parent == ROOT / "tests" / "cases":
        return f"{shown} (hand-entered test values, not a fit of the transistor circuit)"
    return f"{shown}"


def header(target, command, params_path):
    text = (f"Written by make {target} (python3 -m measure.model_command {command}) from the real-number model "
            f"with the parameter file {describe(params_path)}.")
    commit = os.environ.get("RECORD_COMMIT")
    return f"{text} Commit {commit}." if commit else text


class Record:
    """Lines of a record, with a count of the points that failed."""

    def __init__(self, first_line):
        self.lines = [first_line]
        self.failures = 0
        self.started = time.monotonic()

    def add(self, line):
        self.lines.append(line)

    def miss(self, line, error):
        self.failures += 1
        self.lines.append(f"{line} failed: {' '.join(str(error).split())}")

    def text(self):
        return "\n".join(self.lines + [f"run time {time.monotonic() - self.started:.0f} s"]) + "\n"


# BANDPASS

def bandpass_offsets(span=150e6, step=10e6):
    count = round(span / step)
    return [index * step for index in range(-count, count + 1) if index != 0]


def bandpass(params_path, offsets=None, workdir=DEFAULT_WORKDIR, step_ps=None, window=100e-9):
    """Gain against tone frequency around f_lo in both ranges; returns the record and each range's passband."""
    offsets = bandpass_offsets() if offsets is None else offsets
    record = Record(header("bandpass-model", "bandpass", params_path))
    record.add("range f_lo f_tone gain_db")
    bands = {}
    for name, high_range, f_lo in RANGES:
        tones, gains = [], []
        for offset in offsets:
            f_tone = f_lo + offset
            try:
                figures = run_model(params_path, high_range, f_lo, f_tone, workdir=workdir, step_ps=step_ps,
                                    window=window)
            except MeasurementError as error:
                record.miss(f"{name} {f_lo:g} {f_tone:g}", error)
                continue
            tones.append(f_tone)
            gains.append(figures["gain_db"])
            record.add(f"{name} {f_lo:g} {f_tone:g} {figures['gain_db']:.3f}")
        try:
            band = passband(tones, gains, f_lo)
        except MeasurementError as error:
            record.miss(f"passband {name}", error)
            continue
        bands[name] = band
        record.add(f"passband {name} f_lo={f_lo:g} peak_hz={band.peak_hz:.7g} peak_db={band.peak_db:.3f} "
                   f"low_3db_hz={band.low_3db_hz:.7g} high_3db_hz={band.high_3db_hz:.7g} "
                   f"centre_offset_hz={band.centre_offset_hz:.4g}")
    return record, bands


# PORT

def port_sweep(params_path, workdir=DEFAULT_WORKDIR):
    """S11 at f_lo and gain at f_lo + 10 MHz over L1, k and the RF-node capacitance at every code."""
    record = Record(header("sweep-port-model", "port", params_path))
    record.add("range f_lo l1 k c_rf_scale s11_db gain_db zin_re zin_im")
    values = read_parameters(params_path)
    scaled = Path(workdir) / "scaled_params.txt"
    Path(workdir).mkdir(parents=True, exist_ok=True)
    for scale in (0.5, 1.0, 1.5):
        changed = dict(values)
        changed["c_rf_step"] = values["c_rf_step"] * scale
        for name, _, _ in RANGES:
            changed[f"{name}_c_rf"] = values[f"{name}_c_rf"] * scale
        write_parameters(changed, scaled)
        for name, high_range, f_lo in RANGES:
            for l1 in (15e-9, 20e-9, 25e-9):
                for k in (0.95, 0.98):
                    label = f"{name} {f_lo:g} {l1:g} {k:g} {scale:g}"
                    try:
                        figures = run_model(scaled, high_range, f_lo, f_lo + 10e6, l1=l1, k=k, workdir=workdir)
                        s11_db = reflection_db(figures["zin_lo"], f_lo, l1, k, f_q=f_lo)
                    except MeasurementError as error:
                        record.miss(label, error)
                        continue
                    record.add(f"{label} {s11_db:.2f} {figures['gain_db']:.3f} "
                               f"{figures['zin_lo'].real:.1f} {figures['zin_lo'].imag:.1f}")
    return record


# WAKE-UP

def wake_up(params_path, f_lo=1.0e9, high_range=1, en_rise=20e-9, workdir=DEFAULT_WORKDIR, step_ps=50):
    """Time from EN rising, with the clock running, until VCM stays within 1 % of its final value.

    Every update of the model is exact over its step, so this long run takes a coarse step.
    """
    record = Record(header("wake-up-model", "wake-up", params_path))
    values = read_parameters(params_path)
    stop = en_rise + 10 * values["vcm_tau"]
    record.add("f_lo high_range en_rise vcm_final wake_up_s")
    try:
        _, waveform, _ = run_bench({
            "helder_params": Path(params_path).resolve(), "f_lo": f_lo, "high_range": high_range,
            "tune_code": bank_code(f_lo), "en_rise": en_rise, "f_tone": f_lo + 10e6, "stop": stop, "sample": 1e-9,
        }, workdir, step_ps)
        delay, final = settling_time(waveform.time, waveform["vcm"], en_rise)
    except MeasurementError as error:
        record.miss(f"{f_lo:g} {high_range} {en_rise:g}", error)
        return record, None
    record.add(f"{f_lo:g} {high_range} {en_rise:g} {final:.4f} {delay:.4g}")
    return record, delay


# LINEARITY
# 1 GHz, high range, wanted tone at f_lo + 10 MHz, blocker at f_lo + 80 MHz.

LINEARITY_F_LO = 1.0e9
WANTED_LEVELS = (-40, -30, -20, -15, -10, -6, -3, 0, 3, 6, 9, 12, 15)
BLOCKER_LEVELS = (-25, -15, -10, -5, -2, 0, 2, 4, 6, 8, 10, 12, 14, 16)


def desense(params_path, blocker_dbm, workdir=DEFAULT_WORKDIR, clean=None):
    f_lo = LINEARITY_F_LO
    if clean is None:
        clean = run_model(params_path, 1, f_lo, f_lo + 10e6, workdir=workdir)
    blocked = run_model(params_path, 1, f_lo, f_lo + 10e6, blocker_dbm=blocker_dbm, workdir=workdir)
    return desensitization_db(clean["gain_db"], blocked["gain_db"])


def linearity(params_path, workdir=DEFAULT_WORKDIR):
    f_lo = LINEARITY_F_LO
    record = Record(header("linearity-model", "linearity", params_path))
    values = read_parameters(params_path)

    record.add("compression: pav_dbm gain_db drop_db")
    reference = None
    levels, drops = [], []
    for level in WANTED_LEVELS:
        try:
            figures = run_model(params_path, 1, f_lo, f_lo + 10e6, pav_dbm=level, workdir=workdir)
        except MeasurementError as error:
            record.miss(f"compression {level}", error)
            continue
        if reference is None:
            reference = figures
        drop = reference["gain_db"] - figures["gain_db"]
        levels.append(level)
        drops.append(drop)
        record.add(f"compression {level} {figures['gain_db']:.3f} {drop:.3f}")
    try:
        record.add(f"p1db_dbm = {first_crossing(levels, drops, 1.0):.2f}")
    except MeasurementError as error:
        record.miss("p1db_dbm", error)

    record.add("desensitization: blocker_dbm gain_db desense_db")
    clean = reference
    levels, losses, at = [], [], {}
    for level in sorted(set(BLOCKER_LEVELS) | set(TRANSISTOR_DESENSE_DB)):
        try:
            if clean is None:
                clean = run_model(params_path, 1, f_lo, f_lo + 10e6, workdir=workdir)
            blocked = run_model(params_path, 1, f_lo, f_lo + 10e6, blocker_dbm=level, workdir=workdir)
            loss = desensitization_db(clean["gain_db"], blocked["gain_db"])
        except MeasurementError as error:
            record.miss(f"desensitization {level}", error)
            continue
        levels.append(level)
        losses.append(loss)
        at[level] = loss
        record.add(f"desensitization {level} {blocked['gain_db']:.3f} {loss:.4f}")
    try:
        record.add(f"blocker_1db_dbm = {first_crossing(levels, losses, 1.0):.2f}")
    except MeasurementError as error:
        record.miss("blocker_1db_dbm", error)

    record.add("model against transistors (desense bench, extracted core, typical, clean-clone run at commit 2cf2fe7): "
               "blocker_dbm model_desense_db transistor_desense_db")
    for level, transistor in sorted(TRANSISTOR_DESENSE_DB.items()):
        model_figure = f"{at[level]:.4f}" if level in at else "missing"
        record.add(f"against {level} {model_figure} {transistor}")
    record.add(f"compression_v = {values['compression_v']:.4g} V. The constant was fitted to one transistor figure: "
               "python3 -m measure.model_command fit-compression chooses it so that the model loses 0.11 dB to a -5 dBm "
               "blocker, as the transistors do, so the -15 dBm row is the check.")
    return record


def fit_compression(params_path, target_db=TRANSISTOR_DESENSE_DB[-5], blocker_dbm=-5, workdir=DEFAULT_WORKDIR,
                    iterations=6, tolerance_db=0.002):
    """compression_v that gives target_db of desensitization at blocker_dbm.

    The desensitization goes nearly as 1 / compression_v ** 2 while it is small, so each
    step scales compression_v by the square root of the ratio of the figures.
    """
    values = read_parameters(params_path)
    trial = Path(workdir) / "compression_params.txt"
    Path(workdir).mkdir(parents=True, exist_ok=True)
    clean = run_model(params_path, 1, LINEARITY_F_LO, LINEARITY_F_LO + 10e6, workdir=workdir)
    compression_v = values["compression_v"]
    history = []
    for _ in range(iterations):
        values["compression_v"] = compression_v
        write_parameters(values, trial)
        loss = desense(trial, blocker_dbm, workdir, clean)
        history.append((compression_v, loss))
        if abs(loss - target_db) < tolerance_db:
            return compression_v, history
        if loss <= 0:
            raise MeasurementError(f"no desensitization at {blocker_dbm} dBm with compression_v = {compression_v:g} V")
        compression_v *= math.sqrt(loss / target_db)
    raise MeasurementError(f"compression_v did not converge: {history}")
