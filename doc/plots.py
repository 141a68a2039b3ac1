import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure.model import bank_code, tuning_code  # noqa: E402
from measure.record import read_record  # noqa: E402
from measure.waveform import MeasurementError, read_params, read_wrdata  # noqa: E402

RECORDS = ROOT / "records"
DOC = ROOT / "doc"
LO_RUNS = ROOT / "build" / "lo_phases" / "high" / "spec" / "lo"
RANGES = {"low": 0.6e9, "high": 1.2e9}  # f_lo of the bandpass runs
SWEEP_RANGES = (("low range", 0), ("high range", 1))
MODEL_COLUMNS = ["range", "f_lo", "f_tone", "gain_db"]


def figure(pyplot, rows=1, columns=1, height=5, **options):
    return pyplot.subplots(rows, columns, figsize=(8, height), dpi=100, **options)


def usable(runs, what):
    """Runs with figures; a failed run is left out of the plot and named."""
    good = [run for run in runs if not run.failed]
    for run in runs:
        if run.failed:
            print(f"{what}: {run.label()} is left out, it failed: {run.text}")
    return good


def typical_only(record, path):
    corners = {run.corner for run in record.runs}
    if corners != {"typical"}:
        raise MeasurementError(f"{path}: runs at {', '.join(sorted(corners))}, the plot is titled typical")


# GAIN, S11 AND SIDEBAND AGAINST F_LO

def applied_code(run, path, codes):
    """Tuning code of a run, from the record when it holds one and otherwise from bank_code of the bench parts."""
    for source in (run.conditions, run.figures):
        if "tune_code" in source:
            return tuning_code(source["tune_code"], f"{path}: the tune_code of {run.label()}")
    f_lo = run.conditions["f_lo"]
    if f_lo not in codes:
        codes[f_lo] = bank_code(f_lo)
    return codes[f_lo]


def figure_of(run, name, path):
    try:
        return run.figures[name]
    except KeyError:
        raise MeasurementError(f"{path}: {run.label()} gives no {name}") from None


def sweep_points(path):
    """Conversion points (f_lo, code, gain_db, sideband_db) and s11 points (f_lo, code, s11_db) of each range."""
    record = read_record(path)
    typical_only(record, path)
    codes = {}
    points = {}
    for name, high_range in SWEEP_RANGES:
        conversion, s11 = (sorted(usable(record.select(bench, high_range=high_range), path.name),
                                  key=lambda run: run.conditions["f_lo"])
                           for bench in ("conversion", "s11"))
        if not conversion or not s11:
            raise MeasurementError(f"{path}: no conversion or s11 run in the {name}")
        points[name] = (
            [(run.conditions["f_lo"], applied_code(run, path, codes), figure_of(run, "gain_db", path),
              figure_of(run, "sideband_db", path)) for run in conversion],
            [(run.conditions["f_lo"], applied_code(run, path, codes), figure_of(run, "s11_db", path)) for run in s11],
        )
    return points


def gain_s11(pyplot):
    points = sweep_points(RECORDS / "sweep_gain_s11.txt")
    fig, (gain_axis, s11_axis, sideband_axis) = figure(pyplot, 3, 1, height=7.5, sharex=True)
    for (name, (conversion, s11)), marker, offset in zip(points.items(), ("o", "s"), (-13, 6)):
        f_conversion = [f_lo / 1e9 for f_lo, *_ in conversion]
        gain_axis.plot(f_conversion, [gain for *_, gain, _ in conversion], marker=marker, label=name)
        s11_axis.plot([f_lo / 1e9 for f_lo, *_ in s11], [value for *_, value in s11], marker=marker, label=name)
        line, = sideband_axis.plot(f_conversion, [sideband for *_, sideband in conversion], marker=marker, label=name)
        # The two ranges share 0.9 GHz, so the low range's codes go below its points.
        for f_lo, code, _, sideband in conversion:
            sideband_axis.annotate(str(code), (f_lo / 1e9, sideband), xytext=(0, offset), textcoords="offset points",
                                   ha="center", fontsize=8, color=line.get_color())
    gain_axis.axhline(7, color="grey", linestyle="--", label="limit, at least 7 dB")
    s11_axis.axhline(-7, color="grey", linestyle="--", label="limit, at most -7 dB")
    for level in (-0.5, 0.5):
        sideband_axis.axhline(level, color="grey", linestyle="--",
                              label="centring rows, -0.5 to 0.5 dB (own)" if level > 0 else None)
    gain_axis.set_ylabel("gain, smaller\nsideband (dB)")
    s11_axis.set_ylabel("S11 (dB)")
    sideband_axis.set_ylabel("upper minus\nlower (dB)")
    sideband_axis.set_xlabel("f_LO (GHz), with the tuning code printed at each sideband point")
    gain_axis.set_title("Gain, S11 and sideband balance at 10 MHz IF, bank at the code of each f_LO,\n"
                        "extracted core, typical, make sweep-gain-s11", fontsize=10)
    for axis in (gain_axis, s11_axis, sideband_axis):
        axis.grid(True, alpha=0.3)
        axis.legend(fontsize=8)
    sideband_axis.margins(y=0.25)
    fig.tight_layout()
    fig.savefig(DOC / "gain_s11_vs_lo.png")
    pyplot.close(fig)


# LO PHASES AT THE SWITCH GATES

def lo_phases(pyplot):
    record = read_record(RECORDS / "lo_phases.txt")
    runs = usable(record.select("lo", f_lo=1.2e9, high_range=1), "lo_phases.txt")
    if len(runs) != 1:
        raise MeasurementError(f"records/lo_phases.txt holds {len(runs)} good 1.2 GHz high-range runs, not one")
    folders = sorted(LO_RUNS.glob("typical_*f_lo_1200000000.0_high_range_1.0*"))
    if len(folders) != 1:
        raise MeasurementError(f"{LO_RUNS} holds {len(folders)} 1.2 GHz high-range run folders, not one; run make lo-phases")
    params = read_params(folders[0] / "params.txt")
    waveform = read_wrdata(folders[0] / "lo.txt")
    period = 1 / params["f_lo"]
    start = params["t_start"]
    keep = (waveform.time >= start) & (waveform.time <= start + 2 * period)

    fig, axis = figure(pyplot)
    for name, label in (("g0", "G0"), ("g90", "G90"), ("g180", "G180"), ("g270", "G270")):
        axis.plot(1e12 * (waveform.time[keep] - start), waveform[name][keep], label=label)
    axis.axhline(params["vdd"] / 2, color="grey", linestyle="--", label="half supply")
    axis.set_xlabel(f"time from {1e9 * start:g} ns (ps)")
    axis.set_ylabel("gate voltage (V)")
    duty, gap = runs[0].figures["duty_pct"], runs[0].figures["gap_ps"]
    axis.set_title(f"Switch gates at 1.2 GHz, high range, LO path schematic with extracted core, typical, make lo-phases\n"
                   f"high time {duty:.2f} % (furthest from 23.5 %), smallest gap {gap:.1f} ps", fontsize=10)
    axis.set_ylim(-0.1, 1.25 * params["vdd"])
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8, loc="upper center", ncol=5)
    fig.tight_layout()
    fig.savefig(DOC / "lo_phases.png")
    pyplot.close(fig)


# BANDPASS AROUND F_LO

def read_model(path):
    """Model points by range, or None when the file is absent; a garbled line fails."""
    if not path.exists():
        print(f"{path.name} is absent, so doc/bandpass.png is drawn without the model's curve")
        return None
    lines = path.read_text().splitlines()
    if not lines:
        raise MeasurementError(f"{path}: empty")
    points = {name: [] for name in RANGES}
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        # The passband summary and the run time follow the points of each range.
        if not fields or fields == MODEL_COLUMNS or fields[0] in ("passband", "run"):
            continue
        if len(fields) != 4:
            raise MeasurementError(f"{path}:{number}: {len(fields)} fields, expected {' '.join(MODEL_COLUMNS)}")
        name = {"0": "low", "1": "high"}.get(fields[0], fields[0])
        if name not in RANGES:
            raise MeasurementError(f"{path}:{number}: range {fields[0]!r} is neither low nor high")
        try:
            f_lo, f_tone, gain_db = (float(field) for field in fields[1:])
        except ValueError as error:
            raise MeasurementError(f"{path}:{number}: not a number in {line!r}") from error
        if not 1e8 < f_lo < 1e10 or not 1e8 < f_tone < 1e10:
            raise MeasurementError(f"{path}:{number}: f_lo and f_tone must be in Hz")
        if abs(f_lo - RANGES[name]) < 1e-6 * f_lo:
            points[name].append((f_tone, gain_db))
    return points, lines[0].strip()


def bandpass(pyplot):
    path = RECORDS / "bandpass_transistor.txt"
    record = read_record(path)
    typical_only(record, path)
    model = read_model(RECORDS / "bandpass_model.txt")

    fig, axes = figure(pyplot, 1, 2)
    for axis, (name, f_lo) in zip(axes, RANGES.items()):
        runs = usable(record.select("conversion", f_lo=f_lo, high_range=1 if name == "high" else 0), path.name)
        if not runs:
            raise MeasurementError(f"{path}: no conversion run at {f_lo / 1e9:g} GHz in the {name} range")
        points = sorted([(f_lo + run.conditions["f_if"], run.figures["gain_upper_db"]) for run in runs]
                        + [(f_lo - run.conditions["f_if"], run.figures["gain_lower_db"]) for run in runs])
        axis.plot([1e-6 * f for f, _ in points], [gain for _, gain in points], "o", label="transistors, extracted core")
        if model and model[0][name]:
            curve = sorted(model[0][name])
            axis.plot([1e-6 * f for f, _ in curve], [gain for _, gain in curve], "-", label="model")
        axis.axvline(1e-6 * f_lo, color="grey", linestyle=":", label="f_LO")
        axis.set_xlabel("f_in (MHz)")
        axis.set_ylabel("gain to differential BBI (dB)")
        axis.set_title(f"{f_lo / 1e9:g} GHz, {name} range", fontsize=9)
        axis.grid(True, alpha=0.3)
        axis.legend(fontsize=8)
    title = "Bandpass around f_LO, transistor points from the extracted core, typical, make bandpass-transistor"
    if model:
        generator = model[1].split(" (")[0].replace("Written by ", "")
        title += f"\nmodel curve from {generator}, real-number model with the typical fit"
    fig.suptitle(title, fontsize=10)
    fig.tight_layout()
    fig.savefig(DOC / "bandpass.png")
    pyplot.close(fig)


def main():
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    failures = 0
    for plot in (gain_s11, lo_phases, bandpass):
        try:
            plot(pyplot)
        except MeasurementError as error:
            print(f"{plot.__name__}: {error}", file=sys.stderr)
            failures += 1
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
