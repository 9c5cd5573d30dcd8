import contextlib
import io
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from toolload import executable, load_tool

TOOL = Path(__file__).resolve().parents[1] / "tools" / "flowfig.py"
CASES = Path(__file__).resolve().parent / "cases" / "flow"
TREE = Path("sky130hd") / "kowtr_seq" / "base"
FINAL = ("6_final.odb", "6_final.gds", "6_final.v", "6_final.spef")
FIGURE = re.compile(r"(\w+) = (\S+)")

# corners of the fake OpenSTA runs, as (setup, hold) slack in ns
SLACKS = {"slow": (147.91, 0.375), "fast": (149.204, 0.118)}


flowfig = load_tool(TOOL)


# FAKE FLOW TREE

@pytest.fixture
def work(tmp_path):
    work = tmp_path / "flow"
    results, reports, logs = (work / folder / TREE for folder in ("results", "reports", "logs"))
    for folder in (results, reports, logs):
        folder.mkdir(parents=True)
    for name in FINAL:
        (results / name).touch()
    shutil.copy(CASES / "5_route_drc.rpt", reports)
    (reports / "drt_antennas.log").touch()
    shutil.copy(CASES / "5_2_route.log", logs)
    return work


def folders(work):
    return work / "reports" / TREE, work / "logs" / TREE


def route_log(work, text):
    (work / "logs" / TREE / "5_2_route.log").write_text(text)


def drc_report(work, count):
    entry = "".join((CASES / "5_route_drc.rpt").read_text().splitlines(keepends=True)[:3])
    assert entry.startswith("violation type: ") and entry.count("violation type: ") == 1
    (work / "reports" / TREE / "5_route_drc.rpt").write_text(entry * count)


def passes(*counts):
    return "".join(f"[INFO DRT-0199]   Number of violations = {count}.\n" for count in counts)


def antenna_checks(*counts):
    return "".join(f"[INFO ANT-0002] Found {count} net violations.\n[INFO ANT-0001] Found {count} pin violations.\n"
                   for count in counts)


def flow_error(function, *args):
    with pytest.raises(flowfig.FlowError) as error:
        function(*args)
    return str(error.value)


# DRC

def test_drc_case(work):
    assert flowfig.drc_violations(*folders(work)) == 2


def test_drc_clean(work):
    drc_report(work, 0)
    route_log(work, passes(5, 4, 0))
    assert flowfig.drc_violations(*folders(work)) == 0


@pytest.mark.parametrize("listed, counted", [(2, 3), (3, 2), (0, 1), (1, 0)])
def test_drc_disagreement(work, listed, counted):
    drc_report(work, listed)
    route_log(work, passes(counted))
    message = flow_error(flowfig.drc_violations, *folders(work))
    assert f"lists {listed} violations and its log {counted}" in message


@pytest.mark.parametrize("counts, final", [((3, 0), 0), ((0, 3), 3)])
def test_drc_last_pass(work, counts, final):
    drc_report(work, final)
    route_log(work, passes(*counts))
    assert flowfig.drc_violations(*folders(work)) == final


def test_drc_without_count(work):
    route_log(work, antenna_checks(0))
    assert "no line matching" in flow_error(flowfig.drc_violations, *folders(work))


@pytest.mark.parametrize("path", ["reports/sky130hd/kowtr_seq/base/5_route_drc.rpt",
                                  "logs/sky130hd/kowtr_seq/base/5_2_route.log"])
def test_drc_missing_file(work, path):
    (work / path).unlink()
    assert f"{work / path} is missing" in flow_error(flowfig.drc_violations, *folders(work))


# ANTENNAS

def test_antenna_case(work):
    assert flowfig.antenna_violations(*folders(work)) == 1


@pytest.mark.parametrize("counts, final", [((3, 1), 1), ((1, 3), 3), ((2, 0), 0)])
def test_antenna_last_check(work, counts, final):
    route_log(work, passes(0) + antenna_checks(*counts))
    assert flowfig.antenna_violations(*folders(work)) == final


def test_antenna_without_check(work):
    route_log(work, passes(0))
    assert "no line matching" in flow_error(flowfig.antenna_violations, *folders(work))


@pytest.mark.parametrize("path", ["reports/sky130hd/kowtr_seq/base/drt_antennas.log",
                                  "logs/sky130hd/kowtr_seq/base/5_2_route.log"])
def test_antenna_missing_file(work, path):
    (work / path).unlink()
    assert f"{work / path} is missing" in flow_error(flowfig.antenna_violations, *folders(work))


# SLACK REPORT

def sta_report(setup=147.91, hold=0.375, unannotated="0", problems="0"):
    text = (CASES / "sta_slow.rpt").read_text()
    text = text.replace("worst slack max 147.910", f"worst slack max {setup}")
    text = text.replace("worst slack min 0.375", f"worst slack min {hold}")
    text = text.replace("parasitics: 0", f"parasitics: {unannotated}")
    return text.replace("setup problems: 0", f"setup problems: {problems}")


def slack_error(text):
    return flow_error(flowfig.slack_figures, text, "slow", "sta_slow.rpt")


def test_slack_case():
    text = (CASES / "sta_slow.rpt").read_text()
    assert flowfig.slack_figures(text, "slow", "sta_slow.rpt") == [147.91, 0.375]


@pytest.mark.parametrize("setup, hold", [(-0.25, 0.4), (0.4, -0.25)])
def test_slack_signs(setup, hold):
    assert flowfig.slack_figures(sta_report(setup, hold), "slow", "sta_slow.rpt") == [setup, hold]


def test_slack_sides_in_either_order():
    text = sta_report().replace("worst slack max 147.910\n", "") + "worst slack max 147.910\n"
    assert text.rstrip().endswith("worst slack max 147.910")
    assert flowfig.slack_figures(text, "slow", "sta_slow.rpt") == [147.91, 0.375]


@pytest.mark.parametrize("first, last", [(3.5, 2.5), (2.5, 3.5)])
def test_slack_last_report(first, last):
    text = sta_report(setup=first, hold=first) + f"worst slack max {last}\nworst slack min {last}\n"
    assert flowfig.slack_figures(text, "slow", "sta_slow.rpt") == [last, last]


@pytest.mark.parametrize("unannotated", ["1", "12"])
def test_unannotated_drivers(unannotated):
    assert "parasitics are missing at the slow corner" in slack_error(sta_report(unannotated=unannotated))


def test_unannotated_count_missing():
    text = sta_report().replace("Drivers on nets without parasitics: 0\n", "")
    assert "parasitics are missing" in slack_error(text)


@pytest.mark.parametrize("problems", ["1", "3"])
def test_setup_problems(problems):
    assert "check_setup finds unconstrained" in slack_error(sta_report(problems=problems))


def test_setup_problems_missing():
    text = sta_report().replace("Timing setup problems: 0\n", "")
    assert "check_setup finds unconstrained" in slack_error(text)


@pytest.mark.parametrize("setup, hold, side", [
    ("1e+30", "0.375", "max"),
    ("147.910", "-1e+30", "min"),
    ("1000000015047466219876688855040.000", "0.375", "max"),
    ("INF", "0.375", "max"),
    ("147.910", "-INF", "min"),
    ("147.910", "nan", "min"),
])
def test_no_constrained_path(setup, hold, side):
    message = slack_error(sta_report(setup, hold))
    assert f"no constrained {side} path" in message


@pytest.mark.parametrize("setup, hold, side", [("abc", "0.375", "max"), ("147.910", "", "min")])
def test_slack_garbled(setup, hold, side):
    assert f"no {side} slack at the slow corner" in slack_error(sta_report(setup, hold))


def test_slack_line_missing():
    text = sta_report().replace("worst slack min 0.375\n", "")
    assert "no min slack" in slack_error(text)


def test_sta_error_line():
    text = "Error: sta.tcl, 3 cannot read file 6_final.v\n" + sta_report()
    assert "OpenSTA failed at the slow corner" in slack_error(text)


# WHOLE SCRIPT ON AN EARLIER RUN
# make and sta are replaced by scripts on PATH, so the corners' Liberty files
# and reports are known.


@pytest.fixture
def tools(tmp_path, monkeypatch):
    folder = tmp_path / "bin"
    folder.mkdir()
    for corner, (setup, hold) in SLACKS.items():
        (folder / f"{corner}.rpt").write_text(sta_report(setup, hold))
    executable(folder / "make", """#!/bin/sh
for argument in "$@"; do
  case $argument in print-*) name=${argument#print-}; echo "$name: /libs/$name.lib" ;; esac
done
""")
    executable(folder / "sta", """#!/bin/sh
test -f "$FLOW_RESULTS/6_final.v" && test -f "$FLOW_SDC" || exit 2
case $FLOW_LIBERTY in
  /libs/SLOW_LIB_FILES.lib) cat "$(dirname "$0")/slow.rpt" ;;
  /libs/FAST_LIB_FILES.lib) cat "$(dirname "$0")/fast.rpt" ;;
  *) echo "Error: no such library $FLOW_LIBERTY"; exit 1 ;;
esac
""")
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "orfs"))
    return folder


def call(*args):
    stdout, stderr = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(stdout), contextlib.redirect_stderr(stderr):
        try:
            code = flowfig.main([str(arg) for arg in args])
        except SystemExit as exit:
            code = exit.code
    return code, stdout.getvalue(), stderr.getvalue()


def reports_only(work):
    code, stdout, stderr = call("--reports-only", "--work", work)
    assert code == 0, stderr
    figures = {}
    for line in stdout.splitlines():
        match = FIGURE.fullmatch(line)
        assert match, f"unparsed output line: {line!r}"
        figures[match.group(1)] = float(match.group(2))
    return figures


def fails(work):
    code, stdout, stderr = call("--reports-only", "--work", work)
    assert code == 1
    assert stdout == ""
    assert stderr.startswith("flowfig: ") and stderr.count("\n") == 1, stderr
    return stderr


def test_reports_only(work, tools):
    assert reports_only(work) == {
        "drc_violations": 2,
        "antenna_violations": 1,
        "setup_slack_slow_ns": 147.91,
        "hold_slack_slow_ns": 0.375,
        "setup_slack_fast_ns": 149.204,
        "hold_slack_fast_ns": 0.118,
    }
    assert (work / "sta_slow.rpt").read_text() == (tools / "slow.rpt").read_text()


def test_corners_swapped(work, tools):
    (tools / "slow.rpt").rename(tools / "spare.rpt")
    (tools / "fast.rpt").rename(tools / "slow.rpt")
    (tools / "spare.rpt").rename(tools / "fast.rpt")
    figures = reports_only(work)
    assert figures["setup_slack_slow_ns"] == 149.204 and figures["hold_slack_slow_ns"] == 0.118
    assert figures["setup_slack_fast_ns"] == 147.91 and figures["hold_slack_fast_ns"] == 0.375


@pytest.mark.parametrize("name", FINAL)
def test_final_file_missing(work, tools, name):
    (work / "results" / TREE / name).unlink()
    assert f"{name} is missing" in fails(work)


def test_flow_home_unset(work, tools, monkeypatch):
    monkeypatch.delenv("FLOW_HOME")
    assert "FLOW_HOME is not set" in fails(work)


def test_sta_failure(work, tools):
    (tools / "fast.rpt").write_text(sta_report())
    executable(tools / "sta", "#!/bin/sh\ncat \"$(dirname \"$0\")/fast.rpt\"\nexit 1\n")
    assert "OpenSTA failed at the slow corner" in fails(work)


def test_two_liberty_files(work, tools):
    executable(tools / "make", "#!/bin/sh\necho 'SLOW_LIB_FILES: /libs/a.lib /libs/b.lib'\n"
                               "echo 'FAST_LIB_FILES: /libs/FAST_LIB_FILES.lib'\n")
    assert "the slow corner has 2 Liberty files" in fails(work)


@pytest.mark.parametrize("script", [
    "#!/bin/sh\necho 'FAST_LIB_FILES: /libs/FAST_LIB_FILES.lib'\n",
    "#!/bin/sh\necho 'SLOW_LIB_FILES: /libs/SLOW_LIB_FILES.lib'\n"
    "echo 'FAST_LIB_FILES: /libs/FAST_LIB_FILES.lib'\nexit 2\n",
])
def test_flow_variables_missing(work, tools, script):
    executable(tools / "make", script)
    assert "the flow's configuration gives no" in fails(work)


def test_drc_disagreement_stops_script(work, tools):
    drc_report(work, 1)
    assert "lists 1 violations and its log 2" in fails(work)
    assert not (work / "sta_slow.rpt").exists()


def test_process_usage():
    result = subprocess.run([sys.executable, str(TOOL), "--work"], capture_output=True, text=True, timeout=60)
    assert result.returncode == 2
    assert "--work" in result.stderr and result.stdout == ""
