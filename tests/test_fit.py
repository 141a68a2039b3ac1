import math

import numpy as np
import pytest

from pathlib import Path

from measure import agreement, fit, model
from measure.waveform import MeasurementError, Waveform


# BASEBAND POLE
def test_pole_recovers_a_first_order_corner():
    corner = 97e6
    gain = lambda offset: 1.8 / math.hypot(1, offset / corner)
    assert fit.pole(gain(10e6), gain(40e6), 10e6, 40e6) == pytest.approx(corner, rel=1e-9)


def test_pole_is_not_half_or_double():
    gain = lambda offset: 1.8 / math.hypot(1, offset / 50e6)
    found = fit.pole(gain(10e6), gain(40e6), 10e6, 40e6)
    assert 0.9 * 50e6 < found < 1.1 * 50e6


def test_pole_needs_a_falling_gain():
    with pytest.raises(MeasurementError):
        fit.pole(1.5, 1.6, 10e6, 40e6)
    with pytest.raises(MeasurementError):
        fit.pole(1.5, 0.0, 10e6, 40e6)


# INPUT ADMITTANCE
def model_impedance(offset, f_lo, c_rf, r_switch, r_path, pole):
    frequency = f_lo + offset
    return 1 / (2j * math.pi * frequency * c_rf + 1 / (r_switch + r_path / (1 + 1j * offset / pole)))


def test_admittance_terms_recover_the_model():
    f_lo, c_rf, r_switch, r_path, pole = 0.6e9, 0.84e-12, 26.8, 295.0, 17.7e6
    impedances = {offset: model_impedance(offset, f_lo, c_rf, r_switch, r_path, pole) for offset in (40e6, 10e6)}
    found_c, found_r, found_pole, miss = fit.admittance_terms(f_lo, r_switch, impedances)
    assert found_c == pytest.approx(c_rf, rel=1e-3)
    assert found_r == pytest.approx(r_path, rel=1e-3)
    assert found_pole == pytest.approx(pole, rel=1e-3)
    assert miss < 1e-4


def test_admittance_terms_reject_an_active_input():
    impedances = {10e6: complex(-50, -100), 40e6: complex(-20, -60)}
    with pytest.raises(MeasurementError):
        fit.admittance_terms(0.6e9, 26.8, impedances)


def test_impedance_sign_of_the_reactance():
    time = np.linspace(0, 200e-9, 40001)
    frequency = 0.61e9
    phase = 2 * math.pi * frequency * time
    # Current leads the voltage by 60 degrees, so the input is capacitive.
    columns = {"rfp": 0.5 * np.cos(phase), "rfn": -0.5 * np.cos(phase),
               "ip": 0.005 * np.cos(phase + math.radians(60)), "in": -0.005 * np.cos(phase + math.radians(60))}
    found = fit.impedance(Waveform(time, columns), frequency, 50e-9, 150e-9)
    assert abs(found) == pytest.approx(200, rel=1e-3)
    assert math.degrees(np.angle(found)) == pytest.approx(-60, abs=0.05)


# CORNERS AND FILES
# GATE EDGES
def test_lo_deck_is_the_lo_bench_under_the_signoff_header():
    text = fit.lo_deck_text()
    lines = text.splitlines()
    own = fit.LO_DECK.read_text().splitlines()
    assert lines[0] == own[0]
    assert lines[1:3] == [".include header.spice", ".include cells.spice"]
    includes = [line.split()[1] for line in lines[3:] if line.lower().startswith(".include")]
    assert includes[-1] == "conditions.spice"
    for path in includes[:-1]:
        assert Path(path).is_absolute() and Path(path).is_file(), path
    last_param = max(index for index, line in enumerate(lines) if line.startswith(".param"))
    conditions = lines.index(".include conditions.spice")
    assert last_param < conditions < len(lines) - 1
    assert lines[-1].lower() == ".end"


@pytest.mark.parametrize("order", [("high", "low"), ("low", "high")])
def test_drive_takes_the_high_range_resistance_twice_in_the_low_range(order):
    measured = {"high": (48.0, 45.0), "low": (73.0, 66.0)}
    gates = fit.drive({name: measured[name] for name in order})
    assert gates["high"]["r_drive"] == pytest.approx(0.79 * 48.0)
    assert gates["low"]["r_drive"] == pytest.approx(2 * 0.79 * 48.0)
    assert gates["high"]["edge_rise"] == pytest.approx(48e-12)
    assert gates["high"]["edge_fall"] == pytest.approx(45e-12)
    assert gates["low"]["edge_rise"] == pytest.approx(73e-12)
    assert gates["low"]["edge_fall"] == pytest.approx(66e-12)


def test_drive_needs_the_high_range():
    with pytest.raises(MeasurementError):
        fit.drive({"low": (73.0, 66.0)})


def gate_wave(time, start, high, rise, fall, period, vdd=1.2):
    """Phase with linear edges of full length rise and fall, crossing half supply at start and start + high."""
    position = (time - start + period / 4) % period - period / 4
    return vdd * np.minimum(np.clip(position / rise + 0.5, 0, 1), np.clip((high - position) / fall + 0.5, 0, 1))


def fake_lo_run(f_lo, rise, fall, printed_f_lo=None, write_waveform=True):
    def run(deck, folder, conditions, text=None):
        assert conditions["f_lo"] == f_lo and text is not None
        folder.mkdir(parents=True, exist_ok=True)
        period = 1 / f_lo
        time = np.arange(0, 3e-9 + 5.5 * period, 1e-12)
        columns = [gate_wave(time, slot * period / 4 + 0.2e-9, 0.235 * period, rise, fall, period) for slot in range(4)]
        columns.append(np.full_like(time, -1e-3))
        if write_waveform:
            rows = np.column_stack([time] + columns)
            header = "time g0 g90 g180 g270 ivdd"
            np.savetxt(folder / "lo.txt", rows, header=header, comments="")
        (folder / "params.txt").write_text(
            f"f_lo = {printed_f_lo or f_lo}\nt_start = 3e-09\nlo_periods = 5\nvdd = 1.2\n")
    return run


@pytest.mark.parametrize("rise, fall", [(60e-12, 40e-12), (40e-12, 60e-12)])
def test_gate_edges_from_the_lo_run(tmp_path, monkeypatch, rise, fall):
    monkeypatch.setattr(fit, "run_deck", fake_lo_run(1.2e9, rise, fall))
    found_rise, found_fall, figures = fit.gate_edges(tmp_path, "high")
    # a linear edge spends 80 % of its length between 10 and 90 %
    assert found_rise == pytest.approx(0.8 * rise * 1e12, abs=0.5)
    assert found_fall == pytest.approx(0.8 * fall * 1e12, abs=0.5)
    assert figures["high_edge_rise_ps"] == found_rise
    assert figures["high_edge_fall_ps"] == found_fall


def test_gate_edges_need_the_range_lo(tmp_path, monkeypatch):
    monkeypatch.setattr(fit, "run_deck", fake_lo_run(0.6e9, 60e-12, 40e-12, printed_f_lo=1.2e9))
    with pytest.raises(MeasurementError, match="f_lo"):
        fit.gate_edges(tmp_path, "low")


def test_gate_edges_need_the_waveform(tmp_path, monkeypatch):
    monkeypatch.setattr(fit, "run_deck", fake_lo_run(1.2e9, 60e-12, 40e-12, write_waveform=False))
    with pytest.raises(MeasurementError, match="lo.txt"):
        fit.gate_edges(tmp_path, "high")


def test_parameter_file_has_every_key(tmp_path):
    ranges = {"low": {"f_lo": 0.6e9, "gain_db": 5.4}, "high": {"f_lo": 1.2e9, "gain_db": 5.43}}
    fit.write_parameters(tmp_path / "params.txt", ranges, {"r_switch": 26.8})
    lines = (tmp_path / "params.txt").read_text().splitlines()
    assert lines == ["low_f_lo 600000000", "low_gain_db 5.4", "high_f_lo 1.2e+09", "high_gain_db 5.43", "r_switch 26.8"]


# TUNING CODE
def test_code_step_from_the_two_ranges():
    ranges = {"low": {"tune_code": 13, "c_rf": 1.2e-12}, "high": {"tune_code": 1, "c_rf": 0.3e-12}}
    assert fit.code_step(ranges) == pytest.approx(75e-15, rel=1e-9)


def test_code_step_needs_two_codes():
    ranges = {"low": {"tune_code": 4, "c_rf": 1.2e-12}, "high": {"tune_code": 4, "c_rf": 0.3e-12}}
    with pytest.raises(MeasurementError, match="both ranges"):
        fit.code_step(ranges)


def test_code_step_must_add_capacitance():
    ranges = {"low": {"tune_code": 13, "c_rf": 0.3e-12}, "high": {"tune_code": 1, "c_rf": 1.2e-12}}
    with pytest.raises(MeasurementError, match="does not grow"):
        fit.code_step(ranges)


@pytest.mark.parametrize("params", [{}, {"tune_code": 2.5}, {"tune_code": 16.0}, {"tune_code": -1.0}])
def test_deck_code_must_be_a_code(params):
    with pytest.raises(MeasurementError, match="tuning code"):
        fit.deck_code(params, "fit.sp")


def test_fitted_file_reads_back(tmp_path):
    values = model.read_parameters(Path(__file__).parent / "cases" / "hand_entered_params.txt")
    ranges = {name: {key: values[f"{name}_{key}"] for key in model.RANGE_KEYS} for name in ("low", "high")}
    shared = {key: values[key] for key in model.GLOBAL_KEYS}
    fit.write_parameters(tmp_path / "params.txt", ranges, shared)
    assert model.read_parameters(tmp_path / "params.txt") == values


def test_fit_needs_the_signoff_environment(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(MeasurementError):
        fit.environment()


def test_run_deck_needs_the_header(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "missing.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "missing.spice"))
    with pytest.raises(MeasurementError):
        fit.run_deck(fit.BENCHES / "fit.sp", tmp_path / "run", {})


# AGREEMENT
def test_worst_error_takes_the_larger_magnitude_in_either_order():
    assert agreement.worst_error({"low": (12.0, 12.3), "high": (9.0, 9.9)}) == pytest.approx(0.9)
    assert agreement.worst_error({"low": (12.9, 12.0), "high": (9.5, 9.4)}) == pytest.approx(0.9)
    assert agreement.worst_error({"high": (9.5, 9.4), "low": (12.0, 12.9)}) == pytest.approx(0.9)


def test_worst_error_needs_a_range():
    with pytest.raises(MeasurementError):
        agreement.worst_error({})
