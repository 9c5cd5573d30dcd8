import contextlib
import io
import math
import os
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from toolload import executable, load_tool

TOOL = Path(__file__).resolve().parents[1] / "tools" / "modelbench.py"
CASES = Path(__file__).resolve().parent / "cases" / "model"
FIGURE = re.compile(r"(\w+) = (\S+)")
SIGNOFF = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")

PERIOD = 62.5e-9
PEAK = 20e-6
CONVERTER_OUT = 14.0e-6  # A, of the fake converter run
MODEL_OUT = 14.1e-6  # A, of the fake model run


modelbench = load_tool(TOOL)


def bench_error(function, *args):
    with pytest.raises(modelbench.BenchError) as error:
        function(*args)
    return str(error.value)


# FIGURE PARSER

def test_figures():
    text = "Note: Simulation executed\nagree_pct = -0.25\n  iout_ua =  14.1 \nx = 1e-3 from= 2\nTAU = 7.25e-06\n"
    assert modelbench.figures_of(text, "the model") == {"agree_pct": -0.25, "iout_ua": 14.1, "TAU": 7.25e-6}


@pytest.mark.parametrize("line, words", [
    ("agree_pct = 0.2x", "'agree_pct = 0.2x' has no number"),
    ("agree_pct = -", "'agree_pct = -' has no number"),
    ("agree_pct = nan", "'agree_pct = nan' is not finite"),
    ("agree_pct = -inf", "'agree_pct = -inf' is not finite"),
])
def test_garbled_figure(line, words):
    message = bench_error(modelbench.figures_of, f"iout_ua = 14.1\n{line}\n", "the model")
    assert message.startswith("the model: ") and words in message


# NGSPICE RUNS
# A script named ngspice on PATH prints the given log and exits with the given code.

@pytest.fixture
def fake_ngspice(tmp_path):
    folder = tmp_path / "bin"
    folder.mkdir()
    work = tmp_path / "work"
    work.mkdir()
    environment = dict(os.environ, PATH=f"{folder}{os.pathsep}{os.environ['PATH']}")

    def run(log, status=0):
        (folder / "log.txt").write_text(log)
        executable(folder / "ngspice", f'#!/bin/sh\necho "cwd $PWD"\necho "args $*"\n'
                                       f'cat "$(dirname "$0")/log.txt"\nexit {status}\n')
        return modelbench.ngspice("model/blocks.sp", "blocks", work, environment)

    return run, work


def test_ngspice_clean(fake_ngspice):
    run, work = fake_ngspice
    log = "Warning: redefinition of .subckt, ignored\nNote: no errors here\ntau_us = 7.25\n"
    text = run(log)
    assert text == (work / "blocks.log").read_text()
    assert f"cwd {work}\n" in text
    assert f"args -b {modelbench.ROOT / 'model' / 'blocks.sp'}\n" in text
    assert text.endswith(log)


@pytest.mark.parametrize("line", [
    "Error: no such vector vout",
    "ERROR: measure mlev failed",
    "  Error on line 12 : unknown parameter",
    "Error",
])
def test_ngspice_error_line(fake_ngspice, line):
    run, work = fake_ngspice
    message = bench_error(run, f"tau_us = 7.25\n{line}\nNote: Simulation executed\n")
    assert f"model/blocks.sp failed ({line.strip()})" in message
    assert str(work / "blocks.log") in message


@pytest.mark.parametrize("status", [1, 134])
def test_ngspice_exit_code(fake_ngspice, status):
    run, _ = fake_ngspice
    assert f"failed (exit code {status})" in bench_error(run, "tau_us = 7.25\n", status)


def test_ngspice_missing(tmp_path):
    environment = dict(os.environ, PATH=str(tmp_path))
    with pytest.raises(OSError):
        modelbench.ngspice("model/blocks.sp", "blocks", tmp_path, environment)


def test_run_exit_code(tmp_path):
    script = executable(tmp_path / "step", "#!/bin/sh\necho iout_ua = 14.1\nexit 3\n")
    message = bench_error(modelbench.run, [script], tmp_path / "step.log", tmp_path)
    assert "stopped with exit code 3" in message
    assert (tmp_path / "step.log").read_text() == "iout_ua = 14.1\n"


# WHOLE BENCH
# ngspice, iverilog and vvp are replaced by scripts on PATH. The fit and the
# converter's error run for real on the block logs of cases/model and a
# converter output of known mean.

FAKE_NGSPICE = """#!/bin/sh
here=$(dirname "$0")
case $(basename "$2") in
  blocks.sp) cat "$here/blocks.log" ;;
  sqmean.sp) cat "$here/sqmean.log" ;;
  conv16.sp) cp "$here/conv16.txt" conv16.txt && echo "No. of Data Rows : 1" ;;
  *) echo "Error: unknown deck $2" ;;
esac
"""

FAKE_IVERILOG = """#!/bin/sh
while [ $# -gt 0 ]; do
  case $1 in
    -o) image=$2; shift ;;
    -I) include=$2/kowtr_model_fit.svh; shift ;;
    -DKOWTR_MODEL_FIT) defined=yes ;;
  esac
  shift
done
test "$defined" = yes && test -f "$include" || { echo "no fitted parameters"; exit 1; }
cp "$include" "$image"
"""

FAKE_VVP = """#!/bin/sh
grep -q KOWTR_MODEL_PARAMETERS "$2" || exit 1
case " $* " in
  *" +stop_time=23000 +window=3000 "*) ;;
  *) echo "not the converter's window: $*"; exit 1 ;;
esac
echo "iout_ua = 14.1000"
echo "rms_ua = 14.1421"
echo "err_pct = -0.298"
"""


def converter_output(path, lost=None):
    # The rotation passes its token every 3 us. lost = (start, end) clears it.
    time = np.linspace(0, 23e-6, 14721)
    source = PEAK * np.sin(2 * np.pi * time / PERIOD)
    output = np.full(time.size, CONVERTER_OUT)
    state = np.floor(time / 3e-6).astype(int) % 3
    lines = [np.where(state == unit, 1.8, 0.0) for unit in range(3)]
    if lost:
        inside = (time >= lost[0]) & (time < lost[1])
        for line in lines:
            line[inside] = 0.0
    columns = [time, source, time, source, time, output]
    for line in lines:
        columns += [time, line]
    data = np.column_stack(columns)
    header = "time i(vms) time i(vmi) time i(vmo) time v(xdut.r0) time v(xdut.r1) time v(xdut.r2)"
    np.savetxt(path, data, fmt="%.12e", header=header, comments="")


@pytest.fixture
def bench(tmp_path, monkeypatch):
    folder = tmp_path / "bin"
    folder.mkdir()
    for name in ("blocks.log", "sqmean.log"):
        shutil.copy(CASES / name, folder)
    executable(folder / "ngspice", FAKE_NGSPICE)
    executable(folder / "iverilog", FAKE_IVERILOG)
    executable(folder / "vvp", FAKE_VVP)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setenv("OPENBLAS_NUM_THREADS", "1")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "netlist.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "work"))
    return folder


def call(*arguments):
    stdout, stderr = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(stdout), contextlib.redirect_stderr(stderr):
        code = modelbench.main(list(arguments))
    return code, stdout.getvalue(), stderr.getvalue()


def fails(*arguments):
    code, stdout, stderr = call(*arguments)
    assert code == 1
    assert stdout == ""
    assert stderr.startswith("modelbench: ") and stderr.count("\n") == 1, stderr
    return stderr


def test_whole_bench(bench, tmp_path):
    converter_output(bench / "conv16.txt")
    code, stdout, stderr = call()
    assert code == 0, stderr
    figures = {}
    for line in stdout.splitlines():
        match = FIGURE.fullmatch(line)
        assert match, f"unparsed output line: {line!r}"
        figures[match.group(1)] = float(match.group(2))
    assert list(figures) == ["agree_pct", "model_err_pct", "converter_err_pct", "model_out_ua", "converter_out_ua",
                             "output_ratio", "feedback_ratio", "fold_ratio", "tau_us", "ic_ua", "kin",
                             "input_pole_mhz", "law_gain_pct", "law_excess_ua", "law_fit_max_pct"]
    assert figures["agree_pct"] == pytest.approx(100 * (MODEL_OUT / CONVERTER_OUT - 1), abs=1e-3)
    assert figures["model_err_pct"] == -0.298
    assert figures["converter_err_pct"] == pytest.approx(100 * (CONVERTER_OUT / (PEAK / math.sqrt(2)) - 1), abs=2e-4)
    assert figures["model_out_ua"] == 14.1
    assert figures["converter_out_ua"] == 14.0
    assert figures["output_ratio"] == 15.5
    assert figures["feedback_ratio"] == 16.25
    assert figures["fold_ratio"] == 0.995
    assert figures["tau_us"] == 7.25
    assert figures["ic_ua"] == 0.4
    assert figures["kin"] == 1.98
    assert figures["input_pole_mhz"] == pytest.approx(160, abs=0.1)
    assert figures["law_gain_pct"] == pytest.approx(20, abs=0.01)
    assert figures["law_excess_ua"] == pytest.approx(0.15, abs=1e-4)
    assert (tmp_path / "work" / ".spiceinit").read_text().startswith("set num_threads=1\n")


def test_converter_rotation_lost(bench, tmp_path):
    converter_output(bench / "conv16.txt", lost=(11.8e-6, 12.1e-6))
    message = fails()
    assert "rmserr.py error" in message and "stopped with exit code 1" in message
    log = (tmp_path / "work" / "conv16_error.log").read_text()
    assert "the input rotation held 0 select lines high for" in log and "from 11.80" in log


def test_block_run_fails(bench):
    executable(bench / "ngspice", FAKE_NGSPICE.replace('cat "$here/sqmean.log"', 'echo "Error: no such vector mlev"'))
    message = fails()
    assert "model/sqmean.sp failed (Error: no such vector mlev)" in message


@pytest.mark.parametrize("name", SIGNOFF)
@pytest.mark.parametrize("value", [None, ""])
def test_signoff_variable_missing(bench, monkeypatch, name, value):
    if value is None:
        monkeypatch.delenv(name)
    else:
        monkeypatch.setenv(name, value)
    assert f"{name} is not set" in fails()
    assert not (bench.parent / "work").exists()


# RATIOS ONLY
# The fake ngspice knows blocks.sp alone here, so any other run fails the bench.

def test_ratios(bench, tmp_path):
    executable(bench / "ngspice", FAKE_NGSPICE.replace("sqmean.sp)", "nothing.sp)").replace("conv16.sp)", "none.sp)"))
    code, stdout, stderr = call("--ratios")
    assert code == 0, stderr
    assert stdout == "output_ratio = 15.5\nfeedback_ratio = 16.25\nfold_ratio = 0.995\n"
    assert not (tmp_path / "work" / "conv16.txt").exists()


@pytest.mark.parametrize("edit, words", [
    (("g_over_if", "g_copy"), "printed no g_over_if"),
    (("ib_over_if = 1.625", "ib_over_if = -1.625"), "ib_over_if = -16.25 is not positive"),
    (("fold_ratio = 9.95", "fold_ratio = 9.9x"), "'fold_ratio = 9.9x0000e-01' has no number"),
])
def test_ratios_garbled(bench, edit, words):
    log = (bench / "blocks.log").read_text()
    assert edit[0] in log
    (bench / "blocks.log").write_text(log.replace(*edit))
    assert words in fails("--ratios")


def test_ratios_block_run_fails(bench):
    executable(bench / "ngspice", FAKE_NGSPICE.replace('cat "$here/blocks.log"', "exit 2"))
    assert "model/blocks.sp failed (exit code 2)" in fails("--ratios")
