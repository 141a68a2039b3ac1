"""Print a bench's figures as 'name = number' from the files its deck wrote."""

import argparse
import os
import sys
from pathlib import Path

from . import conversion, desense, phases, s11
from .waveform import MeasurementError, print_figures, read_params, read_wrdata


def run(bench, folder):
    folder = Path(folder)
    params = read_params(folder / "params.txt")
    if bench == "conversion":
        return conversion.measure(read_wrdata(folder / "upper.txt"), read_wrdata(folder / "lower.txt"), params)
    if bench == "s11":
        runs = {name: read_wrdata(folder / f"{name}.txt") for name in ("phase0", "phase90")}
        return s11.measure(runs, params)
    if bench == "desense":
        return desense.measure(read_wrdata(folder / "clean.txt"), read_wrdata(folder / "blocked.txt"), params)
    if bench == "core":
        return conversion.core(read_wrdata(folder / "upper.txt"), params)
    if bench == "lo":
        return phases.measure(read_wrdata(folder / "lo.txt"), params)
    raise MeasurementError(f"unknown bench {bench}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure")
    parser.add_argument("bench", choices=["conversion", "core", "s11", "desense", "lo"])
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args(argv)
    if not args.folder:
        parser.error("no run folder given and SIGNOFF_DIR is not set")
    return print_figures(args.bench, lambda: run(args.bench, args.folder))


if __name__ == "__main__":
    sys.exit(main())
