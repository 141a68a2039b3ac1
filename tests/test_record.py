import shutil
from pathlib import Path

import pytest

from measure.record import analysis_seconds, main, read_record, write_record
from measure.waveform import MeasurementError

CASES = Path(__file__).resolve().parent / "cases"


def sim_folder(tmp_path, name, log_case, status, analysis=()):
    """A signoff sim output folder with its log and exit status beside it."""
    folder = tmp_path / name
    shutil.copy(CASES / log_case, folder.with_suffix(".log"))
    folder.with_suffix(".status").write_text(f"{status}\n")
    for index, seconds in enumerate(analysis):
        run = folder / "spec" / "bench" / f"run{index}"
        run.mkdir(parents=True)
        run.joinpath("run.log").write_text("".join(f"Total analysis time (seconds) = {value}\n" for value in seconds))
    return folder


# READING

def test_record_runs_and_figures():
    record = read_record(CASES / "sweep_record.txt")
    assert record.header.startswith("Written by make sweep-gain-s11:")
    assert len(record.runs) == 4 and not record.failures
    low = record.select("conversion", f_lo=0.6e9, high_range=0)
    high = record.select("conversion", f_lo=1.2e9, high_range=1)
    assert [run.figures["gain_db"] for run in low] == [11.48]
    assert [run.figures["sideband_db"] for run in high] == [-0.63]
    assert record.select("s11", f_lo=1.2e9)[0].figures["s11_db"] == -13.0


def test_garbled_record_fails():
    with pytest.raises(MeasurementError, match="not a run or status line"):
        read_record(CASES / "garbled_record.txt")


def test_record_without_header_fails(tmp_path):
    path = tmp_path / "record.txt"
    path.write_text("\n".join((CASES / "sweep_record.txt").read_text().splitlines()[1:]) + "\n")
    with pytest.raises(MeasurementError, match="first line"):
        read_record(path)


def test_missing_record_fails(tmp_path):
    with pytest.raises(MeasurementError, match="cannot read"):
        read_record(tmp_path / "absent.txt")


# WRITING

def test_missed_row_is_listed_and_does_not_fail(tmp_path):
    folder = sim_folder(tmp_path, "high", "sim_missed_row.txt", 1)
    path = tmp_path / "lo_phases.txt"
    assert write_record(path, "lo-phases", "test.", [folder], {"lo": 2}) == []
    record = read_record(path)
    assert [run.conditions["f_lo"] for run in record.runs] == [1.2e9, 0.9e9]
    assert "rows missed at these conditions: power_low" in record.folders[0]
    assert not record.failures


def test_failed_run_is_kept_and_fails(tmp_path):
    folder = sim_folder(tmp_path, "low", "sim_failed_run.txt", 1)
    path = tmp_path / "bandpass.txt"
    failures = write_record(path, "bandpass-transistor", "test.", [folder], {"conversion": 2})
    assert failures
    record = read_record(path)
    failed = [run for run in record.runs if run.failed]
    assert len(failed) == 1 and failed[0].conditions["f_if"] == 200e6
    assert "has not settled" in failed[0].text
    assert any("runs without figures" in line for line in record.failures)
    assert any("2 conversion runs expected, 1 gave" in line for line in record.failures)


def test_nonzero_status_without_a_reason_fails(tmp_path):
    folder = tmp_path / "quiet"
    folder.with_suffix(".log").write_text("\n".join((CASES / "sim_missed_row.txt").read_text().splitlines()[:2]) + "\n")
    folder.with_suffix(".status").write_text("1\n")
    failures = write_record(tmp_path / "record.txt", "lo-phases", "test.", [folder], {"lo": 2})
    assert failures and "no run or row says why" in failures[0]


def test_missing_log_fails(tmp_path):
    failures = write_record(tmp_path / "record.txt", "lo-phases", "test.", [tmp_path / "absent"], {"lo": 2})
    assert len(failures) == 2
    assert (tmp_path / "record.txt").read_text().startswith("Written by make lo-phases: test.")


def test_wrong_run_count_fails_from_the_command_line(tmp_path):
    folder = sim_folder(tmp_path, "high", "sim_missed_row.txt", 0)
    arguments = [str(tmp_path / "record.txt"), "--target", "lo-phases", "--about", "test.", str(folder)]
    assert main(arguments[:5] + ["--runs", "lo=2"] + arguments[5:]) == 0
    assert main(arguments[:5] + ["--runs", "lo=3"] + arguments[5:]) == 1


def test_analysis_time_adds_every_run_of_a_deck(tmp_path):
    folder = sim_folder(tmp_path, "runs", "sim_missed_row.txt", 0, analysis=[(100.0, 50.0), (30.0,)])
    assert analysis_seconds(folder) == pytest.approx(180.0)
