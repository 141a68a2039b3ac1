"""Records of the recorded make targets, written from signoff sim logs and read back."""

import argparse
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from .waveform import MeasurementError

RUN = re.compile(r"^(?P<bench>[a-z][a-z0-9_]*) (?P<corner>[a-z][a-z0-9_]*)(?P<conditions>(?: [a-z][a-z0-9_]*=[^ :,]+)*): (?P<text>.*)$")
SAMPLES = re.compile(r"^(?P<bench>[a-z][a-z0-9_]*) (?P<corner>[a-z][a-z0-9_]*)(?P<conditions>(?: [a-z][a-z0-9_]*=[^ :,]+)*) mismatch: ")
FIGURE = re.compile(r"^(?P<name>[a-z][a-z0-9_]*) = (?P<value>\S+)$")
ROW = re.compile(r"^row (?P<name>[a-z][a-z0-9_]*), (?P<verdict>met|missed)\b")
STATUS = re.compile(r"^(?:FAILED |signoff sim into \S+ exited with \d+, )")
ANALYSIS = re.compile(r"^Total analysis time \(seconds\) = ([0-9.eE+-]+)")
HEADER = "Written by make "
DERIVED = "derived "  # figures computed from the run lines above, added after the record is written


@dataclass
class Run:
    bench: str
    corner: str
    conditions: dict
    figures: dict = None  # None for a run that gave no figures
    text: str = ""

    @property
    def failed(self):
        return self.figures is None

    def label(self):
        conditions = " ".join(f"{name}={value:g}" for name, value in self.conditions.items())
        return f"{self.bench} {self.corner} {conditions}".strip()


@dataclass
class Record:
    header: str
    runs: list = field(default_factory=list)
    folders: list = field(default_factory=list)  # one status line for each signoff sim
    derived: list = field(default_factory=list)

    @property
    def failures(self):
        return [line for line in self.folders if line.startswith("FAILED ")]

    def select(self, bench, **conditions):
        """The runs of one bench whose conditions hold the given values."""
        chosen = []
        for run in self.runs:
            if run.bench != bench:
                continue
            if all(name in run.conditions and abs(run.conditions[name] - value) <= 1e-9 * max(abs(value), 1)
                   for name, value in conditions.items()):
                chosen.append(run)
        return chosen


def parse_number(text, where):
    try:
        return float(text)
    except ValueError as error:
        raise MeasurementError(f"{where}: not a number in {text!r}") from error


def parse_figures(text):
    """'name=value, name=value' as a dict, or None when the text is anything else."""
    figures = {}
    for item in text.split(", "):
        name, sep, value = item.partition("=")
        if not sep or not re.fullmatch(r"[a-z][a-z0-9_]*", name):
            return None
        try:
            figures[name] = float(value)
        except ValueError:
            return None
    return figures or None


def parse_run(line, where):
    match = RUN.match(line)
    if not match:
        return None
    conditions = {}
    for item in match["conditions"].split():
        name, _, value = item.partition("=")
        conditions[name] = parse_number(value, where)
    text = match["text"]
    return Run(match["bench"], match["corner"], conditions, parse_figures(text), text)


def read_record(path):
    """Read a record; any line that is not a header, a run or a folder status fails."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    if not lines or not lines[0].startswith(HEADER):
        raise MeasurementError(f"{path}: first line does not say which make target wrote it")
    record = Record(lines[0])
    for number, line in enumerate(lines[1:], 2):
        where = f"{path}:{number}"
        if not line.strip():
            continue
        if STATUS.match(line):
            record.folders.append(line)
            continue
        if line.startswith(DERIVED):
            record.derived.append(line[len(DERIVED):])
            continue
        run = parse_run(line, where)
        if run is None:
            raise MeasurementError(f"{where}: not a run or status line: {line!r}")
        record.runs.append(run)
    if not record.runs:
        raise MeasurementError(f"{path}: no runs")
    return record


def analysis_seconds(folder):
    """ngspice analysis time of every run under folder; a deck that runs twice prints it twice."""
    total = 0.0
    for log in sorted(Path(folder).glob("spec/*/*/run.log")):
        for line in log.read_text(errors="replace").splitlines():
            match = ANALYSIS.match(line)
            if match:
                total += float(match[1])
    return total


def sample_lines(folder, match):
    """One run line for each mismatch sample, from the figures that its post script printed.

    signoff sim prints only the spread of a bench's figures over the samples, so each
    sample's figures are read from post.log in its run folder.
    """
    conditions = match["conditions"]
    stem = match["corner"] + "".join("_" + item.replace("=", "_") for item in conditions.split()) + "_sample_"
    samples = []
    for run_folder in (Path(folder) / "spec" / match["bench"]).glob(stem + "*"):
        number = run_folder.name[len(stem):]
        if number.isdigit():
            samples.append((int(number), run_folder / "post.log"))

    lines = []
    for number, post in sorted(samples):
        head = f"{match['bench']} {match['corner']}{conditions} sample={number}: "
        try:
            printed = [line for line in post.read_text(errors="replace").splitlines() if line.strip()]
        except OSError as error:
            lines.append(head + f"no figures, {error}")
            continue
        figures = [FIGURE.match(line) for line in printed]
        if not printed or not all(figures) or parse_figures(", ".join(f"{m['name']}={m['value']}" for m in figures)) is None:
            lines.append(head + f"no figures, {post} holds other lines")
            continue
        lines.append(head + ", ".join(f"{m['name']}={m['value']}" for m in figures))
    return lines


def summarise(folder, benches):
    """Run lines of one signoff sim, and its status line (FAILED when it cannot be trusted)."""
    folder = Path(folder)
    log, status_file = folder.with_suffix(".log"), folder.with_suffix(".status")
    try:
        lines = log.read_text(errors="replace").splitlines()
        status_text = status_file.read_text().strip()
    except OSError as error:
        return [], f"FAILED {folder}: {error}"
    if not re.fullmatch(r"\d+", status_text):
        return [], f"FAILED {folder}: exit status {status_text!r} is not a number"
    status = int(status_text)

    runs, missed, other_rows = [], [], []
    for number, line in enumerate(lines, 1):
        samples = SAMPLES.match(line)
        if samples and samples["bench"] in benches:
            runs.extend((text, parse_run(text, f"{log}:{number}")) for text in sample_lines(folder, samples))
            continue
        run = parse_run(line, f"{log}:{number}")
        if run is not None and run.bench in benches:
            runs.append((line, run))
            continue
        if line.startswith("row "):
            row = ROW.match(line)
            if row is None:
                other_rows.append(line)
            elif row["verdict"] == "missed":
                missed.append(row["name"])

    failed = [run.label() for _, run in runs if run.failed]
    seconds = analysis_seconds(folder)
    count = "1 run" if len(runs) == 1 else f"{len(runs)} runs"
    summary = f"signoff sim into {folder} exited with {status}, {count}, ngspice analysis time {seconds:.0f} s"
    if missed:
        summary += ", rows missed at these conditions: " + ", ".join(missed)
    if failed:
        summary = f"FAILED {summary}, runs without figures: " + ", ".join(failed)
    elif other_rows:
        summary = f"FAILED {summary}, row lines not understood: " + " | ".join(other_rows)
    elif status != 0 and not missed:
        summary = f"FAILED {summary}, and no run or row says why; see {log}"
    return [line for line, _ in runs], summary


def write_record(path, target, about, folders, expected):
    """Write the record and return its failure lines, which are empty when every run gave its figures."""
    body, statuses = [], []
    for folder in folders:
        lines, summary = summarise(folder, expected)
        body.extend(lines)
        statuses.append(summary)

    found = {bench: 0 for bench in expected}
    for line in body:
        run = parse_run(line, path)
        if not run.failed:
            found[run.bench] += 1
    for bench, count in expected.items():
        if found[bench] != count:
            statuses.append(f"FAILED {count} {bench} runs expected, {found[bench]} gave their figures")

    text = "\n".join([f"{HEADER}{target}: {about}"] + body + statuses) + "\n"
    Path(path).write_text(text)
    return [line for line in statuses if line.startswith("FAILED ")]


def expectation(text):
    bench, sep, count = text.partition("=")
    if not sep or not count.isdigit():
        raise argparse.ArgumentTypeError(f"expected BENCH=COUNT, got {text!r}")
    return bench, int(count)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.record")
    parser.add_argument("record")
    parser.add_argument("--target", required=True)
    parser.add_argument("--about", required=True)
    parser.add_argument("--runs", type=expectation, action="append", required=True, help="BENCH=COUNT")
    parser.add_argument("folders", nargs="+", help="signoff sim output folders, with FOLDER.log and FOLDER.status beside them")
    args = parser.parse_args(argv)
    failures = write_record(args.record, args.target, args.about, args.folders, dict(args.runs))
    for line in failures:
        print(line, file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
