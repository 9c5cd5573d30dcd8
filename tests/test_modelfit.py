import contextlib
import io
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from toolload import load_tool

TOOL = Path(__file__).resolve().parents[1] / "tools" / "modelfit.py"
CASES = Path(__file__).resolve().parent / "cases" / "model"
BLOCKS = CASES / "blocks.log"
SQMEAN = CASES / "sqmean.log"

FIGURE = re.compile(r"(\w+) = (\S+)")
OVERRIDE = re.compile(r"\.(\w+)\(([^()]+)\)")
MICRO = 1e-6

# squarer law behind cases/model/sqmean.log
GAIN = 0.2
SLOPE = -12000.0  # 1/A
EXCESS = 0.15e-6  # A
PEAKS_UA = (5.0, 5.0, 10.0, 10.0, 20.0, 20.0)
BIASES_UA = tuple(peak * ratio for peak, ratio in zip(PEAKS_UA, [1 / math.sqrt(2), 0.6 * math.sqrt(2)] * 3))


modelfit = load_tool(TOOL)


# HELPERS

def call(*args):
    stdout, stderr = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(stdout), contextlib.redirect_stderr(stderr):
        try:
            code = modelfit.main([str(arg) for arg in args])
        except SystemExit as exit:
            code = exit.code
    return code, stdout.getvalue(), stderr.getvalue()


def parse(text):
    figures = {}
    for line in text.splitlines():
        match = FIGURE.fullmatch(line)
        assert match, f"unparsed output line: {line!r}"
        figures[match.group(1)] = float(match.group(2))
    return figures


def arguments(include, logs, settings):
    return [*logs, "--out", include, *[word for setting in settings for word in ("--set", setting)]]


def fit(tmp_path, *logs, settings=()):
    include = tmp_path / "fit.svh"
    code, stdout, stderr = call(*arguments(include, logs, settings))
    assert code == 0, stderr
    assert stderr == ""
    return parse(stdout), include


def fails(tmp_path, *logs, settings=()):
    include = tmp_path / "fit.svh"
    code, stdout, stderr = call(*arguments(include, logs, settings))
    assert code == 1, f"expected exit code 1, got {code} with {stdout!r}"
    assert stdout == ""
    assert stderr.startswith("modelfit: ") and stderr.count("\n") == 1, stderr
    assert not include.exists()
    return stderr


def edited(tmp_path, source, drop=(), replace=None):
    lines = []
    for line in source.read_text().splitlines():
        name = line.split(" = ")[0]
        if name in drop:
            continue
        if replace and name in replace:
            line = f"{name} = {replace[name]}"
        lines.append(line)
    path = tmp_path / source.name
    path.write_text("\n".join(lines) + "\n")
    return path


def mean_isq(peak, bias, gain=GAIN, slope=SLOPE, excess=EXCESS):
    return (1 + gain + slope * bias) * peak**2 / (4 * bias) + excess


def mean_log(tmp_path, points, name="sqmean.log"):
    lines = []
    for index, (peak_ua, bias_ua, isq_ua) in enumerate(points):
        lines += [f"sq_pk{index}_ua = {peak_ua:.12e}", f"sq_ib{index}_ua = {bias_ua:.12e}",
                  f"sq_isq{index}_ua = {isq_ua:.12e}"]
    path = tmp_path / name
    path.write_text("\n".join(lines) + "\n")
    return path


def law_points(gain=GAIN, slope=SLOPE, excess=EXCESS):
    return [(peak, bias, mean_isq(peak * MICRO, bias * MICRO, gain, slope, excess) / MICRO)
            for peak, bias in zip(PEAKS_UA, BIASES_UA)]


# MEAN ISQ POINTS

def test_case_logs(tmp_path):
    figures, _ = fit(tmp_path, BLOCKS, SQMEAN)
    assert figures["LAW_GAIN"] == pytest.approx(GAIN, abs=1e-4)
    assert figures["LAW_GAIN_SLOPE"] == pytest.approx(SLOPE, rel=1e-4)
    assert figures["LAW_EXCESS"] == pytest.approx(EXCESS, rel=1e-4)
    assert figures["law_fit_max_pct"] < 1e-3


@pytest.mark.parametrize("gain, slope, excess", [
    (0.2, -12000.0, 0.15e-6),
    (-0.1, 8000.0, -0.2e-6),
    (0.0, 0.0, 0.0),
    (0.05, 0.0, 0.4e-6),
])
def test_known_law(tmp_path, gain, slope, excess):
    log = mean_log(tmp_path, law_points(gain, slope, excess))
    figures, _ = fit(tmp_path, BLOCKS, log)
    assert figures["LAW_GAIN"] == pytest.approx(gain, abs=1e-6)
    assert figures["LAW_GAIN_SLOPE"] == pytest.approx(slope, abs=1e-3)
    assert figures["LAW_EXCESS"] == pytest.approx(excess, abs=1e-13)
    assert figures["law_fit_max_pct"] < 1e-6


def test_point_order(tmp_path):
    forward, _ = fit(tmp_path, BLOCKS, mean_log(tmp_path, law_points()))
    backward, _ = fit(tmp_path, BLOCKS, mean_log(tmp_path, law_points()[::-1], "reversed.log"))
    assert backward == forward


def worst_residual(points):
    # Solved through the pseudo-inverse, independently of the tool's scaled solve.
    peaks, biases, isqs = (np.array(column) * MICRO for column in zip(*points))
    squares = peaks**2 / (4 * biases)
    rows = np.column_stack([np.ones(len(points)), biases, 1 / squares])
    gain, slope, excess = np.linalg.pinv(rows) @ ((isqs - squares) / squares)
    predicted = (1 + gain + slope * biases) * squares + excess
    return 100 * np.max(np.abs(predicted - isqs) / isqs)


@pytest.mark.parametrize("first, last", [(0.02, -0.01), (-0.01, 0.02)])
def test_worst_point(tmp_path, first, last):
    points = law_points()
    points[0] = (*points[0][:2], points[0][2] * (1 + first))
    points[5] = (*points[5][:2], points[5][2] * (1 + last))
    figures, _ = fit(tmp_path, BLOCKS, mean_log(tmp_path, points))
    expected = worst_residual(points)
    assert expected > 0.5
    assert figures["law_fit_max_pct"] == pytest.approx(expected, rel=1e-3)


# LAW POINTS OF THE CONVERTER
# Without mean isq figures the fit takes settled IB at five peaks, with and without Ic.

def settled_error_pct(peak, compensation, gain=GAIN, slope=SLOPE, excess=EXCESS):
    irms = peak / math.sqrt(2)
    linear = slope * irms**2 + 2 * (excess - compensation)
    bias = (linear + math.sqrt(linear**2 + 4 * (1 + gain) * irms**2)) / 2
    return 100 * (bias / irms - 1)


def law_settings(compensation=0.4e-6, **law):
    settings = [f"ic_ua={compensation / MICRO}"]
    for label, peak in modelfit.LAW_PEAKS.items():
        settings.append(f"law_{label}_pct={settled_error_pct(peak, compensation, **law):.12e}")
        settings.append(f"law_{label}_ic0_pct={settled_error_pct(peak, 0.0, **law):.12e}")
    return settings


def test_law_points(tmp_path):
    blocks = edited(tmp_path, BLOCKS, drop={"ic8_na"})
    figures, _ = fit(tmp_path, blocks, settings=law_settings())
    assert figures["LAW_GAIN"] == pytest.approx(GAIN, abs=1e-6)
    assert figures["LAW_GAIN_SLOPE"] == pytest.approx(SLOPE, abs=1e-3)
    assert figures["LAW_EXCESS"] == pytest.approx(EXCESS, abs=1e-13)
    assert figures["IC"] == pytest.approx(0.4e-6, rel=1e-6)
    assert figures["law_fit_max_pct"] < 1e-6


def test_law_point_missing(tmp_path):
    settings = [setting for setting in law_settings() if not setting.startswith("law_14u_ic0_pct")]
    assert "figure law_14u_ic0_pct is missing" in fails(tmp_path, BLOCKS, settings=settings)


# BLOCK FIGURES

def test_block_figures(tmp_path):
    figures, _ = fit(tmp_path, BLOCKS, SQMEAN)
    assert figures["TAU"] == pytest.approx(7.25e-6, rel=1e-6)
    assert figures["OUTPUT_RATIO"] == pytest.approx(15.5, rel=1e-6)
    assert figures["FEEDBACK_RATIO"] == pytest.approx(16.25, rel=1e-6)
    assert figures["FOLD_RATIO"] == pytest.approx(0.995, rel=1e-6)
    assert figures["IC"] == pytest.approx(8 * 50e-9, rel=1e-6)
    assert figures["KIN"] == pytest.approx(1.98, rel=1e-6)
    assert figures["X_MEAN"] == pytest.approx(-0.25e-6, rel=1e-6)
    assert figures["INPUT_POLE"] == pytest.approx(160e6, rel=1e-5)
    assert "LINEAR_FLOOR" not in figures and "CHOP_EDGE_TIME" not in figures


@pytest.mark.parametrize("pole", [16e6, 160e6, 1.6e9])
def test_input_pole(tmp_path, pole):
    loss = 1 - 1 / math.sqrt(1 + (16e6 / pole) ** 2)
    figures, _ = fit(tmp_path, BLOCKS, SQMEAN, settings=[f"loss_16m_20u_pct={100 * loss:.12e}"])
    assert figures["INPUT_POLE"] == pytest.approx(pole, rel=1e-5)


def test_input_pole_at_16mhz(tmp_path):
    figures, _ = fit(tmp_path, BLOCKS, SQMEAN, settings=["loss_16m_20u_pct=29.28932188"])
    assert figures["INPUT_POLE"] == pytest.approx(16e6, rel=1e-6)


@pytest.mark.parametrize("loss", ["0", "-0.3"])
def test_input_without_loss(tmp_path, loss):
    figures, _ = fit(tmp_path, BLOCKS, SQMEAN, settings=[f"loss_16m_20u_pct={loss}"])
    assert figures["INPUT_POLE"] == modelfit.NO_POLE


@pytest.mark.parametrize("loss", ["100", "130"])
def test_input_lost(tmp_path, loss):
    assert "leaves no signal" in fails(tmp_path, BLOCKS, SQMEAN, settings=[f"loss_16m_20u_pct={loss}"])


def test_compensation_without_filter_figure(tmp_path):
    blocks = edited(tmp_path, BLOCKS, drop={"ic8_na"})
    figures, _ = fit(tmp_path, blocks, SQMEAN, settings=["ic_ua=0.35"])
    assert figures["IC"] == pytest.approx(0.35e-6, rel=1e-6)
    assert "LINEAR_FLOOR" not in figures


def test_linear_floor(tmp_path):
    figures, _ = fit(tmp_path, BLOCKS, SQMEAN, settings=["if_floor_na=3"])
    assert figures["LINEAR_FLOOR"] == pytest.approx((3 + 50 / 24) * 1e-9, rel=1e-6)


@pytest.mark.parametrize("zero, peak", [(-0.4, -0.6), (-0.6, -0.4)])
def test_chop_edge_time(tmp_path, zero, peak):
    settings = [f"edge_20u_zero_pct={zero}", f"edge_20u_peak_pct={peak}"]
    figures, _ = fit(tmp_path, BLOCKS, SQMEAN, settings=settings)
    assert figures["CHOP_EDGE_TIME"] == pytest.approx(0.005 / (2 * 2e6), rel=1e-6)


def test_settings_after_logs(tmp_path):
    figures, _ = fit(tmp_path, BLOCKS, SQMEAN, settings=["tau_us=3.5"])
    assert figures["TAU"] == pytest.approx(3.5e-6, rel=1e-6)


# INCLUDE FILE

def test_include_file(tmp_path):
    figures, include = fit(tmp_path, BLOCKS, SQMEAN)
    text = include.read_text()
    assert text.count("\n") == 1
    assert text.startswith("`define KOWTR_MODEL_PARAMETERS .")
    overrides = {name: float(value) for name, value in OVERRIDE.findall(text)}
    parameters = {name: value for name, value in figures.items() if name.isupper()}
    assert sorted(overrides) == sorted(parameters)
    assert len(OVERRIDE.findall(text)) == len(text.split(", "))
    for name, value in parameters.items():
        assert overrides[name] == pytest.approx(value, rel=1e-5), name


def test_include_unwritable(tmp_path):
    code, stdout, stderr = call(BLOCKS, SQMEAN, "--out", tmp_path / "none" / "fit.svh")
    assert code == 1 and stdout == ""
    assert stderr.startswith("modelfit: cannot write")


# BAD INPUT

@pytest.mark.parametrize("name", ["tau_us", "g_over_if", "sq_isq0_ua"])
def test_missing_figure(tmp_path, name):
    blocks = edited(tmp_path, BLOCKS, drop={name})
    sqmean = edited(tmp_path, SQMEAN, drop={name})
    if name == "sq_isq0_ua":
        # Without the first mean point the fit falls back on the law figures.
        assert "figure ic_ua is missing" in fails(tmp_path, blocks, sqmean)
    else:
        assert f"figure {name} is missing" in fails(tmp_path, blocks, sqmean)


@pytest.mark.parametrize("value, words", [
    ("7.25x", "'7.25x' is not a number"),
    ("nan", "nan is not finite"),
    ("-inf", "-inf is not finite"),
    ("7,25", "'7,25' is not a number"),
])
def test_garbled_figure(tmp_path, value, words):
    blocks = edited(tmp_path, BLOCKS, replace={"tau_us": value})
    message = fails(tmp_path, blocks, SQMEAN)
    assert "blocks.log: tau_us" in message and words in message


@pytest.mark.parametrize("setting, words", [
    ("tau_us=abc", "--set tau_us: 'abc' is not a number"),
    ("tau_us", "expected NAME=VALUE"),
    ("=3", "expected NAME=VALUE"),
])
def test_garbled_setting(tmp_path, setting, words):
    assert words in fails(tmp_path, BLOCKS, SQMEAN, settings=[setting])


@pytest.mark.parametrize("setting, words", [
    ("g_over_if=0", "g_over_if = 0.0 is not positive"),
    ("g_over_if=-15.5", "g_over_if = -15.5 is not positive"),
    ("tau_us=0", "tau_us = 0.0 is not positive"),
    ("tau_us=-7.25", "tau_us = -7.25 is not positive"),
    ("ib_over_if=-16", "FEEDBACK_RATIO = -16.0 is not positive"),
    ("fold_ratio=0", "FOLD_RATIO = 0.0 is not positive"),
    ("kin_mean=-2", "KIN = -2.0 is not positive"),
    ("sq_ib2_ua=0", "sq_pk2_ua and sq_ib2_ua must be positive"),
    ("sq_pk4_ua=-20", "sq_pk4_ua and sq_ib4_ua must be positive"),
])
def test_not_positive(tmp_path, setting, words):
    assert words in fails(tmp_path, BLOCKS, SQMEAN, settings=[setting])


@pytest.mark.parametrize("count", [1, 2])
def test_too_few_mean_points(tmp_path, count):
    log = mean_log(tmp_path, law_points()[:count])
    assert f"{count} mean isq points, at least 3 are needed" in fails(tmp_path, BLOCKS, log)


@pytest.mark.parametrize("drop, missing", [
    ({"sq_isq3_ua"}, "sq_isq3_ua"),
    ({"sq_pk3_ua", "sq_ib3_ua", "sq_isq3_ua"}, "sq_isq3_ua"),
    ({"sq_isq1_ua", "sq_pk1_ua"}, "sq_isq1_ua"),
])
def test_gap_in_mean_points(tmp_path, drop, missing):
    assert f"figure {missing} is missing" in fails(tmp_path, BLOCKS, edited(tmp_path, SQMEAN, drop=drop))


def test_incomplete_mean_point(tmp_path):
    sqmean = edited(tmp_path, SQMEAN, drop={"sq_ib4_ua"})
    assert "figure sq_ib4_ua is missing" in fails(tmp_path, BLOCKS, sqmean)


def test_missing_log(tmp_path):
    message = fails(tmp_path, BLOCKS, tmp_path / "absent.log")
    assert "cannot read" in message and "absent.log" in message


def test_process_exit_code(tmp_path):
    result = subprocess.run([sys.executable, str(TOOL), str(BLOCKS), "--out", str(tmp_path / "fit.svh")],
                            capture_output=True, text=True, timeout=60,
                            env=dict(os.environ, OPENBLAS_NUM_THREADS="1"))
    assert result.returncode == 1
    assert result.stdout == ""
    assert result.stderr == "modelfit: figure ic_ua is missing\n"
