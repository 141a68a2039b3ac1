import functools
import math
import os
import re
import subprocess
import tempfile
from pathlib import Path

import numpy as np

from .tone import fit_tone, phase_difference, require_steady
from .waveform import MeasurementError, db, read_wrdata

ROOT = Path(__file__).resolve().parents[1]
SOURCES = (ROOT / "model" / "helder_mixer.sv", ROOT / "benches" / "model_tb.sv")
COMMON = ROOT / "benches" / "common.sp"
DEFAULT_WORKDIR = ROOT / "build" / "model"

PORT_RESISTANCE = 50.0
WINDOW = 100e-9  # measurement window, whole IF periods
QUIET = 1e-9  # V, a baseband tone below this is no conversion
SAMPLE = 20e-12  # record step, far below the LO ripple period

RANGE_KEYS = ("f_lo", "gain_db", "bandwidth_hz", "ratio", "c_rf", "tune_code", "r_path", "zin_bandwidth_hz")
GLOBAL_KEYS = ("c_rf_step", "r_switch", "c_path", "compression_v", "vcm_share", "vcm_tau")
TOP_CODE = 15
PARAMETER_KEYS = tuple(f"{prefix}_{key}" for prefix in ("low", "high") for key in RANGE_KEYS) + GLOBAL_KEYS


# BENCH PORT
# 50 ohm source, primary L1 to VSS, two secondary halves of L1 with the tap at VSS,
# every pair of windings coupled by k, each winding with Q = 20 at f_q.

def available_voltage(pav_dbm):
    """Half the open-circuit voltage of a 50 ohm source of pav_dbm available power."""
    return math.sqrt(8 * PORT_RESISTANCE * 1e-3 * 10 ** (pav_dbm / 10)) / 2


def winding_impedance(frequency, l1=20e-9, k=0.98, f_q=None):
    """Impedance matrix of primary (PORT to VSS), upper (RFP to VSS) and lower (VSS to RFN) windings."""
    f_q = frequency if f_q is None else f_q
    resistance = 2 * math.pi * f_q * np.array([l1, 2 * l1, 2 * l1]) / 20
    coupling = np.array([[1, k, k], [k, 1, k], [k, k, 1]], dtype=float)
    return np.diag(resistance).astype(complex) + 2j * math.pi * frequency * l1 * coupling


def _port_currents(frequency, load, source_voltage, l1, k, f_q):
    """Winding currents for a source behind 50 ohm and a load across RFP-RFN (None for open)."""
    windings = winding_impedance(frequency, l1, k, f_q)
    matrix = np.zeros((3, 3), dtype=complex)
    matrix[0] = windings[0]
    matrix[0, 0] += PORT_RESISTANCE
    if load is None:
        matrix[1] = [0, 1, 0]
    else:
        matrix[1] = windings[1] + windings[2]
        matrix[1, 1] += load
    matrix[2] = [0, -1, 1]  # one loop through both secondary halves
    currents = np.linalg.solve(matrix, np.array([source_voltage, 0, 0], dtype=complex))
    return windings, currents


def thevenin(va, frequency, l1=20e-9, k=0.98, f_q=None):
    """Differential Thevenin voltage and impedance at RFP-RFN for a source of available voltage va."""
    windings, currents = _port_currents(frequency, None, 2 * va, l1, k, f_q)
    open_voltage = (windings[1] + windings[2]) @ currents
    _, shorted = _port_currents(frequency, 0.0, 2 * va, l1, k, f_q)
    short_current = -shorted[1]  # RFP to RFN through the short
    return complex(open_voltage), complex(open_voltage / short_current)


def port_impedance(load, frequency, l1=20e-9, k=0.98, f_q=None):
    """Impedance at the 50 ohm port, source excluded, with load across RFP-RFN."""
    windings, currents = _port_currents(frequency, complex(load), 1.0, l1, k, f_q)
    port_voltage = 1.0 - PORT_RESISTANCE * currents[0]
    return complex(port_voltage / currents[0])


def reflection_db(load, frequency, l1=20e-9, k=0.98, f_q=None):
    impedance = port_impedance(load, frequency, l1, k, f_q)
    return db(abs((impedance - PORT_RESISTANCE) / (impedance + PORT_RESISTANCE)))


# PARAMETER FILE

def read_parameters(path):
    """The model's parameter file as a dict; the same rules as the model's own reader."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise MeasurementError(f"cannot read parameter file {path}: {error}") from error
    values = {}
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2 or fields[0] not in PARAMETER_KEYS or fields[0] in values:
            raise MeasurementError(f"{path}:{number}: not a 'key value' line of a known key: {line!r}")
        try:
            values[fields[0]] = float(fields[1])
        except ValueError as error:
            raise MeasurementError(f"{path}:{number}: not a number in {line!r}") from error
        if not math.isfinite(values[fields[0]]):
            raise MeasurementError(f"{path}:{number}: not a finite number in {line!r}")
    missing = [key for key in PARAMETER_KEYS if key not in values]
    if missing:
        raise MeasurementError(f"{path}: no {', '.join(missing)}")
    for prefix in ("low_", "high_"):
        tuning_code(values[prefix + "tune_code"], f"{path}: {prefix}tune_code")
    return values


def tuning_code(value, what):
    """A tuning code as an integer; anything else fails and names where it came from."""
    if value is None or value != round(value) or not 0 <= value <= TOP_CODE:
        raise MeasurementError(f"{what} ({value}) is not a code from 0 to {TOP_CODE}")
    return int(value)


# TUNING CODE

@functools.lru_cache(maxsize=None)
def bank_code(f_lo):
    """Tuning code that the benches apply at f_lo, evaluated by ngspice from the bench parts."""
    deck = "\n".join([
        "bank code",
        f".include {COMMON}",
        f".param f_lo={f_lo:.12g}",
        ".param tune_code={bank_code(f_lo)}",
        ".csparam tune_code={tune_code}",
        ".control",
        'echo "tune_code = $&tune_code"',
        "quit 0",
        ".endc",
        ".end",
        "",
    ])
    with tempfile.TemporaryDirectory(prefix="bank_code_") as folder:
        (Path(folder) / "bank_code.sp").write_text(deck)
        try:
            result = subprocess.run(["ngspice", "-b", "bank_code.sp"], cwd=folder, capture_output=True, text=True,
                                    timeout=60)
        except (OSError, subprocess.TimeoutExpired) as error:
            raise MeasurementError(f"cannot run ngspice for the tuning code: {error}") from error
    match = re.search(r"^tune_code = (\S+)$", result.stdout, re.MULTILINE)
    failed = re.search(r"^error", result.stdout + result.stderr, re.MULTILINE | re.IGNORECASE)
    if result.returncode != 0 or failed or not match:
        raise MeasurementError(f"ngspice gave no tuning code at {f_lo:g} Hz:\n{result.stdout}{result.stderr}")
    return tuning_code(float(match.group(1)), f"the tuning code at {f_lo:g} Hz")


def write_parameters(values, path):
    Path(path).write_text("".join(f"{key} {values[key]:.9g}\n" for key in PARAMETER_KEYS))


# ICARUS RUN

def compile_bench(workdir=DEFAULT_WORKDIR, step_ps=None):
    """Compile the model and its testbench once per workdir (and step), again when a source changes."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    name = "model_tb.vvp" if step_ps is None else f"model_tb_{step_ps:g}ps.vvp"
    binary = workdir / name
    newest = max(source.stat().st_mtime for source in SOURCES)
    if binary.exists() and binary.stat().st_mtime >= newest:
        return binary
    # Benches at several corners may share a folder, so each compiles to its own
    # file and renames it into place.
    partial = binary.with_name(f"{binary.name}.{os.getpid()}")
    command = ["iverilog", "-g2012", "-o", str(partial)]
    if step_ps is not None:
        command.append(f"-Pmodel_tb.STEP_PS={step_ps:g}")
    try:
        result = subprocess.run(command + [str(source) for source in SOURCES], capture_output=True, text=True)
    except OSError as error:
        raise MeasurementError(f"cannot run iverilog: {error}") from error
    if result.returncode != 0:
        partial.unlink(missing_ok=True)
        raise MeasurementError(f"iverilog failed on the model:\n{result.stdout}{result.stderr}")
    os.replace(partial, binary)
    return binary


def run_bench(plusargs, workdir=DEFAULT_WORKDIR, step_ps=None):
    """Run model_tb with plusargs; returns the printed figures, the record and the warnings."""
    binary = compile_bench(workdir, step_ps)
    handle, record = tempfile.mkstemp(prefix="run_", suffix=".txt", dir=binary.parent)
    os.close(handle)
    arguments = [f"+{name}={value}" for name, value in plusargs.items()] + [f"+out={record}"]
    try:
        try:
            result = subprocess.run(["vvp", "-n", str(binary)] + arguments, capture_output=True, text=True)
        except OSError as error:
            raise MeasurementError(f"cannot run vvp: {error}") from error
        output = result.stdout + result.stderr
        if result.returncode != 0 or re.search(r"^(ERROR|FATAL)", output, re.MULTILINE):
            raise MeasurementError(f"model run failed (exit {result.returncode}):\n{output}")
        printed = {}
        for line in result.stdout.splitlines():
            match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
            if match:
                try:
                    printed[match.group(1)] = float(match.group(2))
                except ValueError as error:
                    raise MeasurementError(f"model printed {line!r}") from error
        waveform = read_wrdata(record)
    finally:
        Path(record).unlink(missing_ok=True)
    warnings = [line for line in output.splitlines() if line.startswith("WARNING")]
    return printed, waveform, warnings


def smoothing_length(f_lo, f_offsets):
    """A length holding whole periods of the LO and of every offset, at most 50 ns."""
    common = round(f_lo)
    for offset in f_offsets:
        common = math.gcd(common, round(abs(offset)))
    if common == 0 or 1 / common > 50e-9:
        return 1 / f_lo
    return 1 / common


def run_model(params_path, high_range, f_lo, f_tone, pav_dbm=-40, blocker_dbm=None, f_blocker=None,
              l1=20e-9, k=0.98, en=1, clock=1, workdir=DEFAULT_WORKDIR, stop=None, vdd=1.2, step_ps=None,
              window=WINDOW, tune_code=None):
    """Run the model at one tone through the bench port and measure the baseband at |f_tone - f_lo|.

    Gains are referred to the available voltage va of the 50 ohm source. The baseband pole's
    settling (12 time constants) is waited out before a window of whole IF periods, as many
    as fit window. The tuning pins take tune_code, or else the benches' code at f_lo.
    """
    params = read_parameters(params_path)
    prefix = "high_" if high_range else "low_"
    f_if = abs(f_tone - f_lo)
    if f_if == 0:
        raise MeasurementError("the tone sits on the LO, so there is no IF to measure")
    periods = max(1, math.floor(f_if * window * (1 + 1e-9)))
    window = periods / f_if

    tune_code = bank_code(f_lo) if tune_code is None else tune_code
    va = available_voltage(pav_dbm)
    tone_vth, tone_zth = thevenin(va, f_tone, l1, k, f_q=f_lo)
    plusargs = {
        "helder_params": Path(params_path).resolve(),
        "f_lo": f"{f_lo:.12g}",
        "high_range": int(bool(high_range)),
        "en": int(bool(en)),
        "clock": int(bool(clock)),
        "tune_code": int(tune_code),
        "vdd": vdd,
        "f_tone": f"{f_tone:.12g}",
        "tone_vth_re": f"{tone_vth.real:.12g}",
        "tone_vth_im": f"{tone_vth.imag:.12g}",
        "tone_zth_re": f"{tone_zth.real:.12g}",
        "tone_zth_im": f"{tone_zth.imag:.12g}",
    }
    offsets = [f_if]
    if blocker_dbm is not None:
        f_blocker = f_lo + 80e6 if f_blocker is None else f_blocker
        blocker_vth, blocker_zth = thevenin(available_voltage(blocker_dbm), f_blocker, l1, k, f_q=f_lo)
        plusargs.update({
            "f_blocker": f"{f_blocker:.12g}",
            "blocker_vth_re": f"{blocker_vth.real:.12g}",
            "blocker_vth_im": f"{blocker_vth.imag:.12g}",
            "blocker_zth_re": f"{blocker_zth.real:.12g}",
            "blocker_zth_im": f"{blocker_zth.imag:.12g}",
        })
        offsets.append(f_blocker - f_lo)

    smoothing = smoothing_length(f_lo, offsets)
    rf_start = 4 / f_lo
    tau_pole = 1 / (2 * math.pi * params[prefix + "bandwidth_hz"])
    # The smoothing reaches half its length before the window, which must not see the tone start.
    start = math.ceil((rf_start + 12 * tau_pole + smoothing / 2) / 1e-9) * 1e-9
    needed = start + window + smoothing / 2 + 1e-9
    stop = needed if stop is None else stop
    plusargs.update({"rf_start": f"{rf_start:.12g}", "stop": f"{stop:.12g}", "sample": SAMPLE})

    printed, waveform, warnings = run_bench(plusargs, workdir, step_ps)
    for name in ("zin_re", "zin_im", "pin_amplitude", "lo_zin_re", "lo_zin_im", "lo_frequency", "c_rf"):
        if name not in printed:
            raise MeasurementError(f"model run printed no {name}")
        if not math.isfinite(printed[name]):
            raise MeasurementError(f"model run printed {name} = {printed[name]}")

    def baseband(positive, negative, what):
        tone = fit_tone(waveform.time, waveform[positive] - waveform[negative], f_if, start, start + window,
                        smoothing=smoothing)
        if tone.amplitude < QUIET and abs(tone.drift) < QUIET:
            return tone
        return require_steady(tone, what)

    tone_i = baseband("bbip", "bbin", "BBIP - BBIN")
    tone_q = baseband("bbqp", "bbqn", "BBQP - BBQN")

    def gain(amplitude):
        return db(amplitude / va) if amplitude >= QUIET else -math.inf

    keep = (waveform.time >= start) & (waveform.time <= start + window)
    figures = {
        "gain_db": gain(tone_i.amplitude),
        "gain_q_db": gain(tone_q.amplitude),
        "i_amplitude": tone_i.amplitude,
        "q_amplitude": tone_q.amplitude,
        "iq_phase_deg": phase_difference(tone_q, tone_i) if min(tone_i.amplitude, tone_q.amplitude) >= QUIET else math.nan,
        "pin_amplitude": printed["pin_amplitude"],
        "pin_gain_db": gain(tone_i.amplitude) - db(printed["pin_amplitude"] / va) if printed["pin_amplitude"] > 0 else math.nan,
        "zin": complex(printed["zin_re"], printed["zin_im"]),
        "zin_lo": complex(printed["lo_zin_re"], printed["lo_zin_im"]),
        "lo_frequency": printed["lo_frequency"],
        "tune_code": int(tune_code),
        "c_rf": printed["c_rf"],
        "vcm": float(np.mean(waveform["vcm"][keep])),
        "f_if": f_if,
        "va": va,
        "warnings": warnings,
    }
    if "blocker_pin_amplitude" in printed:
        figures["blocker_pin_amplitude"] = printed["blocker_pin_amplitude"]
    return figures
