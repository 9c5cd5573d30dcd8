#!/usr/bin/env python3
import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^\s*([A-Za-z][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"
# Converter and model are read over the same window, the last 3 us of a 23 us run.
STOP_NS = 23000
WINDOW_NS = 3000
WINDOW = ["--period", "62.5n", f"{WINDOW_NS}n", "--end", f"{STOP_NS}n", "--span", f"{WINDOW_NS}n"]
ROTATION = ["--rotation", "v(xdut.r0)", "v(xdut.r1)", "v(xdut.r2)"]


class BenchError(Exception):
    pass


def figures_of(text, where):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                value = float(match.group(2))
            except ValueError:
                raise BenchError(f"{where}: '{line.strip()}' has no number") from None
            if not math.isfinite(value):
                raise BenchError(f"{where}: '{line.strip()}' is not finite")
            found[match.group(1)] = value
    return found


def run(command, log, work):
    with open(log, "w") as handle:
        status = subprocess.call(command, cwd=work, stdout=handle, stderr=subprocess.STDOUT)
    text = Path(log).read_text(errors="replace")
    if status:
        raise BenchError(f"{' '.join(map(str, command))} stopped with exit code {status}, see {log}")
    return text


def ngspice(deck, name, work, environment):
    log = work / f"{name}.log"
    with open(log, "w") as handle:
        status = subprocess.call(["ngspice", "-b", str(ROOT / deck)], cwd=work, env=environment,
                                 stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    # ngspice goes on after a failed measure or an unknown vector, so its own error
    # lines count as a failed run too.
    errors = [line for line in text.splitlines() if re.match(r"\s*(Error|ERROR)\b", line)]
    if status or errors:
        raise BenchError(f"{deck} failed ({errors[0].strip() if errors else f'exit code {status}'}), see {log}")
    return text


def block_ratios(work, environment):
    figures = figures_of(ngspice("model/blocks.sp", "blocks", work, environment), "the block runs")
    for name in ("g_over_if", "ib_over_if", "fold_ratio"):
        if name not in figures:
            raise BenchError(f"the block runs printed no {name}, see {work / 'blocks.log'}")
        if not figures[name] > 0:
            raise BenchError(f"{name} = {figures[name]} is not positive")
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Fit the model from block runs and compare it with the converter.")
    parser.add_argument("--ratios", action="store_true",
                        help="only the block runs, printing the mirror ratios that the fit takes")
    args = parser.parse_args(argv)
    try:
        for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
            if not os.environ.get(name):
                raise BenchError(f"{name} is not set: the model bench runs under signoff")
        work = Path(os.environ["SIGNOFF_DIR"]).resolve()
        work.mkdir(parents=True, exist_ok=True)
        (work / ".spiceinit").write_text(SPICEINIT)
        environment = dict(os.environ, ROOT=str(ROOT))

        # RATIOS ONLY
        # The G copy and the IB units over IF, without the squarer law runs and the converter,
        # so that a fault in the mirror costs one block run a corner.
        if args.ratios:
            ratios = block_ratios(work, environment)
            print(f"output_ratio = {ratios['g_over_if']:.5g}")
            print(f"feedback_ratio = {ratios['ib_over_if']:.5g}")
            print(f"fold_ratio = {ratios['fold_ratio']:.5g}")
            return 0

        # BLOCKS AND FIT
        blocks = work / "blocks.log"
        ngspice("model/blocks.sp", "blocks", work, environment)
        ngspice("model/sqmean.sp", "sqmean", work, environment)
        include = work / "kowtr_model_fit.svh"
        fit_text = run([sys.executable, str(ROOT / "tools" / "modelfit.py"), str(blocks),
                        str(work / "sqmean.log"), "--out", str(include)], work / "fit.log", work)
        fit = figures_of(fit_text, "the fit")

        # CONVERTER
        ngspice("model/conv16.sp", "conv16", work, environment)
        measured = figures_of(run([sys.executable, str(ROOT / "tools" / "rmserr.py"), "error",
                                   str(work / "conv16.txt"), "--in", "i(vms)", "--pin", "i(vmi)",
                                   "--out", "i(vmo)", *WINDOW, *ROTATION], work / "conv16_error.log", work),
                              "the converter's error")
        transistor_ua = measured.get("mean_out_ua")
        if not transistor_ua or transistor_ua <= 0:
            raise BenchError("the converter's mean output is missing or not positive")

        # MODEL
        image = work / "tb_records.vvp"
        run(["iverilog", "-g2012", "-DKOWTR_MODEL_FIT", "-I", str(work), "-o", str(image),
             str(ROOT / "model" / "kowtr_model.sv"), str(ROOT / "model" / "tb_records.sv")],
            work / "model_build.log", work)
        model = figures_of(run(["vvp", "-n", str(image), "+waveform=sine", "+amplitude=20e-6",
                                "+frequency=16e6", f"+stop_time={STOP_NS}", f"+window={WINDOW_NS}"],
                               work / "model.log", work), "the model")
        for name in ("err_pct", "iout_ua"):
            if name not in model:
                raise BenchError(f"the model printed no {name}, see {work / 'model.log'}")
    except (BenchError, OSError) as error:
        print(f"modelbench: {error}", file=sys.stderr)
        return 1

    print(f"agree_pct = {100 * (model['iout_ua'] / transistor_ua - 1):.4f}")
    print(f"model_err_pct = {model['err_pct']:.4f}")
    print(f"converter_err_pct = {measured['err_pct']:.4f}")
    print(f"model_out_ua = {model['iout_ua']:.4f}")
    print(f"converter_out_ua = {transistor_ua:.4f}")
    print(f"output_ratio = {fit['OUTPUT_RATIO']:.5g}")
    print(f"feedback_ratio = {fit['FEEDBACK_RATIO']:.5g}")
    print(f"fold_ratio = {fit['FOLD_RATIO']:.5g}")
    print(f"tau_us = {fit['TAU'] * 1e6:.4g}")
    print(f"ic_ua = {fit['IC'] * 1e6:.4g}")
    print(f"kin = {fit['KIN']:.5g}")
    print(f"input_pole_mhz = {fit['INPUT_POLE'] * 1e-6:.4g}")
    print(f"law_gain_pct = {fit['LAW_GAIN'] * 100:.4g}")
    print(f"law_excess_ua = {fit['LAW_EXCESS'] * 1e6:.4g}")
    print(f"law_fit_max_pct = {fit['law_fit_max_pct']:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
