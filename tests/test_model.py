import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from measure import model
from measure.model import (available_voltage, bank_code, port_impedance, read_parameters, reflection_db, run_bench,
                           run_model, thevenin)
from measure.waveform import MeasurementError

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
PARAMS = CASES / "hand_entered_params.txt"
CHECK = ROOT / "tests" / "model_check.sv"

# values of the hand-entered parameter file
HIGH_GAIN_DB = 5.3
HIGH_BANDWIDTH = 45e6


def pole_db(f_if, bandwidth):
    return -10 * math.log10(1 + (f_if / bandwidth) ** 2)


# BENCH PORT

def read_ac(path):
    rows = [line.split() for line in Path(path).read_text().splitlines()[1:] if line.strip()]
    table = {}
    for row in rows:
        values = [float(field) for field in row]
        table[values[0]] = [complex(values[index], values[index + 1]) for index in range(1, len(values), 2)]
    return table


def test_thevenin_and_port_match_ngspice(tmp_path):
    deck = (CASES / "bench_port_ac.sp").read_text().replace("benches/common.sp", str(ROOT / "benches" / "common.sp"))
    (tmp_path / "deck.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    table = read_ac(tmp_path / "bench_port_ac.txt")
    # the deck's sources are 1 V open circuit, so va = 0.5
    cases = [(20e-9, 0.98, 1e9, 400.0), (25e-9, 0.95, 0.8e9, 120.0)]
    for frequency in (0.6e9, 1.2e9):
        light, heavy, port_light, port_heavy = table[frequency]
        for (l1, k, f_q, load), simulated, port in zip(cases, (light, heavy), (port_light, port_heavy)):
            vth, zth = thevenin(0.5, frequency, l1, k, f_q)
            assert abs(vth * load / (load + zth) / simulated - 1) < 1e-3
            expected_port = 50 * port / (1 - port)
            assert abs(port_impedance(load, frequency, l1, k, f_q) / expected_port - 1) < 1e-3


def test_ideal_transformer_doubles_the_open_voltage():
    # tight coupling, large L1 and Q set at a far lower frequency: close to an ideal 1:2
    vth, zth = thevenin(1.0, 1e9, l1=1e-6, k=0.999999, f_q=1e3)
    assert abs(vth) == pytest.approx(4.0, rel=1e-3)
    assert abs(zth) == pytest.approx(200.0, rel=0.01)
    assert reflection_db(200.0, 1e9, l1=1e-6, k=0.999999, f_q=1e3) < -40
    assert reflection_db(50.0, 1e9, l1=1e-6, k=0.999999, f_q=1e3) > -5


def test_available_voltage():
    assert available_voltage(-40) == pytest.approx(math.sqrt(1e-5), rel=1e-9)
    assert available_voltage(-34) == pytest.approx(2 * math.sqrt(1e-5), rel=0.01)


# PARAMETER FILE

def test_parameters_read():
    values = read_parameters(PARAMS)
    assert values["high_gain_db"] == HIGH_GAIN_DB
    assert values["c_path"] == 4e-12


def test_garbled_parameters_fail():
    with pytest.raises(MeasurementError, match="garbled_model_params.txt:4"):
        read_parameters(CASES / "garbled_model_params.txt")


def test_missing_parameter_fails(tmp_path):
    lines = [line for line in PARAMS.read_text().splitlines() if not line.startswith("high_ratio")]
    (tmp_path / "params.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError, match="high_ratio"):
        read_parameters(tmp_path / "params.txt")


def test_model_stops_on_garbled_parameters(tmp_path):
    with pytest.raises(MeasurementError, match="FATAL"):
        run_bench({"helder_params": CASES / "garbled_model_params.txt", "stop": 1e-9}, workdir=tmp_path)


def test_model_stops_on_a_missing_key(tmp_path):
    lines = [line for line in PARAMS.read_text().splitlines() if not line.startswith("vcm_tau")]
    (tmp_path / "params.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError, match="no vcm_tau"):
        run_bench({"helder_params": tmp_path / "params.txt", "stop": 1e-9}, workdir=tmp_path)


def test_fractional_tuning_code_fails(tmp_path):
    (tmp_path / "params.txt").write_text(PARAMS.read_text().replace("high_tune_code 1\n", "high_tune_code 1.5\n"))
    with pytest.raises(MeasurementError, match="high_tune_code"):
        read_parameters(tmp_path / "params.txt")
    with pytest.raises(MeasurementError, match="tune_code is not a code"):
        run_bench({"helder_params": tmp_path / "params.txt", "stop": 1e-9}, workdir=tmp_path)


def test_model_stops_on_a_missing_file(tmp_path):
    with pytest.raises(MeasurementError, match="cannot open"):
        run_bench({"helder_params": tmp_path / "none.txt", "stop": 1e-9}, workdir=tmp_path)


def test_failed_compile_raises(tmp_path, monkeypatch):
    broken = tmp_path / "broken.sv"
    broken.write_text("module helder_mixer(; endmodule\n")
    monkeypatch.setattr(model, "SOURCES", (broken, ROOT / "benches" / "model_tb.sv"))
    with pytest.raises(MeasurementError, match="iverilog failed"):
        model.compile_bench(tmp_path)


def test_output_that_is_not_a_number_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(model, "SOURCES", (CASES / "broken_mixer.sv", ROOT / "benches" / "model_tb.sv"))
    with pytest.raises(MeasurementError, match="not finite"):
        run_model(PARAMS, 1, 1.0e9, 1.01e9, workdir=tmp_path)


# MODEL RUNS

@pytest.fixture(scope="module")
def workdir(tmp_path_factory):
    return tmp_path_factory.mktemp("model")


def test_upper_sideband_gain_and_quadrature(workdir):
    figures = run_model(PARAMS, 1, 1.2e9, 1.21e9, workdir=workdir)
    # pin-referred gain: the fitted gain less the pole at the 10 MHz IF
    assert figures["pin_gain_db"] == pytest.approx(HIGH_GAIN_DB + pole_db(10e6, HIGH_BANDWIDTH), abs=0.05)
    assert figures["gain_q_db"] == pytest.approx(figures["gain_db"], abs=0.01)
    assert figures["iq_phase_deg"] == pytest.approx(90.0, abs=1.0)
    assert figures["gain_db"] - figures["pin_gain_db"] == pytest.approx(
        20 * math.log10(figures["pin_amplitude"] / figures["va"]), abs=1e-6)
    assert figures["lo_frequency"] == pytest.approx(1.2e9, rel=1e-5)
    assert figures["warnings"] == []


def test_lower_sideband_lags(workdir):
    figures = run_model(PARAMS, 0, 0.6e9, 0.59e9, workdir=workdir)
    assert figures["iq_phase_deg"] == pytest.approx(-90.0, abs=1.0)


@pytest.mark.parametrize("code", [None, 0, 15])
def test_input_impedance_follows_its_equation(workdir, code):
    figures = run_model(PARAMS, 1, 1.2e9, 1.21e9, workdir=workdir, tune_code=code)
    values = read_parameters(PARAMS)
    c_rf = values["high_c_rf"] + (figures["tune_code"] - values["high_tune_code"]) * values["c_rf_step"]
    assert figures["c_rf"] == pytest.approx(c_rf, rel=1e-9)
    for frequency, measured in ((1.21e9, figures["zin"]), (figures["lo_frequency"], figures["zin_lo"])):
        detuning = (frequency - figures["lo_frequency"]) / values["high_zin_bandwidth_hz"]
        admittance = (2j * math.pi * frequency * c_rf
                      + 1 / (values["r_switch"] + values["high_r_path"] / (1 + 1j * detuning)))
        assert measured == pytest.approx(1 / admittance, rel=1e-6)


def test_bank_code_comes_from_the_bench_parts():
    high, low = bank_code(1.2e9), bank_code(0.6e9)
    assert isinstance(high, int) and 0 <= high <= 15
    # a lower LO needs more capacitance
    assert low > high


def test_step_does_not_move_the_gain(workdir):
    fine = run_model(PARAMS, 1, 1.2e9, 1.21e9, workdir=workdir)
    coarse = run_model(PARAMS, 1, 1.2e9, 1.21e9, workdir=workdir, step_ps=10)
    assert coarse["gain_db"] == pytest.approx(fine["gain_db"], abs=0.02)


@pytest.mark.parametrize("switch", [{"en": 0}, {"clock": 0}])
def test_no_conversion_without_enable_or_clock(workdir, switch):
    figures = run_model(PARAMS, 1, 1.2e9, 1.21e9, workdir=workdir, **switch)
    assert figures["gain_db"] == -math.inf
    assert figures["i_amplitude"] < 1e-9


def test_truncated_record_fails(workdir):
    with pytest.raises(MeasurementError, match="truncated"):
        run_model(PARAMS, 1, 1.2e9, 1.21e9, workdir=workdir, stop=80e-9)


def test_tone_on_the_lo_fails(workdir):
    with pytest.raises(MeasurementError, match="on the LO"):
        run_model(PARAMS, 1, 1.2e9, 1.2e9, workdir=workdir)


# SELF-CHECKING BENCH
# tests/model_check.sv runs in each simulator that the model supports. A missing simulator
# fails its tests rather than skipping them.

def build_icarus(folder, model_source):
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not on PATH"
    binary = folder / "check.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(model_source), str(CHECK)],
                              capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stdout + compiled.stderr
    return ["vvp", "-n", str(binary)]


def build_verilator(folder, model_source):
    assert shutil.which("verilator"), "verilator is not on PATH"
    # -O0 halves the build, most of which is Verilator's own runtime.
    compiled = subprocess.run(["verilator", "--binary", "--timing", "--build-jobs", "1", "-CFLAGS", "-O0",
                               "-Wno-ZERODLY", "--top-module", "model_check", "--Mdir", str(folder / "obj_dir"),
                               "-o", "check", str(model_source), str(CHECK)],
                              capture_output=True, text=True, timeout=600)
    assert compiled.returncode == 0, compiled.stdout + compiled.stderr
    # A Verilator run stops at its first $error, and the bench provokes one on purpose.
    return [str(folder / "obj_dir" / "check"), "+verilator+error+limit+2"]


BUILDERS = {"icarus": build_icarus, "verilator": build_verilator}


@pytest.fixture(scope="module", params=sorted(BUILDERS))
def check_bench(request, tmp_path_factory):
    return BUILDERS[request.param](tmp_path_factory.mktemp(f"check_{request.param}"), ROOT / "model" / "helder_mixer.sv")


@pytest.fixture(params=sorted(BUILDERS))
def broken_check_bench(request, tmp_path):
    return BUILDERS[request.param](tmp_path, CASES / "broken_mixer.sv")


def run_check(command, *plusargs):
    return subprocess.run([*command, *plusargs], capture_output=True, text=True, timeout=300)


def test_model_check_bench_passes(check_bench):
    result = run_check(check_bench, f"+helder_params={PARAMS}")
    print(result.stdout)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "PASS" in result.stdout.splitlines()
    assert "FAIL" not in result.stdout


def test_model_check_bench_fails_on_an_output_that_is_not_a_number(broken_check_bench):
    result = run_check(broken_check_bench)
    assert result.returncode != 0
    assert "output samples not a finite number" in result.stdout
    assert "PASS" not in result.stdout.splitlines()


def test_model_check_bench_fails_without_parameters(check_bench):
    result = run_check(check_bench)
    assert result.returncode != 0
    assert "PASS" not in result.stdout
