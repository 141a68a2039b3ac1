import argparse
import sys

from .model import TOP_CODE, run_model
from .model_sweeps import bandpass, fit_compression, linearity, port_sweep, wake_up
from .waveform import MeasurementError


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.model_command")
    commands = parser.add_subparsers(dest="command", required=True)

    single = commands.add_parser("run", help="one tone through the bench port")
    single.add_argument("--params", required=True)
    single.add_argument("--high-range", type=int, choices=(0, 1), required=True)
    single.add_argument("--f-lo", type=float, required=True)
    single.add_argument("--f-tone", type=float, required=True)
    single.add_argument("--pav-dbm", type=float, default=-40)
    single.add_argument("--blocker-dbm", type=float)
    single.add_argument("--f-blocker", type=float)
    single.add_argument("--l1", type=float, default=20e-9)
    single.add_argument("--k", type=float, default=0.98)
    single.add_argument("--en", type=int, choices=(0, 1), default=1)
    single.add_argument("--clock", type=int, choices=(0, 1), default=1)
    single.add_argument("--tune-code", type=int, choices=range(TOP_CODE + 1),
                        help="tuning pins, by default the benches' code at f_lo")

    for name in ("bandpass", "port", "wake-up", "linearity", "fit-compression"):
        commands.add_parser(name).add_argument("--params", required=True)

    args = parser.parse_args(argv)

    try:
        if args.command == "run":
            figures = run_model(args.params, args.high_range, args.f_lo, args.f_tone, args.pav_dbm,
                                args.blocker_dbm, args.f_blocker, args.l1, args.k, args.en, args.clock,
                                tune_code=args.tune_code)
            for warning in figures.pop("warnings"):
                print(warning, file=sys.stderr)
            for name, value in figures.items():
                if isinstance(value, complex):
                    print(f"{name}_re = {value.real:.6g}")
                    print(f"{name}_im = {value.imag:.6g}")
                else:
                    print(f"{name} = {value:.6g}")
            return 0
        if args.command == "fit-compression":
            compression_v, history = fit_compression(args.params)
            for trial, loss in history:
                print(f"trial compression_v = {trial:.4g} V gives {loss:.4f} dB at -5 dBm")
            print(f"compression_v = {compression_v:.3g}")
            return 0
        if args.command == "bandpass":
            record, _ = bandpass(args.params)
        elif args.command == "port":
            record = port_sweep(args.params)
        elif args.command == "wake-up":
            record, _ = wake_up(args.params)
        else:
            record = linearity(args.params)
    except MeasurementError as error:
        print(f"model {args.command}: {error}", file=sys.stderr)
        return 1
    sys.stdout.write(record.text())
    if record.failures:
        print(f"model {args.command}: {record.failures} points failed", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
