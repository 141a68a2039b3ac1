import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import conversion, desense, phases, s11
from measure.tone import fit_tone, phase_difference, require_steady
from measure.waveform import MeasurementError, Waveform, read_params, read_wrdata

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"

F_LO = 1.0e9
F_IF = 10e6
VA = math.sqrt(2 * 50 * 1e-7)  # -40 dBm available from 50 ohm
T_START = 20e-9
STEP = 5e-12


def grid(stop=T_START + 100e-9 + 15e-9):
    return np.arange(0.0, stop, STEP)


def cosine(time, amplitude, frequency, phase_deg=0.0):
    return amplitude * np.cos(2 * math.pi * frequency * time + math.radians(phase_deg))


def lo_wave(time, slot, high_pct, edge=40e-12):
    """Trapezoid LO phase rising at slot quarters of the period, crossing half swing at its ends."""
    period = 1 / F_LO
    rise = slot * period / 4
    high = high_pct / 100 * period
    position = (time - rise + period / 2) % period - period / 2
    return 1.2 * np.minimum(np.clip(position / edge + 0.5, 0, 1), np.clip((high - position) / edge + 0.5, 0, 1))


# TONE

def test_known_tone_amplitude_and_phase():
    time = grid()
    values = 0.25 + cosine(time, 3.0e-3, F_IF, 30.0) + cosine(time, 0.5e-3, F_LO, 10.0)
    tone = fit_tone(time, values, F_IF, T_START, T_START + 100e-9)
    assert tone.amplitude == pytest.approx(3.0e-3, rel=1e-3)
    # the window starts at T_START, so the phase is referred to it
    expected = (30.0 + 360.0 * F_IF * T_START + 180.0) % 360.0 - 180.0
    assert tone.phase_deg == pytest.approx(expected, abs=0.1)
    assert tone.offset == pytest.approx(0.25, abs=1e-6)


def test_smoothed_tone_ignores_lo_and_blocker():
    time = grid()
    values = (cosine(time, 3.0e-3, F_IF, -60.0) + cosine(time, 20e-3, F_LO + 80e6, 15.0)
              + cosine(time, 50e-3, 2 * F_LO) + cosine(time, 30e-3, F_LO + F_IF, 5.0))
    tone = fit_tone(time, values, F_IF, T_START, T_START + 100e-9, smoothing=1 / F_LO)
    assert tone.amplitude == pytest.approx(3.0e-3, rel=5e-3)
    assert tone.drift_ratio < 0.01


def test_amplitude_catches_a_factor_of_two():
    time = grid()
    tone = fit_tone(time, cosine(time, 2.0, F_IF), F_IF, T_START, T_START + 100e-9)
    assert tone.amplitude != pytest.approx(1.0, rel=0.1)
    assert tone.amplitude != pytest.approx(4.0, rel=0.1)


def test_window_must_hold_whole_periods():
    time = grid()
    with pytest.raises(MeasurementError, match="whole periods"):
        fit_tone(time, cosine(time, 1.0, F_IF), F_IF, T_START, T_START + 95e-9)


def test_one_period_window_a_rounding_error_short():
    # 30 ns plus one 60 MHz period, less 30 ns, is 0.9999999999999998 periods
    frequency = 60e6
    stop = 30e-9 + 1 / frequency
    assert frequency * (stop - 30e-9) < 1
    time = np.arange(0.0, stop + 5e-9, STEP)
    tone = fit_tone(time, cosine(time, 2.0e-3, frequency), frequency, 30e-9, stop)
    assert tone.amplitude == pytest.approx(2.0e-3, rel=1e-3)
    with pytest.raises(MeasurementError, match="whole periods"):
        fit_tone(time, cosine(time, 2.0e-3, frequency), frequency, 30e-9, 30e-9 + 0.5 / frequency)


def test_truncated_waveform_fails():
    time = grid(stop=T_START + 60e-9)
    with pytest.raises(MeasurementError, match="truncated"):
        fit_tone(time, cosine(time, 1.0, F_IF), F_IF, T_START, T_START + 100e-9)


def test_drifting_baseline_fails():
    time = grid()
    ramp = 0.08 * 1e-3 * (time - T_START) / 100e-9  # 8 % of the tone across the window
    tone = fit_tone(time, cosine(time, 1e-3, F_IF) + ramp, F_IF, T_START, T_START + 100e-9, smoothing=1 / F_LO)
    assert tone.amplitude == pytest.approx(1e-3, rel=1e-3)
    with pytest.raises(MeasurementError, match="drifts"):
        require_steady(tone, "test")


def test_small_drift_passes():
    time = grid()
    ramp = 0.02 * 1e-3 * (time - T_START) / 100e-9
    tone = fit_tone(time, cosine(time, 1e-3, F_IF) + ramp, F_IF, T_START, T_START + 100e-9, smoothing=1 / F_LO)
    assert require_steady(tone, "test") is tone


def test_phase_difference_sign():
    time = grid()
    lead = fit_tone(time, cosine(time, 1.0, F_IF, 90.0), F_IF, T_START, T_START + 100e-9)
    lag = fit_tone(time, cosine(time, 1.0, F_IF, 0.0), F_IF, T_START, T_START + 100e-9)
    assert phase_difference(lead, lag) == pytest.approx(90.0, abs=0.1)
    assert phase_difference(lag, lead) == pytest.approx(-90.0, abs=0.1)


# CONVERSION

def conversion_run(sign, gain_i=2.5, gain_q=2.5, q_shift=90.0, swap=False, negate_q=False):
    """Baseband of an ideal mixer for a tone at f_lo + sign * f_if."""
    time = grid()
    f_rf = F_LO + sign * F_IF
    bb_i = cosine(time, gain_i * VA, F_IF, 20.0)
    bb_q = cosine(time, gain_q * VA, F_IF, 20.0 + sign * q_shift)
    if negate_q:
        bb_q = -bb_q
    if swap:
        bb_i, bb_q = bb_q, bb_i
    path = bb_i / 1.8
    columns = {
        "g0": lo_wave(time, 0, 23.5),
        "port": cosine(time, 1.4 * VA, f_rf),
        "rfp": 0.5 * cosine(time, 2.6 * VA, f_rf) + 0.5 * path,
        "rfn": -0.5 * cosine(time, 2.6 * VA, f_rf) - 0.5 * path,
        "ap0": 0.1 + np.zeros_like(time),
        "an0": 0.1 + np.zeros_like(time),
        "bbip": 0.24 + bb_i / 2,
        "bbin": 0.24 - bb_i / 2,
        "bbqp": 0.24 + bb_q / 2,
        "bbqn": 0.24 - bb_q / 2,
    }
    return Waveform(time, columns, "synthetic")


PARAMS = {"f_lo": F_LO, "f_if": F_IF, "f_offset": 80e6, "va": VA, "t_start": T_START, "if_periods": 1, "lo_periods": 20,
          "r_port": 50.0, "vdd": 1.2}


def test_conversion_gain_ratio_and_terms():
    figures = conversion.measure(conversion_run(+1), conversion_run(-1), PARAMS)
    assert figures["gain_db"] == pytest.approx(20 * math.log10(2.5), abs=0.01)
    assert figures["ratio"] == pytest.approx(1.8, rel=1e-3)
    assert figures["port_db"] == pytest.approx(20 * math.log10(1.4), abs=0.01)
    assert figures["rf_db"] == pytest.approx(20 * math.log10(2.6), abs=0.01)
    assert figures["iq_error_deg"] == pytest.approx(0.0, abs=0.2)
    assert figures["sideband_db"] == pytest.approx(0.0, abs=0.01)


CORE_PARAMS = dict(PARAMS, edge_rise=48.2e-12, edge_fall=45.4e-12, r_drive=38.1)


def test_core_ratio_and_gain():
    figures = conversion.core(conversion_run(+1, gain_i=2.2, gain_q=2.5), CORE_PARAMS)
    assert figures["ratio"] == pytest.approx(1.8, rel=1e-3)
    assert figures["gain_db"] == pytest.approx(20 * math.log10(2.2), abs=0.01)
    assert figures["gain_q_db"] == pytest.approx(20 * math.log10(2.5), abs=0.01)
    assert figures["edge_rise_ps"] == pytest.approx(48.2)
    assert figures["edge_fall_ps"] == pytest.approx(45.4)
    assert figures["r_drive_ohm"] == pytest.approx(38.1)


def test_core_needs_its_gate_edges():
    params = dict(CORE_PARAMS)
    del params["edge_fall"]
    with pytest.raises(MeasurementError, match="edge_fall"):
        conversion.core(conversion_run(+1), params)


def test_stuck_gate_fails_core():
    upper = conversion_run(+1)
    upper.columns["g0"] = np.zeros_like(upper.time)
    with pytest.raises(MeasurementError):
        conversion.core(upper, CORE_PARAMS)


@pytest.mark.parametrize("upper_gain, lower_gain", [(2.5, 2.0), (2.0, 2.5)])
def test_gain_takes_the_smaller_sideband(upper_gain, lower_gain):
    figures = conversion.measure(conversion_run(+1, upper_gain, upper_gain),
                                 conversion_run(-1, lower_gain, lower_gain), PARAMS)
    assert figures["gain_db"] == pytest.approx(20 * math.log10(min(upper_gain, lower_gain)), abs=0.01)
    assert figures["sideband_db"] == pytest.approx(20 * math.log10(upper_gain / lower_gain), abs=0.01)


@pytest.mark.parametrize("gain_i, gain_q", [(2.5, 2.2), (2.2, 2.5)])
def test_iq_gain_takes_the_smaller_channel(gain_i, gain_q):
    figures = conversion.measure(conversion_run(+1, gain_i, gain_q), conversion_run(-1, gain_i, gain_q), PARAMS)
    assert figures["gain_iq_db"] == pytest.approx(20 * math.log10(min(gain_i, gain_q)), abs=0.01)
    assert figures["gain_db"] == pytest.approx(20 * math.log10(gain_i), abs=0.01)


def test_swapped_iq_order_is_reported():
    figures = conversion.measure(conversion_run(+1, swap=True), conversion_run(-1, swap=True), PARAMS)
    assert figures["iq_error_deg"] == pytest.approx(180.0, abs=0.5)
    assert figures["iq_phase_deg"] == pytest.approx(-90.0, abs=0.5)


def test_q_pair_crossed_in_sign_is_reported():
    figures = conversion.measure(conversion_run(+1, negate_q=True), conversion_run(-1, negate_q=True), PARAMS)
    assert figures["iq_error_deg"] == pytest.approx(180.0, abs=0.5)


def test_stuck_divider_fails_conversion():
    upper = conversion_run(+1)
    upper.columns["g0"] = np.zeros_like(upper.time)
    with pytest.raises(MeasurementError, match="does not toggle"):
        conversion.measure(upper, conversion_run(-1), PARAMS)


def test_conversion_drift_fails():
    upper = conversion_run(+1)
    upper.columns["bbip"] = upper.columns["bbip"] + 0.2 * VA * (upper.time - T_START) / 100e-9
    with pytest.raises(MeasurementError, match="drifts"):
        conversion.measure(upper, conversion_run(-1), PARAMS)


# S11

def port_run(impedance, phase_deg=0.0):
    time = grid(stop=T_START + 25e-9)
    current = cosine(time, 1e-4, F_LO, phase_deg)
    voltage = abs(impedance) * cosine(time, 1e-4, F_LO, phase_deg + math.degrees(np.angle(impedance)))
    return Waveform(time, {"port": voltage, "source": voltage + 50.0 * current, "g0": lo_wave(time, 0, 23.5)},
                    "synthetic")


def test_s11_of_a_known_load():
    figures = s11.measure({"phase0": port_run(100.0)}, PARAMS)
    assert figures["s11_db"] == pytest.approx(20 * math.log10(1 / 3), abs=0.01)
    assert figures["z_real_ohm"] == pytest.approx(100.0, rel=1e-3)


def test_s11_complex_load():
    load = complex(30.0, 20.0)
    figures = s11.measure({"phase0": port_run(load, 40.0)}, PARAMS)
    expected = 20 * math.log10(abs((load - 50) / (load + 50)))
    assert figures["s11_db"] == pytest.approx(expected, abs=0.01)
    assert figures["z_imag_ohm"] == pytest.approx(20.0, rel=1e-3)


@pytest.mark.parametrize("first, second", [(100.0, 60.0), (60.0, 100.0)])
def test_s11_takes_the_worse_phase(first, second):
    figures = s11.measure({"phase0": port_run(first), "phase90": port_run(second, 90.0)}, PARAMS)
    assert figures["s11_db"] == pytest.approx(20 * math.log10(1 / 3), abs=0.01)


# DESENSITIZATION

def test_desense_of_a_known_drop():
    clean = conversion_run(+1)
    blocked = conversion_run(+1, gain_i=2.5 * 0.9)
    figures = desense.measure(clean, blocked, PARAMS)
    assert figures["desense_db"] == pytest.approx(-20 * math.log10(0.9), abs=0.01)


def test_desense_ignores_a_settling_blocker():
    clean = conversion_run(+1)
    blocked = conversion_run(+1, gain_i=2.5 * 0.9)
    time = blocked.time
    envelope = 1 + 0.03 * (time - T_START) / 100e-9  # blocker residue still growing by 3 %
    blocked.columns["bbip"] = blocked.columns["bbip"] + 0.5 * 10 * VA * envelope * np.cos(2 * math.pi * 80e6 * time)
    blocked.columns["bbin"] = blocked.columns["bbin"] - 0.5 * 10 * VA * envelope * np.cos(2 * math.pi * 80e6 * time)
    figures = desense.measure(clean, blocked, PARAMS)
    assert figures["desense_db"] == pytest.approx(-20 * math.log10(0.9), abs=0.02)


def test_desense_drift_still_fails():
    clean = conversion_run(+1)
    blocked = conversion_run(+1)
    blocked.columns["bbip"] = blocked.columns["bbip"] + 0.3 * 2.5 * VA * (blocked.time - T_START) / 100e-9
    with pytest.raises(MeasurementError, match="drifts"):
        desense.measure(clean, blocked, PARAMS)


# LO PHASES

def lo_run(highs_pct=(23.5, 23.5, 23.5, 23.5), order=(0, 1, 2, 3), periods=12, edge=40e-12, current=-1e-3,
           flat=None):
    """Trapezoid phases; phase k rises at its slot in order, high for highs_pct of the period."""
    time = np.arange(0.0, periods / F_LO, 1e-12)
    columns = {}
    for slot, phase in enumerate(order):
        columns[phases.PHASES[phase]] = lo_wave(time, slot, highs_pct[phase], edge)
    if flat is not None:
        columns[phases.PHASES[flat]] = np.full_like(time, 1.2)
    columns["ivdd"] = np.full_like(time, current)
    return Waveform(time, columns, "synthetic")


LO_PARAMS = dict(PARAMS, t_start=2e-9, lo_periods=8)


def test_lo_nominal_phases():
    figures = phases.measure(lo_run(), LO_PARAMS)
    assert figures["duty_pct"] == pytest.approx(23.5, abs=0.05)
    assert figures["gap_ps"] == pytest.approx(15.0, abs=0.5)  # 250 - 235 ps
    assert figures["order_errors"] == 0
    assert figures["power_mw"] == pytest.approx(1.2, rel=1e-3)
    # a trapezoid of 40 ps at 50 % has 32 ps from 10 to 90 %
    assert figures["edge_rise_ps"] == pytest.approx(32.0, abs=1.0)


@pytest.mark.parametrize("highs", [(21.0, 24.5, 21.0, 24.5), (24.5, 21.0, 24.5, 21.0)])
def test_duty_reports_the_short_phase(highs):
    figures = phases.measure(lo_run(highs), LO_PARAMS)
    assert figures["duty_pct"] == pytest.approx(21.0, abs=0.05)


@pytest.mark.parametrize("highs", [(22.5, 25.5, 22.5, 25.5), (25.5, 22.5, 25.5, 22.5)])
def test_duty_reports_the_long_phase(highs):
    figures = phases.measure(lo_run(highs), LO_PARAMS)
    assert figures["duty_pct"] == pytest.approx(25.5, abs=0.05)


@pytest.mark.parametrize("highs", [(23.0, 26.0, 23.0, 23.0), (23.0, 23.0, 23.0, 26.0)])
def test_gap_takes_the_worst_pair(highs):
    figures = phases.measure(lo_run(highs), LO_PARAMS)
    assert figures["gap_ps"] == pytest.approx(-10.0, abs=0.5)


@pytest.mark.parametrize("slow_phase", [0, 3])
def test_edges_take_the_slowest_phase(slow_phase):
    run = lo_run()
    time = run.time
    # an 80 ps trapezoid has 64 ps from 10 to 90 %
    run.columns[phases.PHASES[slow_phase]] = lo_wave(time, slow_phase, 23.5, edge=80e-12)
    figures = phases.measure(run, LO_PARAMS)
    assert figures["edge_rise_ps"] == pytest.approx(64.0, abs=1.5)
    assert figures["edge_fall_ps"] == pytest.approx(64.0, abs=1.5)


def pulse_wave(time, rise_at, high_time, edge=40e-12):
    """Trapezoid at F_LO that crosses half swing upward at rise_at and downward high_time later."""
    period = 1 / F_LO
    position = (time - rise_at + period / 4) % period - period / 4
    return 1.2 * np.minimum(np.clip(position / edge + 0.5, 0, 1), np.clip((high_time - position) / edge + 0.5, 0, 1))


def divider_run(rise_skew, fall_skew, q_skews=None, quarter=0.0):
    """I high for half a period from 0; IB falls rise_skew before each I rise and rises fall_skew before each I fall."""
    run = lo_run()
    period = 1 / F_LO
    for true, complement, (rise, fall), delay in (("lo_i", "lo_ib", (rise_skew, fall_skew), quarter),
                                                  ("lo_q", "lo_qb", q_skews or (rise_skew, fall_skew), period / 4)):
        run.columns[true] = pulse_wave(run.time, delay, period / 2)
        run.columns[complement] = pulse_wave(run.time, delay + period / 2 - fall, period / 2 - rise + fall)
    return run


@pytest.mark.parametrize("rise_skew, fall_skew", [(4e-12, -2e-12), (-2e-12, 4e-12), (3e-12, 6e-12), (-6e-12, -3e-12)])
def test_skew_on_fixed_edge_pairs(rise_skew, fall_skew):
    figures = phases.measure(divider_run(rise_skew, fall_skew, q_skews=(fall_skew, rise_skew)), LO_PARAMS)
    assert figures["skew_i_rise_ps"] == pytest.approx(1e12 * rise_skew, abs=0.05)
    assert figures["skew_i_fall_ps"] == pytest.approx(1e12 * fall_skew, abs=0.05)
    assert figures["skew_q_rise_ps"] == pytest.approx(1e12 * fall_skew, abs=0.05)
    assert figures["skew_q_fall_ps"] == pytest.approx(1e12 * rise_skew, abs=0.05)
    worst = 1e12 * max(abs(rise_skew), abs(fall_skew))
    assert figures["skew_i_ps"] == pytest.approx(worst, abs=0.05)
    assert figures["skew_q_ps"] == pytest.approx(worst, abs=0.05)


def test_skew_sign_holds_between_equal_runs():
    # The rise and fall skews are equal and opposite to within 0.01 ps, in one order and then the
    # other. Taking the larger of the two with its sign gave +5.76 ps in one run and -5.76 ps in the next.
    first = phases.measure(divider_run(5.76e-12, -5.75e-12), LO_PARAMS)
    second = phases.measure(divider_run(5.75e-12, -5.76e-12), LO_PARAMS)
    for figures in (first, second):
        assert figures["skew_i_rise_ps"] > 5.7
        assert figures["skew_i_fall_ps"] < -5.7
        assert figures["skew_q_rise_ps"] == pytest.approx(figures["skew_i_rise_ps"], abs=0.01)
        assert figures["skew_q_fall_ps"] == pytest.approx(figures["skew_i_fall_ps"], abs=0.01)
    assert first["skew_i_ps"] == pytest.approx(second["skew_i_ps"], abs=0.02)
    assert first["skew_q_ps"] == pytest.approx(5.76, abs=0.05)


def test_skew_fails_on_a_missing_complement_edge():
    run = divider_run(2e-12, -2e-12)
    period = 1 / F_LO
    # IB stays high through the I rise at 5 periods
    held = (run.time > 4.6 * period) & (run.time < 5.4 * period)
    run.columns["lo_ib"] = np.where(held, 1.2, run.columns["lo_ib"])
    with pytest.raises(MeasurementError, match="IB"):
        phases.measure(run, LO_PARAMS)


def test_skew_fails_without_every_divider_output():
    run = divider_run(2e-12, -2e-12)
    del run.columns["lo_qb"]
    with pytest.raises(MeasurementError, match="divider output"):
        phases.measure(run, LO_PARAMS)


def test_reversed_phase_order_is_counted():
    figures = phases.measure(lo_run(order=(1, 0, 3, 2)), LO_PARAMS)
    assert figures["order_errors"] > 0


def test_stuck_phase_fails():
    with pytest.raises(MeasurementError, match="does not toggle"):
        phases.measure(lo_run(flat=2), LO_PARAMS)


def test_truncated_lo_record_fails():
    with pytest.raises(MeasurementError, match="truncated"):
        phases.measure(lo_run(periods=6), LO_PARAMS)


# FILES

def write_wrdata(path, waveform):
    names = list(waveform.columns)
    with open(path, "w") as handle:
        handle.write(" ".join(["time"] + names) + "\n")
        for row in np.column_stack([waveform.time] + [waveform.columns[name] for name in names]):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def write_params(path, params):
    with open(path, "w") as handle:
        for name, value in params.items():
            handle.write(f"{name} = {value!r}\n")


def test_command_prints_figures(tmp_path):
    write_params(tmp_path / "params.txt", PARAMS)
    write_wrdata(tmp_path / "upper.txt", conversion_run(+1))
    write_wrdata(tmp_path / "lower.txt", conversion_run(-1))
    result = subprocess.run([sys.executable, "-m", "measure", "conversion", str(tmp_path)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(printed["gain_db"]) == pytest.approx(20 * math.log10(2.5), abs=0.01)


def test_command_fails_on_a_missing_file(tmp_path):
    write_params(tmp_path / "params.txt", PARAMS)
    result = subprocess.run([sys.executable, "-m", "measure", "lo", str(tmp_path)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1
    assert "cannot read" in result.stderr
    assert result.stdout == ""


def test_garbled_wrdata_fails():
    with pytest.raises(MeasurementError, match="not a number"):
        read_wrdata(CASES / "garbled_wrdata.txt")


def test_headerless_wrdata_fails():
    with pytest.raises(MeasurementError, match="header"):
        read_wrdata(CASES / "headerless_wrdata.txt")


def test_garbled_params_fail():
    with pytest.raises(MeasurementError, match="no '='"):
        read_params(CASES / "garbled_params.txt")
