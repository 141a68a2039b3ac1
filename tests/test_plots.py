import importlib.util
from pathlib import Path

import pytest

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
