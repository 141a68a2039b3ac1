import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import bank
from measure.waveform import MeasurementError, Waveform

ROOT = Path(__file__).resolve().parents[1]

F_LO = 1.0e9
F_IF = 10e6
VA = math.sqrt(2 * 50 * 1e-7)
VDD = 1.2


def cosine(time, amplitude, frequency, phase_deg=0.0):
    return amplitude * np.cos(2 * math.pi * frequency * time + math.radians(phase_deg))


def pins(time, schedule):
    """TUNE pin levels for (start, code) pairs, each code held until the next start."""
    columns = {f"tune{bit}": np.zeros_like(time) for bit in range(bank.BITS)}
    for start, code in schedule:
        later = time >= start
        for bit in range(bank.BITS):
            columns[f"tune{bit}"][later] = VDD * (code >> bit & 1)
    return columns


def lo_phase(time, slot, shift=0.0, edge=40e-12):
    """Trapezoid phase high for a quarter period from its slot, crossing half swing at both ends."""
    period = 1 / F_LO
    position = (time - slot * period / 4 - shift + period / 2) % period - period / 2
    high = period / 4 - 15e-12
    return VDD * np.minimum(np.clip(position / edge + 0.5, 0, 1), np.clip((high - position) / edge + 0.5, 0, 1))


def write_files(folder, params, **waveforms):
    with open(folder / "params.txt", "w") as handle:
        for name, value in params.items():
            handle.write(f"{name} = {value!r}\n")
    for file_name, waveform in waveforms.items():
        names = list(waveform.columns)
        with open(folder / f"{file_name}.txt", "w") as handle:
            handle.write(" ".join(["time"] + names) + "\n")
            for row in np.column_stack([waveform.time] + [waveform.columns[name] for name in names]):
                handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def run_command(case, folder):
    result = subprocess.run([sys.executable, "-m", "measure.bank", case, str(folder)],
                            cwd=ROOT, capture_output=True, text=True)
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    return result, {name: float(value) for name, value in printed.items()}


# BLOCKER CASE

def blocker_run(code=3, off_swing=0.15, on_swing=0.03, gain=3.0, pin_code=None):
    time = np.arange(0.0, 163e-9, 10e-12)
    time = time[time >= 37e-9]
    rf = cosine(time, off_swing, F_LO + 80e6)
    bb = cosine(time, gain * VA, F_IF, 20.0)
    columns = pins(time, [(0.0, code if pin_code is None else pin_code)])
    columns.update({
        "bbip": 0.24 + bb / 2, "bbin": 0.24 - bb / 2,
        "ap0": 0.1 + 0.02 * rf, "an0": 0.1 - 0.02 * rf,
        "g0": lo_phase(time, 0), "rfp": rf, "rfn": -rf,
    })
    for bit in range(bank.BITS):
        on = code >> bit & 1
        for name in bank.plate_names(bit):
            sign = 1 if name[1] == "p" else -1
            columns[name] = sign * on_swing * rf / off_swing if on else VDD + sign * rf
    return Waveform(time, columns, "synthetic")


BLOCKER_PARAMS = {"f_lo": F_LO, "f_if": F_IF, "f_offset": 80e6, "va": VA, "t_start": 50e-9, "if_periods": 1,
                  "vdd": VDD, "tune_code": 3, "blocker_dbm": -5}


def test_plates_of_known_swings():
    figures = bank.plates(blocker_run(), BLOCKER_PARAMS)
    assert figures["off_plate_min_mv"] == pytest.approx(1050, abs=0.5)
    assert figures["off_plate_max_mv"] == pytest.approx(1350, abs=0.5)
    assert figures["on_plate_min_mv"] == pytest.approx(-30, abs=0.1)
    assert figures["on_plate_max_mv"] == pytest.approx(30, abs=0.1)
    assert figures["bit3_max_mv"] == pytest.approx(1350, abs=0.5)
    assert figures["bit0_min_mv"] == pytest.approx(-30, abs=0.1)
    assert figures["off_gate_drain_max_mv"] == pytest.approx(1350, abs=0.5)
    assert figures["off_gate_source_max_mv"] == pytest.approx(0, abs=1e-6)
    assert figures["plate_spread_mv"] == pytest.approx(0, abs=0.5)
    assert figures["rf_peak_mv"] == pytest.approx(150, abs=0.5)


def test_off_plate_below_ground_turns_the_switch_on():
    figures = bank.plates(blocker_run(off_swing=1.3), BLOCKER_PARAMS)
    assert figures["off_plate_min_mv"] == pytest.approx(-100, abs=1)
    assert figures["off_gate_source_max_mv"] == pytest.approx(100, abs=1)


def test_code_follows_the_parameter_file():
    params = dict(BLOCKER_PARAMS, tune_code=12)
    figures = bank.plates(blocker_run(code=12), params)
    assert figures["bit0_max_mv"] == pytest.approx(1350, abs=0.5)
    assert figures["bit3_max_mv"] == pytest.approx(30, abs=0.1)


def test_pins_that_disagree_with_the_code_fail():
    with pytest.raises(MeasurementError, match="TUNE2 rises"):
        bank.plates(blocker_run(pin_code=7), BLOCKER_PARAMS)


def test_code_with_one_state_fails():
    with pytest.raises(MeasurementError, match="no bit on"):
        bank.plates(blocker_run(code=0), dict(BLOCKER_PARAMS, tune_code=0))


@pytest.mark.parametrize("code", [3.5, 16, -1])
def test_impossible_code_fails(code):
    with pytest.raises(MeasurementError, match="not an integer"):
        bank.code_bits(code)


def test_missing_plate_fails():
    waveform = blocker_run()
    del waveform.columns["kn3q"]
    with pytest.raises(MeasurementError, match="no column kn3q"):
        bank.plates(waveform, BLOCKER_PARAMS)


def test_blocker_command(tmp_path):
    write_files(tmp_path, BLOCKER_PARAMS, clean=blocker_run(), blocked=blocker_run(gain=3.0 * 0.9))
    result, figures = run_command("blocker", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["desense_db"] == pytest.approx(-20 * math.log10(0.9), abs=0.01)
    assert figures["tune_code"] == 3
    assert len(figures) <= 30  # signoff sim lists 30 figures of a run on its line


def test_blocker_command_fails_without_the_code(tmp_path):
    params = {name: value for name, value in BLOCKER_PARAMS.items() if name != "tune_code"}
    write_files(tmp_path, params, clean=blocker_run(), blocked=blocker_run())
    result, figures = run_command("blocker", tmp_path)
    assert result.returncode == 1
    assert "lacks tune_code" in result.stderr
    assert figures == {}


# CODE STEPS

T_FIRST = 150e-9
T_DWELL = 300e-9
STEPS = [T_FIRST + k * T_DWELL for k in range(3)]
STEP_PARAMS = {"f_lo": F_LO, "f_if": F_IF, "va": VA, "vdd": VDD, "tune_code": 3, "code_next": 4, "code_low": 0,
               "t_first": T_FIRST, "t_dwell": T_DWELL}


def amplitude_profile(time, levels=(10e-3, 12e-3, 9e-3, 10e-3), constants=(20e-9, 10e-9, 5e-9), dip=1.5e-3):
    """I amplitude that settles exponentially after each step; the last step dips on its way."""
    amplitude = np.full_like(time, levels[0])
    for step, (start, constant) in enumerate(zip(STEPS, constants)):
        after = time >= start
        elapsed = time[after] - start
        amplitude[after] = levels[step + 1] + (levels[step] - levels[step + 1]) * np.exp(-elapsed / constant)
    last = time >= STEPS[2]
    amplitude[last] -= dip * np.exp(-0.5 * ((time[last] - STEPS[2] - 4e-9) / 2e-9) ** 2)
    return amplitude


def stepping_run(q_shift=90.0, lo_lost_at=None, swap_at=None, constants=(20e-9, 10e-9, 5e-9), cm_bump=5e-3,
                 lo_offset=0.0):
    time = np.arange(0.0, T_FIRST + 3 * T_DWELL + 2 / F_LO, 10e-12)
    amplitude = amplitude_profile(time, constants=constants)
    bb_i = amplitude * np.cos(2 * math.pi * F_IF * time + 0.3)
    bb_q = 1.02 * amplitude * np.cos(2 * math.pi * F_IF * time + 0.3 + math.radians(q_shift))
    ripple = cosine(time, 2e-3, F_LO - F_IF) + cosine(time, 1e-3, 4 * F_LO)
    common = 0.24 + np.where(time >= STEPS[0], cm_bump * np.exp(-np.clip(time - STEPS[0], 0, None) / 20e-9), 0.0)
    columns = pins(time, [(0.0, 3), (STEPS[0], 4), (STEPS[1], 0), (STEPS[2], 3)])
    columns.update({
        "bbip": common + (bb_i + ripple) / 2, "bbin": common - (bb_i + ripple) / 2,
        "bbqp": common + (bb_q + ripple) / 2, "bbqn": common - (bb_q + ripple) / 2,
    })
    shift = np.where(time >= lo_lost_at, 0.25 / F_LO, 0.0) if lo_lost_at is not None else 0.0
    shift = shift + lo_offset
    slots = [0, 1, 2, 3]
    for name, slot in zip(("g0", "g90", "g180", "g270"), slots):
        columns[name] = lo_phase(time, slot, shift)
    if swap_at is not None:
        later = time >= swap_at
        columns["g90"][later], columns["g270"][later] = columns["g270"][later].copy(), columns["g90"][later].copy()
    return Waveform(time, columns, "synthetic")


def test_settling_of_known_steps():
    figures = bank.stepping(stepping_run(), STEP_PARAMS)
    assert figures["to_next_settle_ns"] == pytest.approx(20 * math.log(2 / 0.12), abs=1.5)
    assert figures["to_low_settle_ns"] == pytest.approx(10 * math.log(3 / 0.09), abs=1.5)
    assert figures["start_gain_db"] == pytest.approx(20 * math.log10(10e-3 / VA), abs=0.02)
    assert figures["low_gain_db"] == pytest.approx(20 * math.log10(9e-3 / VA), abs=0.02)
    assert figures["to_next_gain_change_db"] == pytest.approx(20 * math.log10(12 / 10), abs=0.02)
    assert figures["to_low_gain_change_db"] == pytest.approx(20 * math.log10(9 / 12), abs=0.02)


def test_glitches_of_known_size():
    figures = bank.stepping(stepping_run(), STEP_PARAMS)
    time = np.arange(STEPS[2], STEPS[2] + 40e-9, 10e-12)
    expected = 9e-3 - amplitude_profile(time).min()
    assert figures["back_glitch_mv"] == pytest.approx(1e3 * expected, rel=0.05)
    assert figures["to_next_glitch_mv"] == pytest.approx(0, abs=0.02)
    assert figures["to_next_cm_glitch_mv"] == pytest.approx(5, rel=0.05)
    assert figures["to_low_cm_glitch_mv"] == pytest.approx(0, abs=0.05)


def test_quadrature_sign_and_steady_lo():
    figures = bank.stepping(stepping_run(), STEP_PARAMS)
    for label in ("start", "next", "low", "back"):
        assert figures[f"{label}_iq_phase_deg"] == pytest.approx(90, abs=0.5)
    assert figures["lo_order_errors"] == 0
    assert figures["lo_shift_ps"] == pytest.approx(0, abs=1)

    lagging = bank.stepping(stepping_run(q_shift=-90.0), STEP_PARAMS)
    assert lagging["start_iq_phase_deg"] == pytest.approx(-90, abs=0.5)


def test_lost_lo_phase_is_reported():
    figures = bank.stepping(stepping_run(lo_lost_at=STEPS[1] + 1e-9), STEP_PARAMS)
    assert figures["lo_shift_ps"] == pytest.approx(250, abs=2)


def test_lo_edges_on_the_period_boundary():
    # PH0 crosses half swing 0.5 ps either side of each whole period, alternately
    time = np.arange(0.0, T_FIRST + 3 * T_DWELL + 2 / F_LO, 10e-12)
    jitter = np.where(np.floor(time * F_LO) % 2 == 0, 0.5e-12, -0.5e-12)
    figures = bank.stepping(stepping_run(lo_offset=jitter), STEP_PARAMS)
    assert figures["lo_shift_ps"] < 1


def test_reversed_lo_order_is_counted():
    figures = bank.stepping(stepping_run(swap_at=STEPS[0] + 1e-9), STEP_PARAMS)
    assert figures["lo_order_errors"] > 0


def test_dwell_too_short_to_settle_fails():
    with pytest.raises(MeasurementError, match="lengthen t_dwell"):
        bank.stepping(stepping_run(constants=(20e-9, 200e-9, 5e-9)), STEP_PARAMS)


def test_pins_that_miss_a_step_fail():
    waveform = stepping_run()
    waveform.columns["tune2"][:] = 0.0
    with pytest.raises(MeasurementError, match="TUNE2 falls"):
        bank.stepping(waveform, STEP_PARAMS)


def test_stepping_command_fails_on_a_missing_dwell(tmp_path):
    params = {name: value for name, value in STEP_PARAMS.items() if name != "t_dwell"}
    write_files(tmp_path, params, steps=stepping_run())
    result, figures = run_command("stepping", tmp_path)
    assert result.returncode == 1
    assert "lacks t_dwell" in result.stderr
    assert figures == {}


def test_stepping_command_fails_on_a_truncated_record(tmp_path):
    waveform = stepping_run()
    keep = waveform.time < STEPS[2] + 100e-9
    write_files(tmp_path, STEP_PARAMS, steps=Waveform(waveform.time[keep],
                                                      {name: values[keep] for name, values in waveform.columns.items()}))
    result, _ = run_command("stepping", tmp_path)
    assert result.returncode == 1
    assert "truncated" in result.stderr
