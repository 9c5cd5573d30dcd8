import os
import subprocess
import sys
from pathlib import Path

import pytest

from toolload import load_tool

TOOL = Path(__file__).resolve().parents[1] / "tools" / "records.py"
CASES = Path(__file__).resolve().parent / "cases" / "records"
SMALL = CASES / "small.csv"


records = load_tool(TOOL)

PRINTED = """VCD info: dumpfile not written
iout_ua = 13.91530
rms_ua = 14.14214
peak_ua = 20.00000
crest_factor = 1.4142
err_pct = -1.6040
"""


# HELPERS

def rewrite(tmp_path, old, new):
    text = SMALL.read_text()
    assert old in text
    path = tmp_path / "records.csv"
    path.write_text(text.replace(old, new, 1))
    return path


def fails_to_read(path):
    with pytest.raises(records.RecordError) as error:
        records.read_csv(path)
    return str(error.value)


# PRINTED FIGURES

def test_figures_parsed():
    figures = records.figures_of(PRINTED, "sine")
    assert figures == {"iout_ua": 13.9153, "rms_ua": 14.14214, "peak_ua": 20.0,
                       "crest_factor": 1.4142, "err_pct": -1.604}


@pytest.mark.parametrize("old, new, words", [
    ("err_pct = -1.6040", "err_pct = -1.6x40", "has no number"),
    ("err_pct = -1.6040", "err_pct = nan", "not finite"),
    ("err_pct = -1.6040", "err_pct = -inf", "not finite"),
    ("err_pct = -1.6040\n", "", "printed no err_pct"),
    ("rms_ua = 14.14214\n", "rms_us = 14.14214\n", "printed no rms_ua"),
])
def test_figures_garbled_or_missing(old, new, words):
    with pytest.raises(records.RecordError) as error:
        records.figures_of(PRINTED.replace(old, new), "sine 20 uA")
    assert words in str(error.value) and "sine 20 uA" in str(error.value)


def test_figures_empty_output():
    with pytest.raises(records.RecordError, match="printed no iout_ua, rms_ua"):
        records.figures_of("", "sine")


# LIMITS AND STATUS

@pytest.mark.parametrize("waveform, amplitude, frequency, crest, limit", [
    ("sine", 20, 16, None, 2),
    ("sine", 5, 16, None, 6),
    ("sine", 5, 4, None, 6),
    ("sine", 5, 24, None, 6),
    ("sine", 10, 8, None, 4),
    ("sine", 20, 4, None, 4),
    ("sine", 20, 24, None, 4),
    ("sine", 20, 2, None, None),
    ("sine", 20, 32, None, None),
    ("sine", 3, 16, None, None),
    ("sine", 25, 16, None, None),
    ("pulse", 20, 4, 1, 5),
    ("pulse", 20, 4, 3, 5),
    ("pulse", 20, 4, 3.5, None),
])
def test_limit_class(waveform, amplitude, frequency, crest, limit):
    assert records.limit_of(waveform, amplitude, frequency, crest)[0] == limit


@pytest.mark.parametrize("limit, error, status", [
    (2, -2.1, "miss"),
    (2, -1.9, "met"),
    (2, 2.1, "miss"),
    (2, 1.9, "met"),
    (2, -2.0, "met"),
    (6, -5.9, "met"),
    (6, -6.1, "miss"),
    (None, -44.0, "no limit"),
])
def test_status(limit, error, status):
    assert records.status_of(limit, error) == status


# TABLES

def test_tables_known():
    rows, fit = records.read_csv(SMALL)
    assert fit == "model/kowtr_model_fit_tt.svh"
    assert records.tables(rows, fit) == (CASES / "small_tables.rst").read_text()


def test_tables_any_row_order():
    rows, fit = records.read_csv(SMALL)
    assert records.tables(rows[::-1], fit) == records.tables(rows, fit)


def test_tables_only_command(tmp_path):
    out = tmp_path / "tables.rst"
    result = subprocess.run([sys.executable, str(TOOL), "--tables-only", "--csv", str(SMALL), "--tables", str(out)],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    assert result.stdout == "rows = 14\n"
    assert out.read_text() == (CASES / "small_tables.rst").read_text()


def test_tables_only_command_fails(tmp_path):
    out = tmp_path / "tables.rst"
    path = rewrite(tmp_path, "-1.811,6", "-1.8x1,6")
    result = subprocess.run([sys.executable, str(TOOL), "--tables-only", "--csv", str(path), "--tables", str(out)],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert result.stderr.startswith("records: ") and "line 3" in result.stderr
    assert not out.exists()


def test_table_hole(tmp_path):
    path = rewrite(tmp_path, "amplitude,sine,20,4,,2,14.1421,1.414,13.9514,-1.349,4,4 to 24 MHz 5 to 20 uA peak,met\n", "")
    rows, fit = records.read_csv(path)
    with pytest.raises(records.RecordError, match="no record at peak_ua 20, frequency_mhz 4"):
        records.tables(rows, fit)


def test_table_duplicate(tmp_path):
    line = "crest,pulse,20,4,3,2,6.5054,3.074,4.9993,-23.151,5,crest factor up to 3 (stretch),miss\n"
    path = rewrite(tmp_path, line, line + line)
    rows, fit = records.read_csv(path)
    with pytest.raises(records.RecordError, match="two records"):
        records.tables(rows, fit)


def test_table_missing_sweep(tmp_path):
    text = "".join(line for line in SMALL.read_text().splitlines(keepends=True) if not line.startswith("chop,"))
    path = tmp_path / "records.csv"
    path.write_text(text)
    rows, fit = records.read_csv(path)
    with pytest.raises(records.RecordError, match="no chop records"):
        records.tables(rows, fit)


# BAD CSV

@pytest.mark.parametrize("old, new, words", [
    ("-1.349,4,", "-1.3.49,4,", ["line 4", "err_pct '-1.3.49' is not a number"]),
    ("3.5355,1.414,3.4715", "3.5355,1.414,nan", ["line 3", "iout_ua is nan"]),
    (",-1.811,6,5 uA peak,met", ",-1.811,6,5 uA peak", ["line 3", "not 13 fields"]),
    (",-1.811,6,5 uA peak,met", ",-1.811,6,5 uA peak,met,met", ["line 3", "not 13 fields"]),
    ("-2.100,2,16 MHz 20 uA peak at typical,miss", "-2.100,2,16 MHz 20 uA peak at typical,met",
     ["line 6", "met", "give '2' (16 MHz 20 uA peak at typical) and miss"]),
    ("-1.900,2,16 MHz 20 uA peak at typical,met", "-1.900,2,16 MHz 20 uA peak at typical,miss",
     ["line 14", "and met"]),
    ("2.000,,outside 4 to 24 MHz,no limit", "2.000,4,outside 4 to 24 MHz,no limit", ["line 10", "give ''"]),
    ("amplitude,sine,5,4,", "amplitude,square,5,4,", ["line 3", "unknown waveform 'square'"]),
    ("crest,pulse,20,4,3,", "crest,pulse,20,4,,", ["line 11", "crest_nominal '' is not a number"]),
    ("# Generated by tools/records.py", "# Written by tools/records.py", ["line 1 does not name the fit"]),
    ("sweep,waveform,peak_ua", "sweep,wave,peak_ua", ["line 2 is not the header"]),
])
def test_bad_csv(tmp_path, old, new, words):
    message = fails_to_read(rewrite(tmp_path, old, new))
    for word in words:
        assert word in message


def test_csv_without_records(tmp_path):
    path = tmp_path / "records.csv"
    path.write_text("".join(SMALL.read_text().splitlines(keepends=True)[:2]))
    assert "no records" in fails_to_read(path)


@pytest.mark.parametrize("text", ["", "\n"])
def test_csv_empty(tmp_path, text):
    path = tmp_path / "records.csv"
    path.write_text(text)
    assert "line 1 does not name the fit" in fails_to_read(path)


def test_csv_missing(tmp_path):
    assert "cannot read" in fails_to_read(tmp_path / "none.csv")


# MODEL RUNS WITH A FAKE SIMULATOR

def fake_tools(tmp_path, monkeypatch, output, code=0):
    folder = tmp_path / "bin"
    folder.mkdir()
    (folder / "printed.txt").write_text(output)
    scripts = {
        "iverilog": "#!/bin/sh\nwhile [ $# -gt 1 ]; do [ \"$1\" = -o ] && : > \"$2\"; shift; done\n",
        "vvp": f"#!/bin/sh\nprintf '%s\\n' \"$@\" > \"{folder}/arguments.txt\"\ncat \"{folder}/printed.txt\"\nexit {code}\n",
    }
    for name, text in scripts.items():
        (folder / name).write_text(text)
        (folder / name).chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    return folder


def test_run_with_fake_vvp(tmp_path, monkeypatch):
    folder = fake_tools(tmp_path, monkeypatch, PRINTED)
    image = records.build(records.ROOT / records.FIT, tmp_path / "work")
    assert image.is_file()
    figures = records.run_model(image, tmp_path / "work", "pulse", 20, 4, 3, 1.5)
    assert figures["err_pct"] == -1.604
    arguments = (folder / "arguments.txt").read_text().split("\n")
    assert arguments[0] == "-n" and arguments[1] == str(image)
    assert arguments[2:-1] == ["+waveform=pulse", "+amplitude=2.000000e-05", "+frequency=4.000000e+06",
                             "+chop_frequency=1.500000e+06", "+crest_factor=3"]


def test_run_fake_vvp_fails(tmp_path, monkeypatch):
    fake_tools(tmp_path, monkeypatch, "ERROR: window of 4000 ns is not a whole number of input periods\n", code=1)
    image = records.build(records.ROOT / records.FIT, tmp_path / "work")
    with pytest.raises(records.RecordError, match="exit code 1 .ERROR: window"):
        records.run_model(image, tmp_path / "work", "sine", 20, 7, None, 2)


def test_run_fake_vvp_garbled(tmp_path, monkeypatch):
    fake_tools(tmp_path, monkeypatch, PRINTED.replace("-1.6040", "-1.6O40"))
    image = records.build(records.ROOT / records.FIT, tmp_path / "work")
    with pytest.raises(records.RecordError, match="sine 20 uA 16 MHz chop 2 MHz: 'err_pct = -1.6O40' has no number"):
        records.run_model(image, tmp_path / "work", "sine", 20, 16, None, 2)


def test_build_without_tools(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(records.RecordError, match="iverilog is not on the PATH"):
        records.build(records.ROOT / records.FIT, tmp_path / "work")
