#!/usr/bin/env python3
import argparse
import csv
import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*(\S+)\s*$")
PRINTED = ("iout_ua", "rms_ua", "peak_ua", "crest_factor", "err_pct")
RUN_LIMIT = 120  # s, one vvp run takes about 1 s
FIT = Path("model") / "kowtr_model_fit_tt.svh"

# SWEEPS
# Every window is 4 us, which holds whole periods of each input and chop frequency below.
AMPLITUDES = [1, 2, 3, 5, 7, 10, 14, 20, 25, 30]  # uA peak
AMPLITUDE_FREQUENCIES = [4, 16, 24]  # MHz
FREQUENCIES = [1, 2, 4, 8, 12, 16, 20, 24, 32, 40, 50]  # MHz
FREQUENCY_AMPLITUDES = [5, 20]  # uA peak
CREST_FACTORS = [1, 1.5, 2, 2.5, 3, 3.5, 4]
CREST_FREQUENCY = 4  # MHz, the crest-factor bench's 250 ns period
CHOP_FREQUENCIES = [1, 1.25, 1.5, 1.75, 2]  # MHz
CHOP_AMPLITUDES = [5, 20]  # uA peak
MAIN_FREQUENCY = 16  # MHz
MAIN_AMPLITUDE = 20  # uA peak
NORMAL_CHOP = 2  # MHz

# SPECIFICATION LIMITS
BAND = (4, 24)  # MHz
AMPLITUDE_RANGE = (5, 20)  # uA peak
MAIN_LIMIT = 2  # %, 16 MHz and 20 uA peak at typical
LOW_LIMIT = 6  # %, 5 uA peak
BAND_LIMIT = 4  # %
CREST_LIMIT = 5  # %, stretch, crest factor 3 and below
CREST_MAXIMUM = 3
PLOT_RANGE = (-8, 8)  # %, points beyond it are drawn on the edge with their value

COLUMNS = ["sweep", "waveform", "peak_ua", "frequency_mhz", "crest_nominal", "chop_mhz",
           "rms_ua", "crest_factor", "iout_ua", "err_pct", "limit_pct", "limit", "status"]


class RecordError(Exception):
    pass


def points():
    rows = []
    for frequency in AMPLITUDE_FREQUENCIES:
        for amplitude in AMPLITUDES:
            rows.append(("amplitude", "sine", amplitude, frequency, None, NORMAL_CHOP))
    for amplitude in FREQUENCY_AMPLITUDES:
        for frequency in FREQUENCIES:
            rows.append(("frequency", "sine", amplitude, frequency, None, NORMAL_CHOP))
    for crest in CREST_FACTORS:
        rows.append(("crest", "pulse", MAIN_AMPLITUDE, CREST_FREQUENCY, crest, NORMAL_CHOP))
    for amplitude in CHOP_AMPLITUDES:
        for chop in CHOP_FREQUENCIES:
            rows.append(("chop", "sine", amplitude, MAIN_FREQUENCY, None, chop))
    return rows


def limit_of(waveform, amplitude, frequency, crest):
    if waveform == "pulse":
        if crest <= CREST_MAXIMUM:
            return CREST_LIMIT, "crest factor up to 3 (stretch)"
        return None, "crest factor above 3"
    if not (BAND[0] <= frequency <= BAND[1]):
        return None, "outside 4 to 24 MHz"
    if not (AMPLITUDE_RANGE[0] <= amplitude <= AMPLITUDE_RANGE[1]):
        return None, "outside 5 to 20 uA peak"
    if frequency == MAIN_FREQUENCY and amplitude == MAIN_AMPLITUDE:
        return MAIN_LIMIT, "16 MHz 20 uA peak at typical"
    if amplitude == AMPLITUDE_RANGE[0]:
        return LOW_LIMIT, "5 uA peak"
    return BAND_LIMIT, "4 to 24 MHz 5 to 20 uA peak"


# MODEL RUNS

def build(fit, work):
    for tool in ("iverilog", "vvp"):
        if not shutil.which(tool):
            raise RecordError(f"{tool} is not on the PATH")
    if not fit.is_file():
        raise RecordError(f"no fit include at {fit}")
    work.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(fit, work / "kowtr_model_fit.svh")
    image = work / "tb_records.vvp"
    log = work / "build.log"
    with open(log, "w") as handle:
        status = subprocess.call(["iverilog", "-g2012", "-DKOWTR_MODEL_FIT", "-I", str(work), "-o", str(image),
                                  str(ROOT / "model" / "kowtr_model.sv"), str(ROOT / "model" / "tb_records.sv")],
                                 stdout=handle, stderr=subprocess.STDOUT)
    if status:
        raise RecordError(f"iverilog stopped with exit code {status}, see {log}")
    return image


def run_model(image, work, waveform, amplitude, frequency, crest, chop):
    arguments = [f"+waveform={waveform}", f"+amplitude={amplitude * 1e-6:.6e}",
                 f"+frequency={frequency * 1e6:.6e}", f"+chop_frequency={chop * 1e6:.6e}"]
    if crest is not None:
        arguments.append(f"+crest_factor={crest:g}")
    where = f"{waveform} {amplitude:g} uA {frequency:g} MHz chop {chop:g} MHz"
    try:
        result = subprocess.run(["vvp", "-n", str(image), *arguments], cwd=work, capture_output=True,
                                text=True, timeout=RUN_LIMIT)
    except subprocess.TimeoutExpired:
        raise RecordError(f"{where}: vvp ran past {RUN_LIMIT} s") from None
    if result.returncode:
        message = (result.stdout + result.stderr).strip().splitlines()
        raise RecordError(f"{where}: vvp stopped with exit code {result.returncode}"
                          + (f" ({message[0].strip()})" if message else ""))
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise RecordError(f"{where}: '{line.strip()}' has no number") from None
        if not math.isfinite(value):
            raise RecordError(f"{where}: '{line.strip()}' is not finite")
        figures[match.group(1)] = value
    missing = [name for name in PRINTED if name not in figures]
    if missing:
        raise RecordError(f"{where}: the model printed no {', '.join(missing)}")
    return figures


def record(image, work):
    rows = []
    done = {}
    for sweep, waveform, amplitude, frequency, crest, chop in points():
        key = (waveform, amplitude, frequency, crest, chop)
        if key not in done:
            done[key] = run_model(image, work, *key)
        figures = done[key]
        limit, reason = limit_of(waveform, amplitude, frequency, crest)
        if limit is None:
            status = "no limit"
        elif abs(figures["err_pct"]) <= limit:
            status = "met"
        else:
            status = "miss"
        rows.append({
            "sweep": sweep, "waveform": waveform, "peak_ua": f"{amplitude:g}",
            "frequency_mhz": f"{frequency:g}", "crest_nominal": "" if crest is None else f"{crest:g}",
            "chop_mhz": f"{chop:g}", "rms_ua": f"{figures['rms_ua']:.4f}",
            "crest_factor": f"{figures['crest_factor']:.3f}", "iout_ua": f"{figures['iout_ua']:.4f}",
            "err_pct": f"{figures['err_pct']:.3f}", "limit_pct": "" if limit is None else f"{limit:g}",
            "limit": reason, "status": status,
        })
    return rows, len(done)


def write_csv(rows, path):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        handle.write(f"# Generated by tools/records.py from the model fitted at tt ({FIT.as_posix()})\n")
        writer = csv.DictWriter(handle, fieldnames=COLUMNS, lineterminator="\n")
        writer.writeheader()
        writer.writerows(rows)


# PLOTS

def select(rows, sweep, **match):
    chosen = [row for row in rows if row["sweep"] == sweep
              and all(float(row[name]) == value for name, value in match.items())]
    return chosen


def draw(plt, rows, sweep, series, x_name, x_unit, x_label, title, span, path):
    figure, axis = plt.subplots(figsize=(6, 4), dpi=100)
    axis.axvspan(*span, color="0.92", zorder=0, label="specified range")
    axis.axhline(BAND_LIMIT, color="0.5", linestyle="--", linewidth=0.8)
    axis.axhline(-BAND_LIMIT, color="0.5", linestyle="--", linewidth=0.8, label=f"{BAND_LIMIT} % band limit")
    missed = False
    off_scale = {}
    for index, (label, match) in enumerate(series):
        chosen = select(rows, sweep, **match)
        x = np.array([float(row[x_name]) for row in chosen])
        y = np.array([float(row["err_pct"]) for row in chosen])
        shown = np.clip(y, *PLOT_RANGE)
        axis.plot(x, shown, marker="o", markersize=3, linewidth=1.2, color=f"C{index}", label=label)
        for x_value, y_value, edge in zip(x, y, shown):
            if y_value != edge and x_value not in off_scale:
                off_scale[x_value] = y_value
        misses = np.array([row["status"] == "miss" for row in chosen])
        if misses.any():
            axis.plot(x[misses], shown[misses], linestyle="none", marker="o", markersize=8,
                      markerfacecolor="none", markeredgecolor="red", label=None if missed else "miss")
            missed = True
    if off_scale:
        # the series run close together off scale, so the first one's values stand for all
        note = ", ".join(f"{x_value:g} {x_unit} {y_value:+.0f} %" for x_value, y_value in sorted(off_scale.items()))
        axis.text(0.98, 0.97, f"off scale: {note}", transform=axis.transAxes, ha="right", va="top", fontsize=7)
    axis.set_ylim(PLOT_RANGE[0] - 0.5, PLOT_RANGE[1] + 0.5)
    axis.set_xlabel(x_label)
    axis.set_ylabel("error (%)")
    axis.set_title(title, fontsize=10)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7, loc="lower left")
    figure.text(0.01, 0.01, "model fitted at tt; made by tools/records.py", fontsize=6, color="0.4")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def plot(plt, rows, folder):
    folder.mkdir(parents=True, exist_ok=True)
    draw(plt, rows, "amplitude",
         [(f"{frequency} MHz sine", {"frequency_mhz": frequency}) for frequency in AMPLITUDE_FREQUENCIES],
         "peak_ua", "uA", "input amplitude (uA peak)", "Model error against amplitude, fitted at tt",
         AMPLITUDE_RANGE, folder / "model_error_amplitude.png")
    draw(plt, rows, "frequency",
         [(f"{amplitude} uA peak sine", {"peak_ua": amplitude}) for amplitude in FREQUENCY_AMPLITUDES],
         "frequency_mhz", "MHz", "input frequency (MHz)", "Model error against frequency, fitted at tt",
         BAND, folder / "model_error_frequency.png")


def main():
    parser = argparse.ArgumentParser(description="Error records of the real-number model.")
    parser.add_argument("--csv", default="doc/records/model_records.csv")
    parser.add_argument("--plots", default="doc/plots")
    parser.add_argument("--work", default="build/records")
    args = parser.parse_args()

    try:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
    except ImportError:
        print("records: matplotlib is not installed, and the records need their plots "
              "(python3 -m pip install matplotlib)", file=sys.stderr)
        return 1

    try:
        image = build(ROOT / FIT, ROOT / args.work)
        rows, runs = record(image, ROOT / args.work)
        write_csv(rows, ROOT / args.csv)
        plot(plt, rows, ROOT / args.plots)
    except (RecordError, OSError) as error:
        print(f"records: {error}", file=sys.stderr)
        return 1

    for row in rows:
        if row["status"] == "miss":
            print(f"miss: {row['sweep']} {row['waveform']} {row['peak_ua']} uA {row['frequency_mhz']} MHz"
                  + (f" crest {row['crest_nominal']}" if row["crest_nominal"] else "")
                  + f" chop {row['chop_mhz']} MHz: {row['err_pct']} % against {row['limit_pct']} %")
    low, high = (select(rows, "amplitude", peak_ua=MAIN_AMPLITUDE, frequency_mhz=frequency)[0]
                 for frequency in BAND)
    flatness = 100 * (float(high["iout_ua"]) / float(low["iout_ua"]) - 1)
    counts = {status: sum(row["status"] == status for row in rows) for status in ("met", "miss", "no limit")}
    print(f"flat_24m_vs_4m_pct = {flatness:.3f}")
    print(f"model_runs = {runs}")
    print(f"rows = {len(rows)}")
    print(f"met = {counts['met']}")
    print(f"misses = {counts['miss']}")
    print(f"no_limit = {counts['no limit']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
