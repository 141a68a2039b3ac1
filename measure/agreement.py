"""Conversion gain of the model against the whole macro on transistors, in each range."""

import argparse
import sys

from . import fit
from .conversion import sideband
from .waveform import MeasurementError, print_figures, read_params, read_wrdata

IF_OFFSET = 10e6
PAV_DBM = -40


def transistor_gains(folder, setting):
    """Tuning code and the gain of each sideband of the whole macro at the range's LO."""
    fit.run_deck(fit.BENCHES / "macro.sp", folder, setting)
    params = read_params(folder / "params.txt")
    code = fit.deck_code(params, "macro.sp")
    upper = sideband(read_wrdata(folder / "upper.txt"), params, +1)["gain_i_db"]
    lower = sideband(read_wrdata(folder / "lower.txt"), params, -1)["gain_i_db"]
    return code, upper, lower


def model_gain(params_path, folder, setting, tune_code, side):
    """Gain of the model from its equations and the fitted block parameters."""
    from .model import run_model
    result = run_model(params_path, setting["high_range"], setting["f_lo"], setting["f_lo"] + side * IF_OFFSET,
                       pav_dbm=PAV_DBM, workdir=folder, tune_code=tune_code)
    return result["gain_db"]


def worst_error(gains):
    """Largest magnitude of model minus transistor over the ranges."""
    if not gains:
        raise MeasurementError("no range was compared")
    return max(abs(model - transistor) for model, transistor in gains.values())


def agreement(folder):
    _, _, fitted = fit.fit(folder)
    params_path = folder / "helder_params.txt"
    upper_gains, lower_gains, figures = {}, {}, {}
    for name, setting in fit.RANGES.items():
        # The model takes the code that the macro deck applied.
        code, transistor, transistor_lower = transistor_gains(folder / f"macro_{name}", setting)
        model = model_gain(params_path, folder / "model", setting, code, +1)
        model_lower = model_gain(params_path, folder / "model", setting, code, -1)
        upper_gains[name] = (model, transistor)
        lower_gains[name] = (model_lower, transistor_lower)
        figures[f"{name}_tune_code"] = code
        figures[f"{name}_model_db"] = model
        figures[f"{name}_transistor_db"] = transistor
        figures[f"{name}_difference_db"] = model - transistor
        figures[f"{name}_model_lower_db"] = model_lower
        figures[f"{name}_transistor_lower_db"] = transistor_lower
        figures[f"{name}_difference_lower_db"] = model_lower - transistor_lower
    figures.update({name: value for name, value in fitted.items() if "_edge_" in name or "_r_drive_" in name})
    figures["gain_error_db"] = worst_error(upper_gains)
    figures["gain_error_lower_db"] = worst_error(lower_gains)
    return figures


def main(argv=None):
    argparse.ArgumentParser(prog="python3 -m measure.agreement").parse_args(argv)
    return print_figures("model", lambda: agreement(fit.environment()))


if __name__ == "__main__":
    sys.exit(main())
