#!/usr/bin/env python3
import argparse
import math
import re
import sys

import numpy as np

FIGURE_LINE = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*(\S+)\s*$")

# sine peaks of the squarer law points, A
LAW_PEAKS = {"5u": 5e-6, "7u": 7e-6, "10u": 10e-6, "14u": 14e-6, "20u": 20e-6}
SIGNAL_FREQUENCY = 16e6  # Hz, of the input loss figure
EDGE_CHOP_FREQUENCY = 2e6  # Hz, chop clock of the edge figures
NO_POLE = 1e12  # Hz
LINEAR_GAIN = 24  # shortfall copies of the filter's linear floor
MICRO = 1e-6


class FitError(Exception):
    pass


# FIGURES

def read_figures(paths, settings):
    figures = {}
    for path in paths:
        try:
            with open(path, encoding="utf-8", errors="replace") as handle:
                lines = handle.read().splitlines()
        except OSError as error:
            raise FitError(f"cannot read {path}: {error.strerror}") from None
        for line in lines:
            match = FIGURE_LINE.match(line)
            if match:
                figures[match.group(1)] = parse_value(match.group(2), f"{path}: {match.group(1)}")
    for setting in settings:
        name, equals, value = setting.partition("=")
        if not equals or not name.strip():
            raise FitError(f"--set {setting}: expected NAME=VALUE")
        figures[name.strip()] = parse_value(value.strip(), f"--set {name.strip()}")
    return figures


def parse_value(text, where):
    try:
        value = float(text)
    except ValueError:
        raise FitError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise FitError(f"{where}: {text} is not finite")
    return value


def need(figures, name):
    if name not in figures:
        raise FitError(f"figure {name} is missing")
    return figures[name]


# SQUARER LAW
# The loop's gain is taken as 1 + g + s*IB on the square, with an excess Ie from
# moderate inversion. With the rest of the loop ideal the converter settles where
#   IB^2 = (1 + g + s*IB)*Irms^2 + 2*(Ie - Ic)*IB,
# so each converged point (IB = Irms*(1 + err)) gives one linear equation in g, s and
# Ie. Every equation is divided by Irms^2 so that the small points weigh as much as
# the large ones.

def law_points(figures):
    points = []
    compensation = need(figures, "ic_ua") * MICRO
    for label, peak in LAW_PEAKS.items():
        irms = peak / math.sqrt(2)
        for suffix, ic in (("", compensation), ("_ic0", 0.0)):
            error = need(figures, f"law_{label}{suffix}_pct") / 100
            points.append((irms, ic, irms * (1 + error)))
    return points


def fit_law(points):
    rows = np.array([[1.0, ib, 2 * ib / irms**2] for irms, ic, ib in points])
    values = np.array([(ib**2 - irms**2 + 2 * ic * ib) / irms**2 for irms, ic, ib in points])
    scale = rows.max(axis=0)
    solution, _, rank, _ = np.linalg.lstsq(rows / scale, values, rcond=None)
    if rank < 3:
        raise FitError("the law points do not determine gain, slope and excess")
    gain, slope, excess = solution / scale
    return gain, slope, excess


# Mean isq read at a fixed IB gives the same unknowns directly, since a sine of peak
# pk has a mean X^2 of 2*pk^2:
#   isq = (1 + g + s*IB)*pk^2/(4*IB) + Ie

def mean_points(figures):
    points = []
    index = 0
    while f"sq_isq{index}_ua" in figures:
        peak = need(figures, f"sq_pk{index}_ua") * MICRO
        ib = need(figures, f"sq_ib{index}_ua") * MICRO
        if peak <= 0 or ib <= 0:
            raise FitError(f"sq_pk{index}_ua and sq_ib{index}_ua must be positive")
        points.append((peak, ib, figures[f"sq_isq{index}_ua"] * MICRO))
        index += 1
    # Points past a gap in the numbering fail rather than being dropped.
    for name in figures:
        number = re.fullmatch(r"sq_(?:pk|ib|isq)(\d+)_ua", name)
        if number and int(number.group(1)) >= index:
            raise FitError(f"figure sq_isq{index}_ua is missing")
    if index < 3:
        raise FitError(f"{index} mean isq points, at least 3 are needed")
    return points


def fit_means(points):
    rows, values = [], []
    for peak, ib, isq in points:
        square = peak**2 / (4 * ib)
        rows.append([1.0, ib, 1 / square])
        values.append((isq - square) / square)
    rows = np.array(rows)
    scale = rows.max(axis=0)
    solution, _, rank, _ = np.linalg.lstsq(rows / scale, np.array(values), rcond=None)
    if rank < 3:
        raise FitError("the mean isq points do not determine gain, slope and excess")
    gain, slope, excess = solution / scale
    worst = max(abs((1 + gain + slope * ib) * peak**2 / (4 * ib) + excess - isq) / isq
                for peak, ib, isq in points)
    return gain, slope, excess, 100 * worst


def settled_ib(irms, ic, gain, slope, excess):
    linear = slope * irms**2 + 2 * (excess - ic)
    return (linear + math.sqrt(linear**2 + 4 * (1 + gain) * irms**2)) / 2


# PARAMETERS

def fit(figures):
    parameters = {}
    notes = {}

    if "sq_isq0_ua" in figures:
        gain, slope, excess, worst = fit_means(mean_points(figures))
    else:
        points = law_points(figures)
        gain, slope, excess = fit_law(points)
        worst = max(100 * abs(settled_ib(irms, ic, gain, slope, excess) - ib) / irms
                    for irms, ic, ib in points)
    parameters["LAW_GAIN"] = gain
    parameters["LAW_GAIN_SLOPE"] = slope
    parameters["LAW_EXCESS"] = excess
    notes["law_fit_max_pct"] = worst

    tau = need(figures, "tau_us") * MICRO
    if tau <= 0:
        raise FitError(f"tau_us = {tau / MICRO} is not positive")
    parameters["TAU"] = tau

    output_ratio = need(figures, "g_over_if")
    if output_ratio <= 0:
        raise FitError(f"g_over_if = {output_ratio} is not positive")
    parameters["OUTPUT_RATIO"] = output_ratio

    if "ib_over_if" in figures:
        parameters["FEEDBACK_RATIO"] = figures["ib_over_if"]
    if "fold_ratio" in figures:
        parameters["FOLD_RATIO"] = figures["fold_ratio"]
    # The compensation current is read where it flows, in the filter, when it is there.
    if "ic8_na" in figures:
        parameters["IC"] = 8 * figures["ic8_na"] * 1e-9
    else:
        parameters["IC"] = need(figures, "ic_ua") * MICRO

    # With no input the floor holds IF where its shortfall copies cancel Ic/N.
    if "if_floor_na" in figures and "ic8_na" in figures:
        parameters["LINEAR_FLOOR"] = (figures["if_floor_na"] + figures["ic8_na"] / LINEAR_GAIN) * 1e-9

    if "kin_mean" in figures:
        parameters["KIN"] = figures["kin_mean"]
    if "x_mean_ua" in figures:
        parameters["X_MEAN"] = figures["x_mean_ua"] * MICRO
    if "loss_16m_20u_pct" in figures:
        loss = figures["loss_16m_20u_pct"] / 100
        if not loss < 1:
            raise FitError(f"loss_16m_20u_pct = {100 * loss} leaves no signal")
        # A loss at or below zero gives no pole to fit, so the pole is left out.
        parameters["INPUT_POLE"] = (
            SIGNAL_FREQUENCY / math.sqrt((1 - loss) ** -2 - 1) if loss > 0 else NO_POLE)
    if "edge_20u_zero_pct" in figures and "edge_20u_peak_pct" in figures:
        share = (figures["edge_20u_zero_pct"] + figures["edge_20u_peak_pct"]) / 200
        parameters["CHOP_EDGE_TIME"] = -share / (2 * EDGE_CHOP_FREQUENCY)

    for name in ("FEEDBACK_RATIO", "FOLD_RATIO", "KIN", "INPUT_POLE"):
        if name in parameters and parameters[name] <= 0:
            raise FitError(f"{name} = {parameters[name]} is not positive")
    return parameters, notes


def write_include(path, parameters):
    overrides = ", ".join(f".{name}({value:.6e})" for name, value in sorted(parameters.items()))
    text = f"`define KOWTR_MODEL_PARAMETERS {overrides}\n"
    try:
        with open(path, "w", encoding="utf-8") as handle:
            handle.write(text)
    except OSError as error:
        raise FitError(f"cannot write {path}: {error.strerror}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(description="Fit the converter model's parameters to block figures.")
    parser.add_argument("logs", nargs="*", help="block bench output with 'name = value' lines")
    parser.add_argument("--set", action="append", default=[], metavar="NAME=VALUE",
                        help="a figure given directly, after the logs")
    parser.add_argument("--out", required=True, help="include file for the model's testbench")
    args = parser.parse_args(argv)

    try:
        figures = read_figures(args.logs, args.set)
        parameters, notes = fit(figures)
        write_include(args.out, parameters)
    except FitError as error:
        print(f"modelfit: {error}", file=sys.stderr)
        return 1

    for name, value in sorted(parameters.items()):
        print(f"{name} = {value:.6g}")
    for name, value in notes.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
