#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from rmserr import MICRO, MeasureError, load, primitive

# PLOTS: bench, waveform file, column, title
PLOTS = [
    ("settle", "settle.txt", "i(vmo)", "Output after enable, 20 uA peak at 16 MHz"),
    ("startup", "startup.txt", "i(vmo)", "Output, 20 uA peak at 16 MHz from 20.2 us"),
    ("step", "step.txt", "i(vmo)", "Output, input step from 10 to 20 uA peak at 16.3 us"),
    ("testmode", "testmode.txt", "i(vmo)", "Test mode, 5 uA then 10 uA code"),
    ("ripple4", "ripple4.txt", "i(vmo)", "Output ripple, 20 uA peak at 4 MHz, last 3 us"),
]

# smoothing width and first time shown, s; a negative time counts back from the run's end
WINDOWS = {"testmode": (3e-6, 0.0), "ripple4": (250e-9, -3e-6)}


def smooth(time, values, width):
    # moving mean on a uniform grid, one chop pattern wide
    grid = np.arange(time[0] + width, time[-1], width / 20)
    return grid, (primitive(time, values, grid) - primitive(time, values, grid - width)) / width


def main():
    parser = argparse.ArgumentParser(description="Datasheet plots from the benches' tt runs.")
    parser.add_argument("--runs", default="build/signoff/kowtr/spec", help="folder holding BENCH/tt runs of a sign-off run")
    parser.add_argument("--label", required=True, help="the run that made the waveforms, for each caption")
    parser.add_argument("--out", default="doc/plots")
    args = parser.parse_args()
    Path(args.out).mkdir(parents=True, exist_ok=True)

    for bench, name, column, title in PLOTS:
        path = Path(args.runs) / bench / "tt" / name
        if not path.is_file():
            print(f"plots: missing {path}, run the sign-off first", file=sys.stderr)
            return 1
        try:
            time, columns = load(path, [column])
        except MeasureError as error:
            print(f"plots: {error}", file=sys.stderr)
            return 1
        values = columns[column]
        width, start = WINDOWS.get(bench, (1.5e-6, 0.0))
        grid, mean = smooth(time, values, width)
        if start < 0:
            start += time[-1]
        shown = time >= start
        time, values = time[shown], values[shown]
        kept = grid >= start
        grid, mean = grid[kept], mean[kept]
        if time.size < 2 or grid.size < 2:
            print(f"plots: {path} has nothing from {start * MICRO:g} us on to plot", file=sys.stderr)
            return 1

        figure, axis = plt.subplots(figsize=(5, 2.6), dpi=100)
        axis.plot(time * MICRO, values * MICRO, color="0.75", linewidth=0.4, label="iout")
        axis.plot(grid * MICRO, mean * MICRO, color="C0", linewidth=1.2, label=f"mean over {width * MICRO:g} us")
        axis.set_xlabel("time (us)")
        axis.set_ylabel("current (uA)")
        axis.set_title(title, fontsize=9)
        axis.legend(fontsize=7, loc="lower right")
        axis.grid(alpha=0.3)
        figure.text(0.01, 0.01, f"{args.label}, tt, bench {bench}; tools/plots.py", fontsize=6, color="0.4")
        figure.tight_layout()
        figure.savefig(Path(args.out) / f"{bench}.png")
        plt.close(figure)
    return 0


if __name__ == "__main__":
    sys.exit(main())
