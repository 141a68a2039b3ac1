import importlib.util
from pathlib import Path

import pytest

from measure.model import bank_code
from measure.waveform import MeasurementError

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"

spec = importlib.util.spec_from_file_location("plots", ROOT / "doc" / "plots.py")
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)


def test_model_points_by_range():
    points, generator = plots.read_model(CASES / "bandpass_model.txt")
    assert generator.startswith("Written by a test")
    assert points["low"] == [(0.57e9, 9.5), (0.63e9, 10.4)]
    assert points["high"] == [(1.17e9, 9.1)]


def test_absent_model_is_skipped(tmp_path, capsys):
    assert plots.read_model(tmp_path / "bandpass_model.txt") is None
    assert "absent" in capsys.readouterr().out


def test_garbled_model_fails():
    with pytest.raises(MeasurementError, match="3 fields"):
        plots.read_model(CASES / "garbled_bandpass_model.txt")


def test_model_not_in_hz_fails():
    with pytest.raises(MeasurementError, match="in Hz"):
        plots.read_model(CASES / "ghz_bandpass_model.txt")


# GAIN, S11 AND SIDEBAND SWEEP

HEADER = "Written by make sweep-gain-s11: a test record.\n"


def conversion(f_lo, high_range, gain, sideband, corner="typical", extra=""):
    return (f"conversion {corner} f_lo={f_lo} high_range={high_range}{extra}: "
            f"gain_db={gain}, sideband_db={sideband}\n")


def s11(f_lo, high_range, value, corner="typical"):
    return f"s11 {corner} f_lo={f_lo} high_range={high_range}: s11_db={value}\n"


def sweep_record(tmp_path, lines):
    path = tmp_path / "sweep_gain_s11.txt"
    path.write_text(HEADER + "".join(lines))
    return path


BOTH_RANGES = [
    conversion(9e8, 0.0, 11.1, -0.05), conversion(6e8, 0.0, 11.5, 0.84),
    s11(9e8, 0.0, -12.9), s11(6e8, 0.0, -12.4),
    conversion(1.2e9, 1.0, 9.7, -0.63), conversion(9e8, 1.0, 11.0, -0.09),
    s11(1.2e9, 1.0, -13.0), s11(9e8, 1.0, -14.6),
]


def test_sweep_points_in_order_with_the_bench_code(tmp_path):
    points = plots.sweep_points(sweep_record(tmp_path, BOTH_RANGES))
    low_conversion, low_s11 = points["low range"]
    high_conversion, high_s11 = points["high range"]
    low, middle, high = bank_code(6e8), bank_code(9e8), bank_code(1.2e9)
    assert low > middle > high
    assert low_conversion == [(6e8, low, 11.5, 0.84), (9e8, middle, 11.1, -0.05)]
    assert low_s11 == [(6e8, low, -12.4), (9e8, middle, -12.9)]
    assert high_conversion == [(9e8, middle, 11.0, -0.09), (1.2e9, high, 9.7, -0.63)]
    assert high_s11 == [(9e8, middle, -14.6), (1.2e9, high, -13.0)]


def test_code_of_the_record_is_kept(tmp_path, monkeypatch):
    def no_deck(f_lo):
        raise AssertionError("bank_code run although the record holds the code")

    lines = [line.replace("high_range=", "tune_code=7.0 high_range=") for line in BOTH_RANGES]
    monkeypatch.setattr(plots, "bank_code", no_deck)
    points = plots.sweep_points(sweep_record(tmp_path, lines))
    assert {code for series in points.values() for part in series for _, code, *_ in part} == {7}


@pytest.mark.parametrize("code", ["2.5", "16.0", "-1.0"])
def test_code_out_of_range_fails(tmp_path, code):
    lines = [conversion(6e8, 0.0, 11.5, 0.84, extra=f" tune_code={code}")] + BOTH_RANGES[1:]
    with pytest.raises(MeasurementError, match="not a code"):
        plots.sweep_points(sweep_record(tmp_path, lines))


def test_missing_sideband_fails(tmp_path):
    lines = ["conversion typical f_lo=6e8 high_range=0.0: gain_db=11.5\n"] + BOTH_RANGES[1:]
    with pytest.raises(MeasurementError, match="no sideband_db"):
        plots.sweep_points(sweep_record(tmp_path, lines))


def test_range_without_runs_fails(tmp_path):
    with pytest.raises(MeasurementError, match="high range"):
        plots.sweep_points(sweep_record(tmp_path, BOTH_RANGES[:4]))


def test_other_corner_fails(tmp_path):
    lines = BOTH_RANGES + [conversion(6e8, 0.0, 10.0, 0.6, corner="slow_hot")]
    with pytest.raises(MeasurementError, match="slow_hot"):
        plots.sweep_points(sweep_record(tmp_path, lines))


def test_failed_run_is_left_out_and_named(tmp_path, capsys):
    lines = BOTH_RANGES + ["conversion typical f_lo=7e8 high_range=0.0: FAILED no tone in the window\n"]
    points = plots.sweep_points(sweep_record(tmp_path, lines))
    assert [f_lo for f_lo, *_ in points["low range"][0]] == [6e8, 9e8]
    assert "f_lo=7e+08 high_range=0 is left out" in capsys.readouterr().out
