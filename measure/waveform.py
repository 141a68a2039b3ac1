"""Reading ngspice wrdata files and bench parameter files."""

import math
import sys

import numpy as np


class MeasurementError(Exception):
    """A waveform or parameter file that cannot give a trustworthy figure."""


def read_params(path):
    """Read 'name = value' lines written by a deck's echo commands."""
    params = {}
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    for number, line in enumerate(lines, 1):
        if not line.strip():
            continue
        name, sep, value = line.partition("=")
        if not sep:
            raise MeasurementError(f"{path}:{number}: no '=' in {line!r}")
        try:
            params[name.strip()] = float(value)
        except ValueError as error:
            raise MeasurementError(f"{path}:{number}: not a number in {line!r}") from error
    return params


class Waveform:
    """Columns of one wrdata file on a single time scale."""

    def __init__(self, time, columns, source="waveform"):
        self.time = np.asarray(time, dtype=float)
        self.columns = {name: np.asarray(values, dtype=float) for name, values in columns.items()}
        self.source = source
        if self.time.size < 2:
            raise MeasurementError(f"{source}: fewer than two samples")
        if np.any(np.diff(self.time) <= 0):
            raise MeasurementError(f"{source}: time is not increasing")
        for name, values in self.columns.items():
            if values.shape != self.time.shape:
                raise MeasurementError(f"{source}: column {name} has {values.size} samples, time has {self.time.size}")
            if not np.all(np.isfinite(values)):
                raise MeasurementError(f"{source}: column {name} holds a value that is not finite")

    def __getitem__(self, name):
        key = name.lower()
        if key not in self.columns:
            raise MeasurementError(f"{self.source}: no column {name} (have {', '.join(sorted(self.columns))})")
        return self.columns[key]


def read_wrdata(path):
    """Read a wrdata file written with wr_singlescale and wr_vecnames set."""
    try:
        text = open(path).read()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    lines = [line for line in text.splitlines() if line.strip()]
    if not lines:
        raise MeasurementError(f"{path}: empty")
    names = [name.lower() for name in lines[0].split()]
    if not names or names[0] != "time":
        raise MeasurementError(f"{path}: first line is not a header that starts with 'time'")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasurementError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise MeasurementError(f"{path}:{number}: not a number in {line!r}") from error
    if not rows:
        raise MeasurementError(f"{path}: header only, no samples")
    data = np.array(rows)
    columns = {name: data[:, index] for index, name in enumerate(names) if index > 0}
    return Waveform(data[:, 0], columns, source=str(path))


def db(ratio):
    if ratio <= 0:
        raise MeasurementError(f"cannot take dB of {ratio}")
    return 20 * math.log10(ratio)


def print_figures(bench, measure):
    """Print the figures of measure() as 'name = number', or the failure; returns the exit status."""
    try:
        figures = measure()
    except MeasurementError as error:
        print(f"{bench}: measurement failed: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0
