#!/usr/bin/env python3
import argparse
import math
import re
import sys

import numpy as np

TOLERANCE = 1e-6  # relative, for whole multiples and window edges
GRID_STEPS = 50  # smoothing grid points per window
MAX_MULTIPLES = 1_000_000
MAX_GRID = 1_000_000
MICRO = 1e6
# Longest time the input rotation may spend with no select line or two high. A
# handover takes about 1.5 ns, a lost or extra token lasts at least half a chop_clk
# period (250 ns at 2 MHz).
ROTATION_GAP = 100e-9


class MeasureError(Exception):
    pass


# WAVEFORM FILE

def is_number(word):
    try:
        float(word)
    except ValueError:
        return False
    return True


def load(path, names):
    try:
        with open(path, encoding="utf-8", errors="replace") as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None

    header_line = next((index for index, line in enumerate(lines) if line.strip()), None)
    if header_line is None:
        raise MeasureError(f"{path} is empty")
    header = lines[header_line].split()
    if all(is_number(word) for word in header):
        raise MeasureError(f"{path}: line {header_line + 1} holds numbers, not column names (set wr_vecnames before wrdata)")

    columns = {}
    for name in names:
        if header.count(name) == 0:
            raise MeasureError(f"{path}: no column '{name}' in the header ({' '.join(header)})")
        if header.count(name) > 1:
            raise MeasureError(f"{path}: column '{name}' appears more than once in the header")
        columns[name] = header.index(name)

    rows = []
    line_numbers = []
    for index in range(header_line + 1, len(lines)):
        words = lines[index].split()
        if not words:
            continue
        if len(words) != len(header):
            raise MeasureError(f"{path}: line {index + 1} has {len(words)} values, the header has {len(header)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            bad = next(word for word in words if not is_number(word))
            raise MeasureError(f"{path}: line {index + 1}: '{bad}' is not a number") from None
        line_numbers.append(index + 1)
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two data rows")

    data = np.array(rows)
    for name, column in [(header[0], 0)] + list(columns.items()):
        bad = np.flatnonzero(~np.isfinite(data[:, column]))
        if bad.size:
            row = bad[0]
            raise MeasureError(f"{path}: line {line_numbers[row]}: {name} is {data[row, column]}")

    time = data[:, 0]
    bad = np.flatnonzero(np.diff(time) <= 0)
    if bad.size:
        row = bad[0] + 1
        raise MeasureError(f"{path}: line {line_numbers[row]}: time not increasing ({time[row]:.9g} after {time[row - 1]:.9g})")

    return time, {name: data[:, column] for name, column in columns.items()}


# TIME INTEGRALS

def primitive(time, values, points):
    # The integrand is taken as piecewise linear between samples, so every
    # integral splits exactly at any point, window edges included.
    steps = np.diff(time)
    areas = np.concatenate(([0.0], np.cumsum(steps * (values[1:] + values[:-1]) / 2)))
    points = np.asarray(points, dtype=float)
    index = np.clip(np.searchsorted(time, points, side="right") - 1, 0, len(time) - 2)
    offset = points - time[index]
    edge = values[index] + (values[index + 1] - values[index]) * offset / steps[index]
    return areas[index] + offset * (values[index] + edge) / 2


def mean(time, values, start, end):
    ends = primitive(time, values, [start, end])
    return (ends[1] - ends[0]) / (end - start)


def rms(time, values, start, end):
    return math.sqrt(max(mean(time, values * values, start, end), 0.0))


# WINDOWS

def window_length(periods, span):
    for period in periods:
        if not period > 0:
            raise MeasureError(f"period {period:g} s is not positive")
    if not span > 0:
        raise MeasureError(f"span {span:g} s is not positive")

    longest = max(periods)
    count = math.floor(span / longest * (1 + TOLERANCE))
    if count < 1:
        raise MeasureError(f"span {span:g} s is shorter than the period {longest:g} s")
    if count > MAX_MULTIPLES:
        raise MeasureError(f"span {span:g} s holds more than {MAX_MULTIPLES} periods of {longest:g} s")

    # Every common multiple is a multiple of the longest period.
    lengths = np.arange(count, 0, -1) * longest
    whole = np.ones(count, dtype=bool)
    for period in periods:
        whole &= np.abs(lengths - np.round(lengths / period) * period) <= TOLERANCE * lengths
    if not whole.any():
        listed = ", ".join(f"{period:g}" for period in periods)
        raise MeasureError(f"no whole multiple of every period ({listed} s) fits in the span of {span:g} s")
    return float(lengths[np.argmax(whole)])


def bounds(time, start, end):
    if not end > start:
        raise MeasureError(f"window [{start:g}, {end:g}] s is empty")
    slack = TOLERANCE * (end - start)
    if start < time[0] - slack:
        raise MeasureError(f"window start {start:.9g} s is before the first sample at {time[0]:.9g} s")
    if end > time[-1] + slack:
        raise MeasureError(f"window end {end:.9g} s is past the last sample at {time[-1]:.9g} s")
    return max(start, time[0]), min(end, time[-1])


def nonzero(value, what):
    if value == 0:
        raise MeasureError(f"{what} is zero over the window")
    return value


# INPUT ROTATION
# A run whose rotation lost its token, or gained a second one, reads the integration
# error of that run and not the converter, so it gives no figure.

def check_rotation(path, names):
    if len(set(names)) != len(names):
        raise MeasureError("the rotation columns must be three different columns")
    time, columns = load(path, names)
    levels = np.column_stack([columns[name] for name in names])
    top = levels.max()
    if not top > 0:
        raise MeasureError(f"{path}: the rotation select lines never rise")
    count = (levels > top / 2).sum(axis=1)
    edges = np.diff(np.concatenate(([0], (count != 1).astype(int), [0])))
    for start, stop in zip(np.flatnonzero(edges == 1), np.flatnonzero(edges == -1)):
        end = time[min(stop, time.size - 1)]
        if end - time[start] > ROTATION_GAP:
            raise MeasureError(
                f"{path}: the input rotation held {count[start]} select lines high for "
                f"{(end - time[start]) * 1e9:.0f} ns from {time[start] * MICRO:.4f} us, so the run does not read the converter")


# MEASUREMENTS

def measure_error(args):
    names = [args.input, args.output] + ([args.pin] if args.pin else [])
    if len(set(names)) != len(names):
        raise MeasureError("the source, output and pin columns must be three different columns")
    time, columns = load(args.file, names)
    length = window_length(args.period, args.span)
    start, end = bounds(time, args.end - length, args.end)
    output = mean(time, columns[args.output], start, end)
    source = nonzero(rms(time, columns[args.input], start, end), "input RMS")
    figures = [
        ("err_pct", 100 * (output / source - 1)),
        ("mean_out_ua", output * MICRO),
        ("rms_in_ua", source * MICRO),
    ]

    # The pin current carries the converter's own kickback, so it is printed only.
    if args.pin:
        pin = columns[args.pin]
        pin_square = max(mean(time, pin * pin, start, end), 0.0)
        pin_ac = math.sqrt(max(pin_square - mean(time, pin, start, end) ** 2, 0.0))
        figures += [("pin_rms_ua", math.sqrt(pin_square) * MICRO), ("pin_ac_pct", 100 * (pin_ac / source - 1))]
    return figures


def measure_ripple(args):
    time, columns = load(args.file, [args.output])
    values = columns[args.output]
    length = window_length(args.period, args.span)
    start, end = bounds(time, args.end - length, args.end)
    average = nonzero(mean(time, values, start, end), "mean output")
    inside = values[(time > start) & (time < end)]
    edges = np.interp([start, end], time, values)
    swing = np.concatenate((inside, edges))
    return [
        ("ripple_pct", 100 * (swing.max() - swing.min()) / abs(average)),
        ("mean_out_ua", average * MICRO),
    ]


def mean_before(time, values, end, length):
    return mean(time, values, *bounds(time, end - length, end))


def measure_settle(args):
    if not args.at < args.end:
        raise MeasureError(f"--at {args.at:g} s must be before --end {args.end:g} s")
    time, columns = load(args.file, [args.output])
    values = columns[args.output]
    length = window_length(args.period, args.span)
    early = mean_before(time, values, args.at, length)
    final = nonzero(mean_before(time, values, args.end, length), "final mean output")
    return [
        ("err_pct", 100 * (early / final - 1)),
        ("mean_at_ua", early * MICRO),
        ("mean_final_ua", final * MICRO),
    ]


def measure_compare(args):
    length = window_length(args.period, args.span)
    means = []
    for path in (args.file, args.against):
        time, columns = load(path, [args.output])
        means.append(mean_before(time, columns[args.output], args.end, length))
    reference = nonzero(means[1], "reference mean output")
    return [
        ("dev_pct", 100 * (means[0] / reference - 1)),
        ("mean_out_ua", means[0] * MICRO),
        ("mean_ref_ua", reference * MICRO),
    ]


def measure_ratio(args):
    time, columns = load(args.file, [args.output])
    values = columns[args.output]
    numerator = mean(time, values, *bounds(time, *args.num))
    denominator = nonzero(mean(time, values, *bounds(time, *args.den)), "denominator mean")
    return [("ratio", numerator / denominator)]


def measure_overshoot(args):
    if not args.step < args.end:
        raise MeasureError(f"--step {args.step:g} s must be before --end {args.end:g} s")
    time, columns = load(args.file, [args.output])
    values = columns[args.output]
    length = window_length(args.period, args.span)
    bounds(time, args.step - length, args.step)
    bounds(time, args.end - length, args.end)

    # Window ends run from the step to the end, the last one exactly at the end.
    spacing = length / GRID_STEPS
    count = math.floor((args.end - args.step) / spacing * (1 + TOLERANCE))
    if count < 1:
        raise MeasureError(f"--end must be at least {spacing:g} s after --step")
    if count > MAX_GRID:
        raise MeasureError(f"{count} smoothing points exceed the limit of {MAX_GRID}")
    ends = args.step + spacing * np.arange(count + 1)
    ends = np.append(ends[ends < args.end - TOLERANCE * spacing], args.end)
    ends = np.clip(ends, time[0], time[-1])
    starts = np.clip(ends - length, time[0], time[-1])
    smooth = (primitive(time, values, ends) - primitive(time, values, starts)) / (ends - starts)

    initial = smooth[0]
    final = smooth[-1]
    if abs(final - initial) <= TOLERANCE * max(abs(final), abs(initial)):
        raise MeasureError(f"no step: final value {final:.6g} equals initial value {initial:.6g}")
    peak = smooth[1:].max() if final > initial else smooth[1:].min()
    return [("overshoot_pct", 100 * max(0.0, (peak - final) / (final - initial)))]


# COMMAND LINE

class Parser(argparse.ArgumentParser):
    def error(self, message):
        self.exit(2, f"{self.prog}: {message}\n")


SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkg])?", text.strip(), re.IGNORECASE)
    if match:
        value = float(match.group(1)) * SUFFIXES[match.group(2).lower()] if match.group(2) else float(match.group(1))
    else:
        try:
            value = float(text)
        except ValueError:
            raise argparse.ArgumentTypeError(f"'{text}' is not a number") from None
    if not math.isfinite(value):
        raise argparse.ArgumentTypeError(f"'{text}' is not finite")
    return value


def word(text):
    if not re.fullmatch(r"[A-Za-z0-9_]+", text):
        raise argparse.ArgumentTypeError(f"'{text}' is not a plain name")
    return text


def build_parser():
    common = Parser(add_help=False)
    common.add_argument("file")
    common.add_argument("--out", dest="output", required=True, metavar="COL")
    common.add_argument("--prefix", type=word)
    common.add_argument("--rotation", nargs=3, metavar="COL",
                        help="the input rotation's select lines, which must keep one token through the run")

    windowed = Parser(add_help=False)
    windowed.add_argument("--period", type=number, nargs="+", action="extend", required=True)
    windowed.add_argument("--span", type=number, required=True)

    parser = Parser(prog="rmserr", description="Measure RMS converter waveforms written by ngspice wrdata.")
    commands = parser.add_subparsers(dest="command", required=True)

    error = commands.add_parser("error", parents=[common, windowed], help="output mean against input RMS")
    error.add_argument("--in", dest="input", required=True, metavar="COL", help="the source's own current")
    error.add_argument("--pin", metavar="COL", help="pin current, printed beside and never the reference")
    error.add_argument("--end", type=number, required=True)
    error.set_defaults(measure=measure_error)

    ripple = commands.add_parser("ripple", parents=[common, windowed], help="output ripple over its mean")
    ripple.add_argument("--end", type=number, required=True)
    ripple.set_defaults(measure=measure_ripple)

    settle = commands.add_parser("settle", parents=[common, windowed], help="output mean at one time against a later one")
    settle.add_argument("--at", type=number, required=True)
    settle.add_argument("--end", type=number, required=True)
    settle.set_defaults(measure=measure_settle)

    compare = commands.add_parser("compare", parents=[common, windowed], help="output mean against another run's")
    compare.add_argument("--against", required=True, metavar="FILE")
    compare.add_argument("--end", type=number, required=True)
    compare.set_defaults(measure=measure_compare)

    ratio = commands.add_parser("ratio", parents=[common], help="output mean over one interval against another")
    ratio.add_argument("--num", type=number, nargs=2, required=True, metavar=("A", "B"))
    ratio.add_argument("--den", type=number, nargs=2, required=True, metavar=("C", "D"))
    ratio.set_defaults(measure=measure_ratio)

    overshoot = commands.add_parser("overshoot", parents=[common, windowed], help="smoothed output overshoot after a step")
    overshoot.add_argument("--step", type=number, required=True)
    overshoot.add_argument("--end", type=number, required=True)
    overshoot.set_defaults(measure=measure_overshoot)

    return parser


def main(argv=None):
    args = build_parser().parse_args(argv)
    try:
        if args.rotation:
            for path in [args.file] + ([args.against] if getattr(args, "against", None) else []):
                check_rotation(path, args.rotation)
        figures = args.measure(args)
    except MeasureError as error:
        print(f"rmserr: {error}", file=sys.stderr)
        return 1

    prefix = f"{args.prefix}_" if args.prefix else ""
    for name, value in figures:
        print(f"{prefix}{name} = {value:.7g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
