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


# MISMATCH SAMPLES

def sample_folder(tmp_path, posts):
    """A signoff sim of the image bench on mismatch samples, each with the post.log given."""
    folder = sim_folder(tmp_path, "image", "sim_samples.txt", 0)
    for number, text in posts.items():
        run = folder / "spec" / "image" / f"typical_f_lo_1000000000.0_high_range_1.0_sample_{number}"
        run.mkdir(parents=True)
        if text is not None:
            run.joinpath("post.log").write_text(text)
    return folder


def test_each_sample_gets_its_own_run_line(tmp_path):
    folder = sample_folder(tmp_path, {2: "image_rejection_db = 36.2\ndc_i_mv = -0.04\n",
                                      10: "image_rejection_db = 43.6\ndc_i_mv = -0.12\n",
                                      1: "image_rejection_db = 43.9\ndc_i_mv = -0.01\n"})
    path = tmp_path / "mismatch.txt"
    assert write_record(path, "mismatch-transistor", "test.", [folder], {"image": 3}) == []
    record = read_record(path)
    assert [run.conditions["sample"] for run in record.runs] == [1, 2, 10]
    assert [run.figures["dc_i_mv"] for run in record.runs] == [-0.01, -0.04, -0.12]
    assert record.runs[1].figures["image_rejection_db"] == 36.2


@pytest.mark.parametrize("text", [None, "", "image: measurement failed: BBIP - BBIN: the bench has not settled\n",
                                  "image_rejection_db = 36.2\ndc_i_mv = nan-ish\n"])
def test_sample_without_figures_fails(tmp_path, text):
    folder = sample_folder(tmp_path, {1: "image_rejection_db = 43.9\n", 2: text})
    path = tmp_path / "mismatch.txt"
    failures = write_record(path, "mismatch-transistor", "test.", [folder], {"image": 2})
    assert any("runs without figures: image typical" in line for line in failures)
    assert any("2 image runs expected, 1 gave" in line for line in failures)
    assert [run.failed for run in read_record(path).runs] == [False, True]


def test_samples_summary_without_run_folders_fails(tmp_path):
    folder = sample_folder(tmp_path, {})
    failures = write_record(tmp_path / "mismatch.txt", "mismatch-transistor", "test.", [folder], {"image": 10})
    assert any("10 image runs expected, 0 gave" in line for line in failures)
