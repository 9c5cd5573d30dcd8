import contextlib
import io
import json
import shutil
from pathlib import Path

import pytest

from toolload import load_tool

ROOT = Path(__file__).resolve().parents[1]
TOOL = ROOT / "tools" / "rowtable.py"
CASES = Path(__file__).resolve().parent / "cases" / "rowtable"
CONFIG = "tests/cases/rowtable/demo.toml"


rowtable = load_tool(TOOL)


@pytest.fixture(autouse=True)
def project_root(monkeypatch):
    # Includes are named from the project's root, as signoff reads them.
    monkeypatch.chdir(ROOT)


# HELPERS

def call(*args):
    stdout, stderr = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(stdout), contextlib.redirect_stderr(stderr):
        try:
            code = rowtable.main([str(arg) for arg in args])
        except SystemExit as exit:
            code = exit.code
    return code, stdout.getvalue(), stderr.getvalue()


def copy_runs(tmp_path):
    runs = tmp_path / "runs"
    shutil.copytree(CASES / "runs", runs)
    return runs


def edit_report(runs, change):
    path = runs / "demo" / "report.json"
    report = json.loads(path.read_text())
    change(report["checks"]["spec"]["items"])
    path.write_text(json.dumps(report))


def fails(runs, config=CONFIG):
    with pytest.raises(rowtable.TableError) as error:
        rowtable.table([config], runs)
    return str(error.value)


def cells(text, name):
    lines = text.splitlines()
    start = lines.index(f"   * - {name}")
    return [line.removeprefix("     - ") for line in lines[start + 1:start + 9]]


# KNOWN TABLE

def test_known_table(tmp_path):
    out = tmp_path / "results.rst"
    code, stdout, stderr = call(CONFIG, "--runs", CASES / "runs", "--label", "the demo run", "--out", out)
    assert code == 0, stderr
    assert stdout == "" and stderr == ""
    assert out.read_text() == (CASES / "demo_results.rst").read_text()


def test_known_cells():
    text = rowtable.table([CONFIG], CASES / "runs")
    assert cells(text, "err")[:6] == ["≥ -4 and ≤ 4 %", "-4.257", "-3.241", "-15.75", "-5.986", ""]
    assert cells(text, "err_tt")[-1] == "unmet, pending"
    assert cells(text, "err")[-1] == "unmet"
    assert cells(text, "err_mismatch")[5:] == ["3 samples, -6.927 to -1.1", "converter, squarer and mirror extracted", "met"]
    assert cells(text, "model_agreement")[-2:] == ["model and converter", "not judged"]
    assert cells(text, "crest3_tt")[-1] == "printed (stretch)"
    names = [line.removeprefix("   * - ") for line in text.splitlines() if line.startswith("   * - ")]
    assert names == ["Row", "err_tt", "err", "err_mismatch", "idd_off_85c", "model_agreement", "crest3_tt", "seq_bench"]


def test_values_in_any_order(tmp_path):
    runs = copy_runs(tmp_path)
    path = runs / "demo" / "spec" / "values.csv"
    header, *lines = path.read_text().splitlines(keepends=True)
    path.write_text(header + "".join(reversed(lines)))
    forward = rowtable.table([CONFIG], CASES / "runs")
    backward = rowtable.table([CONFIG], runs)
    # other points are listed as the run wrote them
    assert cells(backward, "idd_off_85c")[5] == "0.004214 (ff_hot temp=85), 0.0021 (tt temp=85)"
    assert backward.replace(cells(backward, "idd_off_85c")[5], cells(forward, "idd_off_85c")[5]) == forward


def test_limit_text():
    assert rowtable.limit_text({"min": -2, "max": 2, "unit": "%"}) == "≥ -2 and ≤ 2 %"
    assert rowtable.limit_text({"min": 1.92}) == "≥ 1.92"
    assert rowtable.limit_text({"max": 250, "unit": "uA"}) == "≤ 250 uA"


# REPORT

def test_row_missing_from_report(tmp_path):
    runs = copy_runs(tmp_path)
    edit_report(runs, lambda items: items.pop(2))
    assert "err_mismatch has no verdict in the report of demo" in fails(runs)


def test_stretch_row_needs_no_verdict(tmp_path):
    runs = copy_runs(tmp_path)
    edit_report(runs, lambda items: items.append({"name": "crest3_tt", "status": "fail"}))
    assert cells(rowtable.table([CONFIG], runs), "crest3_tt")[-1] == "printed (stretch)"


@pytest.mark.parametrize("status", ["skipped", "PASS", None])
def test_unknown_status(tmp_path, status):
    runs = copy_runs(tmp_path)
    edit_report(runs, lambda items: items[1].update(status=status))
    assert "unknown item" in fails(runs)


def test_item_without_name(tmp_path):
    runs = copy_runs(tmp_path)
    edit_report(runs, lambda items: items[1].pop("name"))
    assert "unknown item" in fails(runs)


@pytest.mark.parametrize("text", ["", "{\"checks\": {}}", "{\"checks\": {\"spec\": {\"status\": \"open\"}}}", "[1, "])
def test_report_without_items(tmp_path, text):
    runs = copy_runs(tmp_path)
    (runs / "demo" / "report.json").write_text(text)
    assert "cannot read the spec items" in fails(runs)


def test_report_missing(tmp_path):
    runs = copy_runs(tmp_path)
    (runs / "demo" / "report.json").unlink()
    assert "cannot read the spec items" in fails(runs)


# VALUES

@pytest.mark.parametrize("line", [
    "err,ss_hot,-15.7x5302,%,layout\n",
    "err,ss_hot,,%,layout\n",
    "err,ss_hot\n",
    "err,ss_hot,nan,%,layout\n",
    "err,ss_hot,-15.75302,%,layout,extra\n",
])
def test_garbled_values_line(tmp_path, line):
    runs = copy_runs(tmp_path)
    path = runs / "demo" / "spec" / "values.csv"
    path.write_text(path.read_text().replace("err,ss_hot,-15.75302,%,layout\n", line))
    assert "values.csv: unreadable line 5" in fails(runs)


@pytest.mark.parametrize("text", ["", "where,value\ntt,1\n"])
def test_values_without_header(tmp_path, text):
    runs = copy_runs(tmp_path)
    (runs / "demo" / "spec" / "values.csv").write_text(text)
    assert "the header has no row, where and value" in fails(runs)


def test_values_missing(tmp_path):
    runs = copy_runs(tmp_path)
    (runs / "demo" / "spec" / "values.csv").unlink()
    assert "cannot read" in fails(runs)


# CONFIGURATION

def test_missing_include(tmp_path):
    config = tmp_path / "demo.toml"
    config.write_text('include = "tests/cases/rowtable/none.limits.toml"\n')
    assert "cannot read tests/cases/rowtable/none.limits.toml" in fails(CASES / "runs", config)


def test_garbled_config(tmp_path):
    config = tmp_path / "demo.toml"
    config.write_text("[[spec]\nname = 1\n")
    assert "cannot read" in fails(CASES / "runs", config)


def test_command_failure(tmp_path):
    runs = copy_runs(tmp_path)
    edit_report(runs, lambda items: items.pop(0))
    out = tmp_path / "results.rst"
    code, stdout, stderr = call(CONFIG, "--runs", runs, "--label", "the demo run", "--out", out)
    assert code == 1
    assert stdout == "" and stderr == "rowtable: err_tt has no verdict in the report of demo\n"
    assert not out.exists()
