"""Model parameters of each range from block simulations of the switch core and bb_bias."""

import argparse
import cmath
import math
import os
import subprocess
import sys
from pathlib import Path

from . import phases
from .conversion import sideband
from .gate_edges import drive_resistance
from .model import tuning_code
from .tone import fit_tone
from .waveform import MeasurementError, print_figures, read_params, read_wrdata

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
LO_DECK = BENCHES / "lo.sp"

RANGES = {"low": {"high_range": 0, "f_lo": 0.6e9}, "high": {"high_range": 1, "f_lo": 1.2e9}}
OFFSETS = (10e6, 40e6)

# Fitted once, so it is not refitted at each corner. `python3 -m measure.model_command fit-compression`
# on the typical fit matches the model to the macro's 0.11 dB of desensitization by a -5 dBm
# blocker at typical (desense bench, extracted core, clean-clone run at 2cf2fe7).
COMPRESSION_V = 1.12


def run_deck(deck, folder, conditions, text=None):
    """Run one fit deck in its own folder beside the sign-off header and netlist.

    With text, that text is written into the folder as the deck and the conditions are
    included after its own parameters, which they then override.
    """
    folder.mkdir(parents=True, exist_ok=True)
    for name, variable in (("header.spice", "SIGNOFF_HEADER"), ("cells.spice", "SIGNOFF_NETLIST")):
        source = os.environ.get(variable)
        if not source or not Path(source).is_file():
            raise MeasurementError(f"{variable} is not set to a file; the fit runs under signoff")
        target = folder / name
        if target.exists() or target.is_symlink():
            target.unlink()
        target.symlink_to(Path(source).resolve())
    (folder / "conditions.spice").write_text(
        "".join(f".param {name}={value:.6g}\n" for name, value in conditions.items()))
    if text is not None:
        deck = folder / deck.name
        deck.write_text(text)
    with open(folder / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / "run.log").read_text(errors="replace")
    if result.returncode != 0 or any(line.lower().startswith("error") for line in text.splitlines()):
        raise MeasurementError(f"{deck.name} failed in {folder} (exit {result.returncode}); see run.log")


# GATE EDGES
# The lo bench's own deck, with its includes taken from the project and the sign-off header
# and netlist put in front, so that the fit sees the edges of whatever LO path it is given.
def lo_deck_text():
    lines = LO_DECK.read_text().splitlines()
    if not lines or lines[0].startswith((".", "*")):
        raise MeasurementError(f"{LO_DECK.name} has no title line")
    body = []
    for line in lines[1:]:
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include" and not Path(words[1]).is_absolute():
            line = f".include {ROOT / words[1]}"
        body.append(line)
    ends = [index for index, line in enumerate(body) if line.strip().lower() == ".end"]
    if not ends:
        raise MeasurementError(f"{LO_DECK.name} has no .end line")
    body.insert(ends[-1], ".include conditions.spice")
    return "\n".join([lines[0], ".include header.spice", ".include cells.spice"] + body) + "\n"


def gate_edges(folder, name):
    """Worst rising and falling 10 to 90 % gate edges (ps) of the LO path at the range's LO, and the figures to print."""
    setting = RANGES[name]
    conditions = dict(setting, clk_duty=0.5)
    run_deck(LO_DECK, folder, conditions, lo_deck_text())
    params = read_params(folder / "params.txt")
    if abs(params.get("f_lo", 0) - setting["f_lo"]) > 1e-6 * setting["f_lo"]:
        raise MeasurementError(f"the LO run printed f_lo = {params.get('f_lo')}, not {setting['f_lo']:g}")
    figures = phases.measure(read_wrdata(folder / "lo.txt"), params)
    rise, fall = figures["edge_rise_ps"], figures["edge_fall_ps"]
    return rise, fall, {
        f"{name}_edge_rise_ps": rise,
        f"{name}_edge_fall_ps": fall,
        f"{name}_lo_duty_pct": figures["duty_pct"],
        f"{name}_lo_gap_ps": figures["gap_ps"],
    }


def drive(edges):
    """Gate conditions of each range; the low range's resistance is twice the high range's."""
    if "high" not in edges:
        raise MeasurementError("the drive resistance needs the high range's edges")
    high_resistance = drive_resistance(edges["high"][0])
    resistances = {"high": high_resistance, "low": 2 * high_resistance}
    return {name: dict(edge_rise=rise * 1e-12, edge_fall=fall * 1e-12, r_drive=resistances[name])
            for name, (rise, fall) in edges.items()}


def impedance(waveform, frequency, start, stop):
    """Differential input impedance at the RF pins at one tone."""
    voltage = fit_tone(waveform.time, waveform["rfp"] - waveform["rfn"], frequency, start, stop)
    current = fit_tone(waveform.time, (waveform["ip"] - waveform["in"]) / 2, frequency, start, stop)
    if current.amplitude <= 0:
        raise MeasurementError("no current into the RF pins")
    return cmath.rect(voltage.amplitude / current.amplitude, math.radians(voltage.phase_deg - current.phase_deg))


def pole(gain_near, gain_far, offset_near, offset_far):
    """Corner of a first-order low pass through two magnitudes."""
    if not gain_near > gain_far > 0:
        raise MeasurementError(
            f"pin-referred gain {gain_near:.4g} at {offset_near / 1e6:g} MHz and {gain_far:.4g} at "
            f"{offset_far / 1e6:g} MHz does not fall with the offset")
    square = (gain_far ** 2 * offset_far ** 2 - gain_near ** 2 * offset_near ** 2) / (gain_near ** 2 - gain_far ** 2)
    if square <= 0:
        raise MeasurementError("the two offsets give no real baseband pole")
    return math.sqrt(square)


def path_impedance(admittance, frequency, c_rf, r_switch):
    """What remains of the pin impedance once the RF-node capacitance and the switch are taken off."""
    return 1 / (admittance - 2j * math.pi * frequency * c_rf) - r_switch


def admittance_terms(f_lo, r_switch, impedances):
    """c_rf, r_path and zin_bandwidth of Y = j w c_rf + 1 / (r_switch + r_path / (1 + j df / zin_bandwidth)).

    For each trial c_rf the nearer offset fixes r_path and the pole exactly, and c_rf is
    chosen so that the farther offset is matched best.
    """
    (near, z_near), (far, z_far) = sorted(impedances.items())
    y_near, y_far = 1 / z_near, 1 / z_far

    def terms(c_rf):
        remainder = path_impedance(y_near, f_lo + near, c_rf, r_switch)
        if remainder.real <= 0 or remainder.imag >= 0:
            return None
        slope = -remainder.imag / remainder.real
        return remainder.real * (1 + slope ** 2), near / slope

    def miss(c_rf):
        found = terms(c_rf)
        if found is None:
            return math.inf
        r_path, pole = found
        model = 2j * math.pi * (f_lo + far) * c_rf + 1 / (r_switch + r_path / (1 + 1j * far / pole))
        return abs(model - y_far) / abs(y_far)

    grid = [index * 5e-15 for index in range(1, 800)]
    c_rf = min(grid, key=miss)
    low, high = c_rf - 5e-15, c_rf + 5e-15
    for _ in range(60):
        first, second = low + (high - low) / 3, high - (high - low) / 3
        if miss(first) < miss(second):
            high = second
        else:
            low = first
    c_rf = (low + high) / 2
    if not math.isfinite(miss(c_rf)):
        raise MeasurementError("no RF-node capacitance leaves a passive path impedance")
    r_path, pole = terms(c_rf)
    return c_rf, r_path, pole, miss(c_rf)


def deck_code(params, deck):
    """Tuning code that a deck applied, from its params.txt."""
    return tuning_code(params.get("tune_code"), f"the tuning code that {deck} printed")


def fit_range(folder, name, conditions, r_switch):
    """Run the core deck at both offsets and reduce it to the range's parameters."""
    run_deck(BENCHES / "fit.sp", folder, conditions)
    params = read_params(folder / "params.txt")
    tune_code = deck_code(params, "fit.sp")
    f_lo = conditions["f_lo"]
    gains, impedances, near = {}, {}, None
    for offset in OFFSETS:
        periods = 1 if offset == OFFSETS[0] else 2
        waveform = read_wrdata(folder / f"if{int(offset / 1e6)}.txt")
        run_params = dict(params, f_if=offset, if_periods=periods)
        figures = sideband(waveform, run_params, +1)
        gains[offset] = 10 ** ((figures["gain_i_db"] - figures["rf_db"]) / 20)
        start = params["t_start"]
        impedances[offset] = impedance(waveform, f_lo + offset, start, start + periods / offset)
        if near is None:
            near = figures
    bandwidth = pole(gains[OFFSETS[0]], gains[OFFSETS[1]], *OFFSETS)
    dc_gain = gains[OFFSETS[0]] * math.hypot(1, OFFSETS[0] / bandwidth)
    c_rf, r_path, zin_bandwidth, residual = admittance_terms(f_lo, r_switch, impedances)
    z_near, z_far = impedances[OFFSETS[0]], impedances[OFFSETS[1]]
    return {
        "f_lo": f_lo,
        "gain_db": 20 * math.log10(dc_gain),
        "bandwidth_hz": bandwidth,
        "ratio": near["ratio"],
        "c_rf": c_rf,
        "tune_code": tune_code,
        "r_path": r_path,
        "zin_bandwidth_hz": zin_bandwidth,
    }, {
        f"{name}_tune_code": tune_code,
        f"{name}_gain_db": 20 * math.log10(dc_gain),
        f"{name}_bandwidth_mhz": bandwidth / 1e6,
        f"{name}_ratio": near["ratio"],
        f"{name}_zin_re_ohm": z_near.real,
        f"{name}_zin_im_ohm": z_near.imag,
        f"{name}_zin_far_re_ohm": z_far.real,
        f"{name}_zin_far_im_ohm": z_far.imag,
        f"{name}_zin_far_miss_pct": 100 * residual,
        f"{name}_c_rf_ff": c_rf * 1e15,
        f"{name}_r_path_ohm": r_path,
        f"{name}_zin_bandwidth_mhz": zin_bandwidth / 1e6,
        f"{name}_core_gain_db": near["gain_i_db"],
        f"{name}_pin_db": near["rf_db"],
    }


def probe(folder):
    run_deck(BENCHES / "fit_probe.sp", folder, {})
    values = read_params(folder / "probe.txt")
    if not values["vcm_conductance"] > 0 or not values["vcm_capacitance"] > 0:
        raise MeasurementError(f"VCM probe gives {values}")
    tau = values["vcm_capacitance"] / values["vcm_conductance"]
    return {
        "r_switch": values["r_switch"],
        "c_path": 4e-12,
        "compression_v": COMPRESSION_V,
        "vcm_share": values["vcm_share"],
        "vcm_tau": tau,
    }, {
        "r_switch_ohm": values["r_switch"],
        "vcm_share": values["vcm_share"],
        "vcm_capacitance_pf": values["vcm_capacitance"] * 1e12,
        "vcm_tau_ns": tau * 1e9,
    }


def code_step(ranges):
    """Differential capacitance of one code of the tuning bank, from the two ranges' fits."""
    low, high = ranges["low"], ranges["high"]
    if low["tune_code"] == high["tune_code"]:
        raise MeasurementError(
            f"both ranges were fitted at tuning code {low['tune_code']}, so the capacitance of a code step is unknown")
    step = (low["c_rf"] - high["c_rf"]) / (low["tune_code"] - high["tune_code"])
    if not step > 0:
        raise MeasurementError(
            f"the RF-node capacitance does not grow with the tuning code: {high['c_rf'] * 1e15:.1f} fF at code "
            f"{high['tune_code']} and {low['c_rf'] * 1e15:.1f} fF at code {low['tune_code']}")
    return step


def write_parameters(path, ranges, shared):
    lines = [f"{name}_{key} {value:.9g}" for name, values in ranges.items() for key, value in values.items()]
    lines += [f"{key} {value:.9g}" for key, value in shared.items()]
    Path(path).write_text("\n".join(lines) + "\n")


def fit(folder):
    """Fit both ranges and the shared terms; returns the parameters and the printed figures."""
    figures, edges = {}, {}
    for name in RANGES:
        rise, fall, printed = gate_edges(folder / f"lo_{name}", name)
        edges[name] = (rise, fall)
        figures.update(printed)
    gates = drive(edges)
    figures.update({f"{name}_r_drive_ohm": gate["r_drive"] for name, gate in gates.items()})
    shared, printed = probe(folder / "fit_probe")
    figures.update(printed)
    ranges = {}
    for name, setting in RANGES.items():
        conditions = dict(setting, offsets=2, **gates[name])
        ranges[name], printed = fit_range(folder / f"fit_{name}", name, conditions, shared["r_switch"])
        figures.update(printed)
    shared = dict(c_rf_step=code_step(ranges), **shared)
    figures["c_rf_step_ff"] = shared["c_rf_step"] * 1e15
    write_parameters(folder / "helder_params.txt", ranges, shared)
    return ranges, shared, figures


def ratio(folder):
    """Stacking ratio of the high range alone, from the first offset of the fit's run."""
    rise, fall, figures = gate_edges(folder / "lo_high", "high")
    gate = drive({"high": (rise, fall)})["high"]
    conditions = dict(RANGES["high"], offsets=1, **gate)
    run_folder = folder / "fit_high"
    run_deck(BENCHES / "fit.sp", run_folder, conditions)
    params = read_params(run_folder / "params.txt")
    tune_code = deck_code(params, "fit.sp")
    waveform = read_wrdata(run_folder / f"if{int(OFFSETS[0] / 1e6)}.txt")
    sideband_figures = sideband(waveform, dict(params, f_if=OFFSETS[0], if_periods=1), +1)
    return dict(figures, high_r_drive_ohm=gate["r_drive"], high_tune_code=tune_code,
                high_ratio=sideband_figures["ratio"], high_core_gain_db=sideband_figures["gain_i_db"])


def environment():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasurementError("SIGNOFF_DIR is not set; the fit runs under signoff")
    return Path(folder)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.fit")
    parser.add_argument("--ratio", action="store_true", help="only the stacking ratio of the high range")
    args = parser.parse_args(argv)
    if args.ratio:
        return print_figures("fit", lambda: ratio(environment()))
    return print_figures("fit", lambda: fit(environment())[2])


if __name__ == "__main__":
    sys.exit(main())
