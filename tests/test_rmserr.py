import contextlib
import io
import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from toolload import load_tool

TOOL = Path(__file__).resolve().parents[1] / "tools" / "rmserr.py"
CASES = Path(__file__).resolve().parent / "cases"

PERIOD = 62.5e-9
PEAK = 20e-6
EDGE = 1e-4 * PERIOD
FIGURE = re.compile(r"(\w+) = (\S+)")
SINE = ["--in", "i(viin)", "--out", "i(viout)", "--period", 1e-6]  # for cases/wrdata_sine.txt


rmserr = load_tool(TOOL)


# HELPERS

def parse(text):
    figures = {}
    for line in text.splitlines():
        match = FIGURE.fullmatch(line)
        assert match, f"unparsed output line: {line!r}"
        figures[match.group(1)] = float(match.group(2))
    return figures


def call(*args):
    stdout, stderr = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(stdout), contextlib.redirect_stderr(stderr):
        try:
            code = rmserr.main([str(arg) for arg in args])
        except SystemExit as exit:
            code = exit.code
    return code, stdout.getvalue(), stderr.getvalue()


def run(*args):
    code, stdout, stderr = call(*args)
    assert code == 0, stderr
    return parse(stdout)


def fails(*args):
    code, stdout, stderr = call(*args)
    assert code != 0, f"expected a failure, got {stdout!r}"
    assert stdout == ""
    assert stderr.startswith("rmserr") and stderr.count("\n") == 1, stderr
    return stderr


def run_process(*args):
    return subprocess.run(
        [sys.executable, str(TOOL), *[str(arg) for arg in args]],
        capture_output=True, text=True, timeout=60,
    )


def grid(stop, count, marks=(), seed=7):
    rng = np.random.default_rng(seed)
    time = np.concatenate(([0.0], np.cumsum(rng.uniform(0.2, 1.8, count))))
    time *= stop / time[-1]
    marks = np.asarray(marks, dtype=float)
    time = np.union1d(time, marks[(marks > 0) & (marks < stop)])
    keep = np.concatenate(([True], np.diff(time) > 1e-9 * stop / count))
    return time[keep]


def write(path, time, columns):
    data = np.column_stack([time, *columns.values()])
    np.savetxt(path, data, fmt="%.17e", header=" ".join(["time", *columns]), comments="")
    return path


def corners(time, points):
    points = np.asarray(points)
    return np.interp(time, points[:, 0], points[:, 1])


# KNOWN SIGNALS

CYCLES = 12
END = 11.5 * PERIOD
SPAN = 10.2 * PERIOD


def sine(time):
    return PEAK * np.sin(2 * np.pi * time / PERIOD + 0.3)


def sine_dc(time):
    return 10e-6 + sine(time)


def square_points():
    points = []
    for index in range(-1, 2 * CYCLES + 2):
        middle = index * PERIOD / 2
        level = PEAK if index % 2 == 0 else -PEAK
        points += [(middle - EDGE / 2, -level), (middle + EDGE / 2, level)]
    return points


def pulse_points():
    points = []
    for index in range(-1, CYCLES + 1):
        start = index * PERIOD
        points += [(start, 0.0), (start + EDGE, PEAK), (start + PERIOD / 9, PEAK), (start + PERIOD / 9 + EDGE, 0.0)]
    return points


# The square and pulse edges last EDGE, which lowers their RMS slightly.
SIGNALS = {
    "sine": (sine, PEAK / math.sqrt(2), []),
    "sine_dc": (sine_dc, math.sqrt(10e-6**2 + PEAK**2 / 2), []),
    "square": (lambda time: corners(time, square_points()), PEAK * math.sqrt(1 - 4 / 3 * EDGE / PERIOD),
               [point[0] for point in square_points()]),
    "pulse": (lambda time: corners(time, pulse_points()), PEAK * math.sqrt(1 / 9 - EDGE / (3 * PERIOD)),
              [point[0] for point in pulse_points()]),
}


def converter_file(tmp_path, name, gain=1.0):
    function, exact, marks = SIGNALS[name]
    time = grid(CYCLES * PERIOD, CYCLES * 400, marks)
    output = gain * exact * (1 + 0.02 * np.sin(2 * np.pi * time / PERIOD + 1.1))
    return write(tmp_path / "out.txt", time, {"i(viin)": function(time), "i(viout)": output}), exact


def error_of(path, source="i(viin)", output="i(viout)"):
    return run("error", path, "--in", source, "--out", output, "--period", PERIOD, "--end", END, "--span", SPAN)


# ERROR

@pytest.mark.parametrize("name", SIGNALS)
@pytest.mark.parametrize("gain, expected", [(1.0, 0.0), (1.01, 1.0)])
def test_error_known_rms(tmp_path, name, gain, expected):
    path, exact = converter_file(tmp_path, name, gain)
    figures = error_of(path)
    assert figures["err_pct"] == pytest.approx(expected, abs=0.05)
    assert figures["rms_in_ua"] == pytest.approx(exact * 1e6, rel=5e-4)
    assert figures["mean_out_ua"] == pytest.approx(gain * exact * 1e6, rel=5e-4)


@pytest.mark.parametrize("gain, expected", [(2.0, 100.0), (0.5, -50.0)])
def test_error_factor_two(tmp_path, gain, expected):
    path, _ = converter_file(tmp_path, "sine", gain)
    err = error_of(path)["err_pct"]
    assert abs(err) > 10
    assert err == pytest.approx(expected, abs=0.1)


def test_error_swapped_columns(tmp_path):
    path, _ = converter_file(tmp_path, "sine")
    err = error_of(path, source="i(viout)", output="i(viin)")["err_pct"]
    assert abs(err) > 10
    assert err == pytest.approx(-100.0, abs=0.1)


def test_error_negative_output_is_reported(tmp_path):
    path, _ = converter_file(tmp_path, "sine", -1.0)
    err = error_of(path)["err_pct"]
    assert abs(err) > 10
    assert err == pytest.approx(-200.0, abs=0.1)


# SOURCE AGAINST PIN

def pin_file(tmp_path, source_gain=1.0):
    time = grid(CYCLES * PERIOD, CYCLES * 400)
    source = sine(time)
    exact = PEAK / math.sqrt(2)
    output = exact * (1 + 0.02 * np.sin(2 * np.pi * time / PERIOD + 1.1))
    # kickback spikes, a DC drawn by the source resistance, and a step-to-step alternation
    spikes = np.where(np.abs(np.sin(2 * np.pi * time / (PERIOD / 4))) > 0.999, 40e-6, 0.0)
    alternation = 1.7e-6 * (-1.0) ** np.arange(time.size)
    pin = source - 0.7e-6 + spikes + alternation
    columns = {"i(vms)": source_gain * source, "i(vmi)": pin, "i(vmo)": output}
    return write(tmp_path / "pin.txt", time, columns), exact


def error_with_pin(path):
    return run("error", path, "--in", "i(vms)", "--pin", "i(vmi)", "--out", "i(vmo)",
               "--period", PERIOD, "--end", END, "--span", SPAN)


def test_error_ignores_spiky_pin(tmp_path):
    path, exact = pin_file(tmp_path)
    figures = error_with_pin(path)
    assert figures["err_pct"] == pytest.approx(0.0, abs=0.05)
    assert figures["rms_in_ua"] == pytest.approx(exact * 1e6, rel=5e-4)
    assert figures["pin_rms_ua"] > 1.05 * figures["rms_in_ua"]
    without = error_of(path, source="i(vms)", output="i(vmo)")
    assert without["err_pct"] == figures["err_pct"]


def test_error_follows_source_amplitude(tmp_path):
    path, _ = pin_file(tmp_path, source_gain=1.1)
    err = error_with_pin(path)["err_pct"]
    assert err == pytest.approx(100 * (1 / 1.1 - 1), abs=0.05)


def test_error_pin_same_as_source(tmp_path):
    path, _ = pin_file(tmp_path)
    stderr = fails("error", path, "--in", "i(vms)", "--pin", "i(vms)", "--out", "i(vmo)",
                   "--period", PERIOD, "--end", END, "--span", SPAN)
    assert "different columns" in stderr


def test_error_missing_pin_column(tmp_path):
    path, _ = pin_file(tmp_path)
    stderr = fails("error", path, "--in", "i(vms)", "--pin", "i(vpin)", "--out", "i(vmo)",
                   "--period", PERIOD, "--end", END, "--span", SPAN)
    assert "i(vpin)" in stderr


def test_error_ngspice_wrdata():
    figures = run("error", CASES / "wrdata_sine.txt", *SINE, "--end", 3e-6, "--span", 2e-6)
    assert figures["rms_in_ua"] == pytest.approx(1e3 / math.sqrt(2), rel=1e-4)
    assert figures["mean_out_ua"] == pytest.approx(500, rel=1e-6)
    assert figures["err_pct"] == pytest.approx(100 * (500 / (1e3 / math.sqrt(2)) - 1), abs=0.01)


def test_prefix():
    figures = run("error", CASES / "wrdata_sine.txt", *SINE, "--end", 3e-6, "--span", 2e-6, "--prefix", "rms16")
    assert set(figures) == {"rms16_err_pct", "rms16_mean_out_ua", "rms16_rms_in_ua"}


# WINDOW RULE

def test_window_common_multiple():
    assert rmserr.window_length([62.5e-9, 1.5e-6], 4e-6) == pytest.approx(3e-6, rel=1e-12)
    assert rmserr.window_length([1.5e-6, 62.5e-9], 4e-6) == pytest.approx(3e-6, rel=1e-12)
    assert rmserr.window_length([62.5e-9], 4e-6) == pytest.approx(4e-6, rel=1e-12)
    assert rmserr.window_length([1e-6, 1.5e-6], 2.9999999e-6) == pytest.approx(3e-6, rel=1e-12)


def test_window_picks_slow_period(tmp_path):
    slow = 1.5e-6
    time = grid(5e-6, 8000)
    value = PEAK * np.sin(2 * np.pi * time / PERIOD)
    output = PEAK / math.sqrt(2) * (1 + 0.2 * np.sin(2 * np.pi * time / slow - 3.875))
    path = write(tmp_path / "out.txt", time, {"i(viin)": value, "i(viout)": output})
    common = ["error", path, "--in", "i(viin)", "--out", "i(viout)", "--end", 4.8e-6, "--span", 4e-6]
    assert run(*common, "--period", PERIOD, "--period", slow)["err_pct"] == pytest.approx(0, abs=0.05)
    assert abs(run(*common, "--period", PERIOD)["err_pct"]) > 1


def test_window_no_common_multiple():
    message = fails("error", CASES / "wrdata_sine.txt", "--in", "i(viin)", "--out", "i(viout)",
                    "--period", 1e-6, 1.5e-6, "--end", 3e-6, "--span", 2.9e-6)
    assert "no whole multiple" in message


def test_window_shorter_than_period():
    message = fails("error", CASES / "wrdata_sine.txt", *SINE, "--end", 3e-6, "--span", 0.5e-6)
    assert "shorter than the period" in message


# RIPPLE, SETTLE, RATIO

def test_ripple_triangle(tmp_path):
    low, high = 18e-6, 22e-6
    points = [(index * PERIOD / 2, low if index % 2 == 0 else high) for index in range(2 * CYCLES + 1)]
    time = grid(CYCLES * PERIOD, CYCLES * 100, [point[0] for point in points])
    path = write(tmp_path / "out.txt", time, {"i(viout)": corners(time, points)})
    figures = run("ripple", path, "--out", "i(viout)", "--period", PERIOD, "--end", END, "--span", 3 * PERIOD)
    assert figures["ripple_pct"] == pytest.approx(100 * (high - low) / 20e-6, rel=1e-6)
    assert figures["mean_out_ua"] == pytest.approx(20, rel=1e-6)


def test_ripple_extremes_at_edges(tmp_path):
    time = grid(4 * PERIOD, 40)
    output = 20e-6 * (1 + 0.1 * time / (4 * PERIOD))
    path = write(tmp_path / "out.txt", time, {"i(viout)": output})
    start, end = 0.7 * PERIOD, 3.7 * PERIOD
    low, high = (20e-6 * (1 + 0.1 * edge / (4 * PERIOD)) for edge in (start, end))
    figures = run("ripple", path, "--out", "i(viout)", "--period", PERIOD, "--end", end, "--span", 3 * PERIOD)
    assert figures["ripple_pct"] == pytest.approx(200 * (high - low) / (high + low), rel=1e-6)
    assert figures["mean_out_ua"] == pytest.approx((high + low) / 2 * 1e6, rel=1e-6)


def test_settle_exponential(tmp_path):
    final, tau, length = 20e-6, 1e-6, 4 * PERIOD
    time = grid(8e-6, 12800)
    output = final * (1 - np.exp(-time / tau)) + 0.01 * final * np.sin(2 * np.pi * time / PERIOD)
    path = write(tmp_path / "out.txt", time, {"i(viout)": output})

    def window_mean(end):
        return final * (1 - tau / length * (np.exp(-(end - length) / tau) - np.exp(-end / tau)))

    figures = run("settle", path, "--out", "i(viout)", "--period", PERIOD,
                  "--at", 3e-6, "--end", 8e-6, "--span", length)
    assert figures["err_pct"] == pytest.approx(100 * (window_mean(3e-6) / window_mean(8e-6) - 1), abs=0.01)
    assert figures["err_pct"] < -4
    assert figures["mean_at_ua"] == pytest.approx(window_mean(3e-6) * 1e6, rel=1e-4)
    assert figures["mean_final_ua"] == pytest.approx(window_mean(8e-6) * 1e6, rel=1e-4)


def test_ratio_both_orders(tmp_path):
    time = grid(20e-6, 12000, [10e-6, 10.1e-6])
    level = corners(time, [(0, 5e-6), (10e-6, 5e-6), (10.1e-6, 10e-6), (20e-6, 10e-6)])
    path = write(tmp_path / "out.txt", time, {"i(viout)": level * (1 + 0.05 * np.sin(2 * np.pi * time / PERIOD))})
    forward = run("ratio", path, "--out", "i(viout)", "--num", 12e-6, 18e-6, "--den", 2e-6, 8e-6)["ratio"]
    backward = run("ratio", path, "--out", "i(viout)", "--num", 2e-6, 8e-6, "--den", 12e-6, 18e-6)["ratio"]
    assert forward == pytest.approx(2.0, rel=1e-4)
    assert backward == pytest.approx(0.5, rel=1e-4)
    assert forward * backward == pytest.approx(1.0, rel=1e-5)


# COMPARE

def test_compare_both_orders(tmp_path):
    time = grid(20e-6, 12000)
    ripple = 1 + 0.05 * np.sin(2 * np.pi * time / PERIOD)
    high = write(tmp_path / "high.txt", time, {"i(viout)": 10.5e-6 * ripple})
    low = write(tmp_path / "low.txt", time, {"i(viout)": 10e-6 * ripple})
    window = ("--out", "i(viout)", "--period", PERIOD, "--end", 20e-6, "--span", 8e-6)
    forward = run("compare", high, "--against", low, *window)
    backward = run("compare", low, "--against", high, *window)
    assert forward["dev_pct"] == pytest.approx(5.0, abs=1e-3)
    assert backward["dev_pct"] == pytest.approx(100 * (1 / 1.05 - 1), abs=1e-3)


def test_compare_missing_reference(tmp_path):
    time = grid(20e-6, 1200)
    path = write(tmp_path / "out.txt", time, {"i(viout)": np.full(time.size, 1e-6)})
    message = fails("compare", path, "--against", tmp_path / "absent.txt", "--out", "i(viout)",
                    "--period", PERIOD, "--end", 20e-6, "--span", 8e-6)
    assert "cannot read" in message


# INPUT ROTATION

ROTATION = ["v(r0)", "v(r1)", "v(r2)"]
STATE = 1e-6  # one rotation state, short against the real 3 us


def rotation_file(tmp_path, name="rot.txt", fault=None, handover=1.5e-9, stop=12e-6):
    # Three select lines pass one token on every STATE, with a short gap at each
    # handover. fault = (kind, start, length) clears the token or adds a second one.
    marks = [index * STATE + offset for index in range(13) for offset in (0, handover)]
    if fault:
        marks += [fault[1], fault[1] + fault[2]]
    time = grid(stop, 24000, marks)
    state = np.floor(time / STATE).astype(int)
    gap = (time - state * STATE) < handover
    lines = np.zeros((time.size, 3))
    lines[np.arange(time.size), state % 3] = 1.8
    lines[gap & (state > 0)] = 0.0
    if fault:
        kind, start, length = fault
        inside = (time >= start) & (time < start + length)
        if kind == "lost":
            lines[inside] = 0.0
        else:
            lines[inside, (state[inside] + 1) % 3] = 1.8
    output = np.full(time.size, 10e-6) * (1 + 0.02 * np.sin(2 * np.pi * time / PERIOD))
    columns = {"i(viout)": output, **{name: lines[:, index] for index, name in enumerate(ROTATION)}}
    return write(tmp_path / name, time, columns)


def ripple_with_rotation(path, *extra):
    return call("ripple", path, "--out", "i(viout)", "--period", PERIOD, "--end", 12e-6, "--span", 2e-6,
                "--rotation", *ROTATION, *extra)


def test_rotation_one_token_passes(tmp_path):
    code, stdout, stderr = ripple_with_rotation(rotation_file(tmp_path))
    assert code == 0, stderr
    assert parse(stdout)["mean_out_ua"] == pytest.approx(10.0, rel=1e-3)


@pytest.mark.parametrize("kind, count", [("lost", 0), ("extra", 2)])
@pytest.mark.parametrize("start, length", [(5.3e-6, 250e-9), (2.1e-6, 800e-9)])
def test_rotation_fault_fails(tmp_path, kind, count, start, length):
    path = rotation_file(tmp_path, fault=(kind, start, length))
    code, stdout, stderr = ripple_with_rotation(path)
    assert code != 0 and stdout == ""
    assert f"held {count} select lines high for {length * 1e9:.0f} ns" in stderr
    assert f"from {start * 1e6:.4f} us" in stderr


def test_rotation_gap_limit(tmp_path):
    just_under = rotation_file(tmp_path, "under.txt", handover=0.9 * rmserr.ROTATION_GAP)
    just_over = rotation_file(tmp_path, "over.txt", handover=1.1 * rmserr.ROTATION_GAP)
    assert ripple_with_rotation(just_under)[0] == 0
    assert ripple_with_rotation(just_over)[0] != 0


def test_rotation_fault_at_the_end_fails(tmp_path):
    path = rotation_file(tmp_path, fault=("lost", 11.8e-6, 1e-6))
    assert ripple_with_rotation(path)[0] != 0


def test_rotation_checks_both_compare_files(tmp_path):
    good = rotation_file(tmp_path, "good.txt")
    bad = rotation_file(tmp_path, "bad.txt", fault=("lost", 5.3e-6, 250e-9))
    window = ("--out", "i(viout)", "--period", PERIOD, "--end", 12e-6, "--span", 2e-6, "--rotation", *ROTATION)
    assert call("compare", good, "--against", good, *window)[0] == 0
    for first, second in ((good, bad), (bad, good)):
        message = fails("compare", first, "--against", second, *window)
        assert "bad.txt" in message


def test_rotation_missing_column(tmp_path):
    time = grid(12e-6, 1200)
    path = write(tmp_path / "out.txt", time, {"i(viout)": np.full(time.size, 1e-6)})
    message = fails("ripple", path, "--out", "i(viout)", "--period", PERIOD, "--end", 12e-6, "--span", 2e-6,
                    "--rotation", *ROTATION)
    assert "no column 'v(r0)'" in message


def test_rotation_lines_never_rise(tmp_path):
    time = grid(12e-6, 1200)
    columns = {"i(viout)": np.full(time.size, 1e-6), **{name: np.zeros(time.size) for name in ROTATION}}
    message = fails("ripple", write(tmp_path / "out.txt", time, columns), "--out", "i(viout)",
                    "--period", PERIOD, "--end", 12e-6, "--span", 2e-6, "--rotation", *ROTATION)
    assert "never rise" in message


def test_rotation_repeated_column(tmp_path):
    message = fails("ripple", rotation_file(tmp_path), "--out", "i(viout)", "--period", PERIOD, "--end", 12e-6,
                    "--span", 2e-6, "--rotation", "v(r0)", "v(r0)", "v(r2)")
    assert "three different columns" in message


# OVERSHOOT

STEP = 2e-6
STOP = 12e-6


def step_file(tmp_path, start, change, damping=None, tau=1e-6):
    time = grid(STOP, 19200, [STEP])
    since = np.maximum(time - STEP, 0)
    if damping is None:
        settled = 1 - np.exp(-since / tau)
    else:
        ringing = 2 * np.pi / 2e-6
        decay = damping * ringing / math.sqrt(1 - damping**2)
        settled = 1 - np.exp(-decay * since) * (
            np.cos(ringing * since) + damping / math.sqrt(1 - damping**2) * np.sin(ringing * since))
    output = start + change * settled + 0.3 * abs(change) * np.sin(2 * np.pi * time / PERIOD)
    return write(tmp_path / "out.txt", time, {"i(viout)": output})


def overshoot_of(path):
    return run("overshoot", path, "--out", "i(viout)", "--period", PERIOD,
               "--step", STEP, "--end", STOP, "--span", PERIOD)


@pytest.mark.parametrize("start, change", [(10e-6, 10e-6), (20e-6, -10e-6)])
def test_overshoot_second_order(tmp_path, start, change):
    damping = 0.5
    expected = 100 * math.exp(-math.pi * damping / math.sqrt(1 - damping**2))
    figures = overshoot_of(step_file(tmp_path, start, change, damping))
    assert figures["overshoot_pct"] == pytest.approx(expected, abs=0.1)


def test_overshoot_none(tmp_path):
    figures = overshoot_of(step_file(tmp_path, 10e-6, 10e-6))
    assert figures["overshoot_pct"] == pytest.approx(0, abs=0.01)


def test_overshoot_without_step(tmp_path):
    time = grid(STOP, 2000)
    path = write(tmp_path / "out.txt", time, {"i(viout)": np.full(time.size, 15e-6)})
    assert "no step" in fails("overshoot", path, "--out", "i(viout)", "--period", PERIOD,
                              "--step", STEP, "--end", STOP, "--span", PERIOD)


# BAD INPUT


@pytest.mark.parametrize("name, words", [
    ("empty.txt", ["is empty"]),
    ("no_header.txt", ["line 1", "wr_vecnames"]),
    ("short_row.txt", ["line 5", "2 values"]),
    ("not_number.txt", ["line 4", "'1.2566x673e-06' is not a number"]),
    ("time_backwards.txt", ["line 5", "time not increasing"]),
    ("time_repeated.txt", ["line 5", "time not increasing"]),
    ("nan.txt", ["line 5", "i(viin) is nan"]),
])
def test_bad_file(name, words):
    message = fails("error", CASES / name, "--in", "i(viin)", "--out", "i(viout)",
                    "--period", 1e-10, "--end", 4e-10, "--span", 2e-10)
    for word in words:
        assert word in message


def test_blank_file(tmp_path):
    path = tmp_path / "blank.txt"
    path.write_text("\n  \n")
    assert "is empty" in fails("ripple", path, "--out", "i(viout)", "--period", 1e-6, "--end", 1e-6, "--span", 1e-6)


def test_missing_file(tmp_path):
    message = fails("error", tmp_path / "none.txt", *SINE, "--end", 3e-6, "--span", 2e-6)
    assert "cannot read" in message and "none.txt" in message


def test_missing_column():
    message = fails("error", CASES / "wrdata_sine.txt", "--in", "i(vnone)", "--out", "i(viout)",
                    "--period", 1e-6, "--end", 3e-6, "--span", 2e-6)
    assert "no column 'i(vnone)'" in message


@pytest.mark.parametrize("end, span, words", [
    (3.5e-6, 2e-6, "past the last sample"),
    (1.5e-6, 2e-6, "before the first sample"),
])
def test_window_outside_data(end, span, words):
    assert words in fails("error", CASES / "wrdata_sine.txt", *SINE, "--end", end, "--span", span)


@pytest.mark.parametrize("period", ["0", "-1e-6"])
def test_period_not_positive(period):
    message = fails("settle", CASES / "wrdata_sine.txt", "--out", "i(viout)", f"--period={period}",
                    "--at", 2e-6, "--end", 3e-6, "--span", 1e-6)
    assert "not positive" in message


def test_ratio_outside_data():
    message = fails("ratio", CASES / "wrdata_sine.txt", "--out", "i(viout)",
                    "--num", 1e-6, 4e-6, "--den", 0, 1e-6)
    assert "past the last sample" in message


def test_zero_input(tmp_path):
    time = grid(3e-6, 300)
    path = write(tmp_path / "out.txt", time, {"i(viin)": np.zeros(time.size), "i(viout)": np.full(time.size, 1e-6)})
    assert "input RMS is zero" in fails("error", path, *SINE, "--end", 3e-6, "--span", 2e-6)


# COMMAND LINE

@pytest.mark.parametrize("text, value", [("62.5n", 62.5e-9), ("1.5u", 1.5e-6), ("20U", 20e-6),
                                         ("4meg", 4e6), ("3m", 3e-3), ("2e-6", 2e-6), ("-1.5", -1.5)])
def test_spice_suffixes(text, value):
    assert rmserr.number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["62.5x", "u", "1.5uu", ""])
def test_bad_numbers(text):
    with pytest.raises(Exception):
        rmserr.number(text)


def test_process_figures():
    result = run_process("error", CASES / "wrdata_sine.txt", *SINE, "--end", 3e-6, "--span", 2e-6,
                         "--prefix", "rms16")
    assert result.returncode == 0, result.stderr
    assert result.stderr == ""
    figures = parse(result.stdout)
    assert list(figures) == ["rms16_err_pct", "rms16_mean_out_ua", "rms16_rms_in_ua"]


def test_process_failure(tmp_path):
    result = run_process("error", tmp_path / "none.txt", *SINE, "--end", 3e-6, "--span", 2e-6)
    assert result.returncode != 0
    assert result.stdout == ""
    assert result.stderr.startswith("rmserr: cannot read") and result.stderr.count("\n") == 1


def test_process_usage():
    result = run_process("error", CASES / "wrdata_sine.txt", *SINE, "--end", 3e-6)
    assert result.returncode != 0
    assert "--span" in result.stderr and result.stderr.count("\n") == 1
