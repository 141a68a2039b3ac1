import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import characterise
from measure.characterise import (append_derived, fit_tones, harmonic, image_rejection, leakage, one_db_point,
                                  two_tone, window_mean)
from measure.record import read_record
from measure.waveform import MeasurementError, Waveform

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"

F_LO = 1.0e9
F_IF = 10e6
T_START = 50e-9
STEP = 5e-12
VA = math.sqrt(2 * 50 * 1e-7)  # -40 dBm available from 50 ohm
PARAMS = {"f_lo": F_LO, "f_if": F_IF, "va": VA, "t_start": T_START, "if_periods": 1, "vdd": 1.2,
          "f_first": 80e6, "f_second": 150e6, "pav_dbm": -10.0, "ref_dbm": -40.0, "lo_periods": 50}


def grid(stop=T_START + 100e-9 + 15e-9):
    return np.arange(0.0, stop, STEP)


def cosine(time, amplitude, frequency, phase_deg=0.0):
    return amplitude * np.cos(2 * math.pi * frequency * time + math.radians(phase_deg))


def gate(time):
    """PH0 high for a quarter of each LO period."""
    return np.where((time * F_LO) % 1.0 < 0.25, 1.2, 0.0)


def baseband_run(i_amplitude, q_amplitude, q_shift_deg, frequency=F_IF, dc_i=0.0, dc_q=0.0, extra=None):
    time = grid()
    i = dc_i + cosine(time, i_amplitude, frequency, 20.0)
    q = dc_q + cosine(time, q_amplitude, frequency, 20.0 + q_shift_deg)
    if extra is not None:
        i = i + extra(time)
    return Waveform(time, {"bbip": 0.6 + i / 2, "bbin": 0.6 - i / 2, "bbqp": 0.6 + q / 2, "bbqn": 0.6 - q / 2,
                           "g0": gate(time)})


# SEVERAL TONES

def test_fit_tones_separates_tones_and_drift():
    time = grid()
    values = (cosine(time, 1e-4, F_IF, 40.0) + cosine(time, 0.2, 80e6, 10.0) + cosine(time, 0.1, 150e6)
              + 5e-3 * (time - T_START) / 100e-9)
    amplitudes, drift = fit_tones(time, values, [F_IF, 80e6, 150e6, 70e6], T_START, T_START + 100e-9)
    assert amplitudes[F_IF] == pytest.approx(1e-4, rel=2e-3)
    assert amplitudes[80e6] == pytest.approx(0.2, rel=1e-4)
    assert amplitudes[150e6] == pytest.approx(0.1, rel=1e-4)
    assert drift == pytest.approx(5e-3, rel=1e-3)


def test_fit_tones_needs_whole_periods():
    time = grid()
    with pytest.raises(MeasurementError, match="whole periods"):
        fit_tones(time, cosine(time, 1.0, 85e6), [F_IF, 85e6], T_START, T_START + 100e-9)


# TWO TONES

def two_tone_runs(reference, product):
    wanted = baseband_run(reference, reference, 90.0)
    tones = baseband_run(product, product, 90.0,
                         extra=lambda time: cosine(time, 0.05, 80e6) + cosine(time, 0.03, 150e6, 30.0))
    return wanted, tones


def test_two_tone_refers_the_product_to_the_input():
    # gain of 10 dB in band, product 60 dB below the in-band output of a -40 dBm tone
    reference = VA * 10 ** 0.5
    wanted, tones = two_tone_runs(reference, reference * 1e-3)
    figures = two_tone(wanted, tones, PARAMS)
    assert figures["gain_db"] == pytest.approx(10.0, abs=0.01)
    assert figures["im3_dbm"] == pytest.approx(-100.0, abs=0.05)
    assert figures["iip3_dbm"] == pytest.approx(-10.0 + 45.0, abs=0.05)
    assert figures["first_db"] == pytest.approx(20 * math.log10(0.05 / math.sqrt(2 * 50 * 1e-4)), abs=0.01)


def test_two_tone_product_twice_as_large_moves_the_intercept_by_3_db():
    reference = VA * 10 ** 0.5
    small = two_tone(*two_tone_runs(reference, reference * 1e-3), PARAMS)
    large = two_tone(*two_tone_runs(reference, reference * 2e-3), PARAMS)
    assert small["iip3_dbm"] - large["iip3_dbm"] == pytest.approx(20 * math.log10(2) / 2, abs=0.02)


def test_two_tone_product_off_the_if_fails():
    wanted, tones = two_tone_runs(VA, VA * 1e-3)
    with pytest.raises(MeasurementError, match="not the IF"):
        two_tone(wanted, tones, dict(PARAMS, f_second=160e6))


# HARMONICS

@pytest.mark.parametrize("third_i, third_q", [(0.3, 0.2), (0.2, 0.3)])
def test_harmonic_takes_the_larger_channel(third_i, third_q):
    first = baseband_run(VA * 3, VA * 3, 90.0)
    third = baseband_run(VA * 3 * third_i, VA * 3 * third_q, -90.0)
    fifth = baseband_run(VA * 3 * 0.1, VA * 3 * 0.1, 90.0)
    figures = harmonic(first, third, fifth, PARAMS)
    assert figures["gain_db"] == pytest.approx(20 * math.log10(3), abs=0.01)
    assert figures["third_db"] == pytest.approx(20 * math.log10(0.3), abs=0.01)
    assert figures["third_i_db"] == pytest.approx(20 * math.log10(third_i), abs=0.01)
    assert figures["fifth_db"] == pytest.approx(-20.0, abs=0.01)
    assert figures["third_iq_phase_deg"] == pytest.approx(-90.0, abs=0.1)


# LO LEAKAGE

def test_leakage_power_at_lo_and_twice_lo():
    time = np.arange(0.0, 80e-9, 2e-12)
    port = cosine(time, 1e-3, F_LO, 30.0) + cosine(time, 1e-4, 2 * F_LO)
    run = Waveform(time, {"port": port, "rfp": 2 * port, "rfn": -2 * port, "g0": gate(time)})
    params = dict(PARAMS, t_start=25e-9)
    figures = leakage(run, params)
    # 1 mV peak into 50 ohm is 10 nW
    assert figures["lo_dbm"] == pytest.approx(-50.0, abs=0.01)
    assert figures["lo2_dbm"] == pytest.approx(-70.0, abs=0.01)
    assert figures["lo_rf_differential_mv"] == pytest.approx(4.0, rel=1e-3)


def test_leakage_of_a_short_record_fails():
    time = np.arange(0.0, 50e-9, 2e-12)
    run = Waveform(time, {"port": cosine(time, 1e-3, F_LO), "rfp": time * 0, "rfn": time * 0, "g0": gate(time)})
    with pytest.raises(MeasurementError, match="truncated"):
        leakage(run, dict(PARAMS, t_start=25e-9))


# IMAGE AND DC OFFSET

def test_image_rejection_of_a_gain_error():
    upper = baseband_run(VA, 1.1 * VA, 90.0, dc_i=2e-3, dc_q=-1e-3)
    lower = baseband_run(VA, VA, -90.0)
    figures = image_rejection(upper, lower, PARAMS)
    assert figures["image_rejection_upper_db"] == pytest.approx(20 * math.log10(2.1 / 0.1), abs=0.01)
    assert figures["image_rejection_db"] == pytest.approx(figures["image_rejection_upper_db"])
    assert figures["dc_i_mv"] == pytest.approx(2.0, abs=1e-3)
    assert figures["dc_q_mv"] == pytest.approx(-1.0, abs=1e-3)


@pytest.mark.parametrize("upper_error, lower_error", [(2.0, 5.0), (5.0, 2.0)])
def test_image_rejection_takes_the_worse_side(upper_error, lower_error):
    upper = baseband_run(VA, VA, 90.0 + upper_error)
    lower = baseband_run(VA, VA, -90.0 - lower_error)
    figures = image_rejection(upper, lower, PARAMS)
    worst = 20 * math.log10(1 / math.tan(math.radians(max(upper_error, lower_error)) / 2))
    assert figures["image_rejection_db"] == pytest.approx(worst, abs=0.01)


def test_swapped_iq_reads_as_negative_rejection():
    upper = baseband_run(VA, 1.1 * VA, -90.0)
    lower = baseband_run(VA, VA, -90.0)
    figures = image_rejection(upper, lower, PARAMS)
    assert figures["image_rejection_upper_db"] == pytest.approx(-20 * math.log10(2.1 / 0.1), abs=0.01)


def test_window_mean_ignores_whole_periods():
    time = grid()
    values = 3e-3 + cosine(time, 0.1, F_IF, 17.0) + cosine(time, 0.05, F_LO)
    assert window_mean(time, values, T_START, T_START + 100e-9) == pytest.approx(3e-3, abs=1e-6)


# 1 DB POINTS

def test_one_db_point_interpolates_between_the_points_around_it():
    point, below, above = one_db_point([6, -6, 2, -2], [2.0, 0.1, 0.6, 0.3], "test")
    assert (below, above) == (2, 6)
    assert point == pytest.approx(2 + 4 * 0.4 / 1.4)


def test_one_db_point_not_reached_fails():
    with pytest.raises(MeasurementError, match="does not cross 1 dB"):
        one_db_point([-6, -2, 2], [0.1, 0.3, 0.6], "test")


# RECORDS

def copy_case(tmp_path, name):
    path = tmp_path / name
    shutil.copy(CASES / name, path)
    return path


def test_linearity_record_gives_both_points(tmp_path):
    path = copy_case(tmp_path, "linearity_record.txt")
    lines = append_derived(path, "linearity")
    record = read_record(path)
    assert record.derived == lines
    # conversion: 10.8 dB at -40 dBm, 9.9 dB at 2 dBm and 9.3 dB at 6 dBm
    assert lines[0].startswith("p1db_dbm = 2.67,")
    # desense: 0.5 dB at 4 dBm, 2.0 dB at 8 dBm
    assert lines[1].startswith("blocker_1db_dbm = 5.33,")


def test_derived_lines_are_not_added_twice(tmp_path):
    path = copy_case(tmp_path, "linearity_record.txt")
    append_derived(path, "linearity")
    with pytest.raises(MeasurementError, match="already holds derived lines"):
        append_derived(path, "linearity")


def test_intermod_record_slope_and_intercept(tmp_path):
    path = copy_case(tmp_path, "intermod_record.txt")
    lines = append_derived(path, "intermod")
    # im3_dbm = 3 pav - 40, which meets pav at +20 dBm
    assert lines[0].startswith("im3_slope = 3.00,")
    assert lines[1].startswith("iip3_dbm = 20.0,")


def test_mismatch_record_worst_and_spread(tmp_path):
    path = copy_case(tmp_path, "mismatch_record.txt")
    lines = append_derived(path, "mismatch")
    assert lines[0].startswith("image_rejection_worst_db = 31.2,")
    assert "spread 31.2 to 40.5 dB" in lines[0]
    assert lines[1].startswith("dc_i_worst_mv = -0.410,")
    assert lines[2].startswith("dc_q_worst_mv = 0.300,")


def test_record_with_a_failed_run_gives_no_derived_lines(tmp_path):
    path = copy_case(tmp_path, "failed_linearity_record.txt")
    with pytest.raises(MeasurementError, match="failed runs"):
        append_derived(path, "linearity")
    assert read_record(path).derived == []


def test_command_fails_on_a_missing_record(tmp_path):
    result = subprocess.run([sys.executable, "-m", "measure.characterise", "linearity", str(tmp_path / "absent.txt")],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1
    assert "cannot read" in result.stderr


def test_command_fails_on_a_missing_waveform(tmp_path):
    (tmp_path / "params.txt").write_text("".join(f"{name} = {value}\n" for name, value in PARAMS.items()))
    result = subprocess.run([sys.executable, "-m", "measure.characterise", "harmonic", str(tmp_path)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1
    assert "cannot read" in result.stderr
    assert result.stdout == ""


# DIVIDER SPEED

def test_divider_speed_stops_at_the_first_negative_gap(tmp_path):
    path = copy_case(tmp_path, "divider_speed_record.txt")
    lines = append_derived(path, "divider_speed")
    assert lines[0].startswith("highest_f_lo_ghz = 1.300,")
    assert "smallest gap there 3.4 ps" in lines[0]
    assert "the next point, 1.350 GHz, missed" in lines[0]


def test_divider_speed_reads_the_sweep_in_frequency_order(tmp_path):
    path = copy_case(tmp_path, "divider_speed_order_record.txt")
    lines = append_derived(path, "divider_speed")
    assert lines[0].startswith("highest_f_lo_ghz = 1.200,")
    assert "1.250 GHz, missed" in lines[0]


def test_divider_speed_with_no_good_point_fails(tmp_path):
    path = tmp_path / "record.txt"
    text = (CASES / "divider_speed_record.txt").read_text().splitlines()
    path.write_text("\n".join([text[0], text[-1]]) + "\n")
    with pytest.raises(MeasurementError, match="already has no positive gap"):
        append_derived(path, "divider_speed")


def test_divider_speed_run_without_its_gap_fails(tmp_path):
    path = tmp_path / "record.txt"
    text = (CASES / "divider_speed_record.txt").read_text().splitlines()
    path.write_text("\n".join([text[0], text[1].replace("gap_ps=14.2, ", "")]) + "\n")
    with pytest.raises(MeasurementError, match="prints no gap_ps"):
        append_derived(path, "divider_speed")
