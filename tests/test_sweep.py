import math
from pathlib import Path

import numpy as np
import pytest

from measure.model_sweeps import bandpass
from measure.sweep import desensitization_db, first_crossing, passband, settling_time
from measure.waveform import MeasurementError

CASES = Path(__file__).resolve().parent / "cases"
F_LO = 1.0e9


def lorentzian(offsets_mhz, centre_mhz, bandwidth_mhz, peak_db=5.0):
    frequencies = F_LO + np.array(offsets_mhz, dtype=float) * 1e6
    gains = peak_db - 10 * np.log10(1 + ((frequencies - F_LO - centre_mhz * 1e6) / (bandwidth_mhz * 1e6)) ** 2)
    return frequencies, gains


GRID = [offset for offset in range(-150, 160, 10) if offset]


# PASSBAND

@pytest.mark.parametrize("centre_mhz", [7.0, -12.0])
def test_passband_of_a_known_response(centre_mhz):
    frequencies, gains = lorentzian(GRID, centre_mhz, 40.0)
    band = passband(frequencies, gains, F_LO)
    assert band.centre_offset_hz == pytest.approx(centre_mhz * 1e6, abs=1e6)
    assert band.high_3db_hz - band.low_3db_hz == pytest.approx(80e6, rel=0.03)
    assert band.peak_offset_hz == pytest.approx(centre_mhz * 1e6, abs=1e6)
    assert band.peak_db == pytest.approx(5.0, abs=0.05)


def test_passband_ignores_the_order_of_points():
    frequencies, gains = lorentzian(GRID, 7.0, 40.0)
    order = np.random.default_rng(1).permutation(len(GRID))
    shuffled = passband(frequencies[order], gains[order], F_LO)
    assert shuffled == passband(frequencies, gains, F_LO)


@pytest.mark.parametrize("first, second", [(5.0, 5.3), (5.3, 5.0)])
def test_passband_takes_the_higher_of_two_peaks(first, second):
    frequencies = F_LO + np.array([-60, -30, -10, 10, 30, 60]) * 1e6
    gains = np.array([0.0, 1.0, first, second, 1.0, 0.0])
    band = passband(frequencies, gains, F_LO)
    higher = -10e6 if first > second else 10e6
    assert band.peak_offset_hz == pytest.approx(higher, abs=10e6)
    assert np.sign(band.peak_offset_hz) == np.sign(higher)
    assert band.peak_db >= max(first, second)


def test_passband_that_does_not_fall_fails():
    frequencies, gains = lorentzian(GRID, 130.0, 40.0)
    with pytest.raises(MeasurementError, match="high side"):
        passband(frequencies, gains, F_LO)


def test_passband_with_a_value_that_is_not_a_number_fails():
    frequencies, gains = lorentzian(GRID, 0.0, 40.0)
    gains[3] = math.nan
    with pytest.raises(MeasurementError, match="not a finite number"):
        passband(frequencies, gains, F_LO)


def test_passband_with_too_few_points_fails():
    with pytest.raises(MeasurementError, match="at least 3"):
        passband([F_LO - 1e7, F_LO + 1e7], [1.0, 1.0], F_LO)


# LEVEL CROSSING

def test_first_crossing_interpolates():
    assert first_crossing([-20, -10, 0, 10], [0.0, 0.2, 0.6, 1.4], 1.0) == pytest.approx(5.0)


def test_first_crossing_takes_the_first_of_two():
    assert first_crossing([-20, -10, 0, 10, 20], [0.0, 1.2, 0.5, 1.5, 3.0], 1.0) == pytest.approx(-20 + 10 / 1.2)


def test_crossing_that_is_never_reached_fails():
    with pytest.raises(MeasurementError, match="short of"):
        first_crossing([-20, -10, 0], [0.0, 0.2, 0.5], 1.0)


def test_crossing_already_passed_fails():
    with pytest.raises(MeasurementError, match="already"):
        first_crossing([-20, -10, 0], [1.5, 2.0, 3.0], 1.0)


def test_desensitization_sign():
    assert desensitization_db(10.0, 9.5) == pytest.approx(0.5)
    assert desensitization_db(9.5, 10.0) == pytest.approx(-0.5)


# SETTLING

@pytest.mark.parametrize("final", [0.24, -0.3])
def test_settling_time_of_an_exponential(final):
    tau = 0.8e-6
    time = np.linspace(0, 10e-6, 5001)
    values = np.where(time < 1e-6, 0.0, final * (1 - np.exp(-(time - 1e-6) / tau)))
    delay, settled = settling_time(time, values, 1e-6)
    assert delay == pytest.approx(tau * math.log(100), rel=0.01)
    assert settled == pytest.approx(final, rel=1e-3)


def test_settling_from_above():
    time = np.linspace(0, 10e-6, 5001)
    values = 0.24 * (1 + np.exp(-time / 0.5e-6))
    delay, _ = settling_time(time, values, 0.0)
    assert delay == pytest.approx(0.5e-6 * math.log(100), rel=0.01)


def test_record_that_has_not_settled_fails():
    time = np.linspace(0, 3e-6, 3001)
    values = 0.24 * (1 - np.exp(-time / 0.8e-6))
    with pytest.raises(MeasurementError, match="not settled"):
        settling_time(time, values, 0.0)


def test_settling_start_outside_the_record_fails():
    time = np.linspace(0, 10e-6, 5001)
    with pytest.raises(MeasurementError, match="outside the record"):
        settling_time(time, np.ones_like(time), 20e-6)


# BANDPASS ON THE MODEL

def test_model_bandpass_is_centred_on_the_lo(tmp_path):
    offsets = [-140e6, -60e6, -20e6, 20e6, 60e6, 140e6]
    record, bands = bandpass(CASES / "hand_entered_params.txt", offsets, workdir=tmp_path, step_ps=20, window=50e-9)
    assert record.failures == 0, record.text()
    gains = {}
    for line in record.lines[2:]:
        fields = line.split()
        if len(fields) == 4:
            gains[(fields[0], float(fields[2]) - float(fields[1]))] = float(fields[3])
    for name, bandwidth in (("low", 40e6), ("high", 45e6)):
        band = bands[name]
        print(f"{name} range: centre {band.centre_offset_hz / 1e6:+.1f} MHz from f_lo, peak {band.peak_offset_hz / 1e6:+.1f} MHz")
        assert abs(band.peak_offset_hz) < bandwidth
        assert abs(band.centre_offset_hz) < bandwidth
        assert gains[(name, -20e6)] > gains[(name, -60e6)] > gains[(name, -140e6)]
        assert gains[(name, 20e6)] > gains[(name, 60e6)] > gains[(name, 140e6)]
