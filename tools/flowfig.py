#!/usr/bin/env python3
import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "kowtr_seq.sdc"
CORNERS = ("slow", "fast")


class FlowError(Exception):
    pass


def read(path):
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return path.read_text(errors="replace")


def count(pattern, text, where):
    """The number in the last line that matches, which must be there."""
    found = re.findall(pattern, text, re.MULTILINE)
    if not found:
        raise FlowError(f"no line matching '{pattern}' in {where}")
    return int(found[-1])


# FLOW
def run_flow(work):
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    with open(work / "flow.log", "w") as log:
        status = subprocess.call([str(ROOT / "flow" / "run.sh"), str(work)],
                                 stdout=log, stderr=subprocess.STDOUT)
    if status:
        raise FlowError(f"the flow stopped with exit code {status}, see {work / 'flow.log'}")


def flow_variables(work, names):
    command = ["make", "-s", "-f", os.environ["FLOW_HOME"] + "/Makefile",
               f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}"]
    command += [f"print-{name}" for name in names]
    result = subprocess.run(command, cwd=work, capture_output=True, text=True)
    values = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(": ")
        if name in names:
            values[name] = value.split()
    missing = [name for name in names if not values.get(name)]
    if result.returncode or missing:
        raise FlowError(f"the flow's configuration gives no {', '.join(missing) or 'variables'}")
    return values


# REPORTS
def drc_violations(reports, logs):
    # The router leaves its report empty when it is clean, and its log ends
    # each pass with the count, so both must be there and agree.
    listed = len(re.findall(r"^violation type:", read(reports / "5_route_drc.rpt"), re.MULTILINE))
    counted = count(r"Number of violations = (\d+)", read(logs / "5_2_route.log"), "the routing log")
    if listed != counted:
        raise FlowError(f"the routing report lists {listed} violations and its log {counted}")
    return counted


def antenna_violations(reports, logs):
    # The last check in the log is the one after the router's own repair.
    read(reports / "drt_antennas.log")
    return count(r"ANT-0002\] Found (\d+) net violations", read(logs / "5_2_route.log"), "the routing log")


def slacks(work, results, corner, liberty):
    report = work / f"sta_{corner}.rpt"
    environment = dict(os.environ, FLOW_LIBERTY=liberty, FLOW_RESULTS=str(results), FLOW_SDC=str(SDC))
    with open(report, "w") as log:
        status = subprocess.call(["sta", "-no_splash", "-exit", str(ROOT / "flow" / "sta.tcl")],
                                 stdout=log, stderr=subprocess.STDOUT, env=environment)
    text = read(report)
    if status:
        raise FlowError(f"OpenSTA failed at the {corner} corner, see {report}")
    return slack_figures(text, corner, report)


def slack_figures(text, corner, report):
    if re.search(r"^Error", text, re.MULTILINE):
        raise FlowError(f"OpenSTA failed at the {corner} corner, see {report}")
    unannotated = re.search(r"^Drivers on nets without parasitics: (\d+)$", text, re.MULTILINE)
    if unannotated is None or int(unannotated.group(1)):
        raise FlowError(f"parasitics are missing at the {corner} corner, see {report}")
    problems = re.search(r"^Timing setup problems: (\d+)$", text, re.MULTILINE)
    if problems is None or int(problems.group(1)):
        raise FlowError(f"check_setup finds unconstrained or unclocked paths at the {corner} corner, see {report}")
    figures = []
    for side in ("max", "min"):
        found = re.findall(rf"^worst slack {side} (\S+)", text, re.MULTILINE)
        try:
            value = float(found[-1])
        except (IndexError, ValueError):
            raise FlowError(f"no {side} slack at the {corner} corner in {report}")
        if not math.isfinite(value) or abs(value) > 1e6:
            raise FlowError(f"the {corner} corner has no constrained {side} path, see {report}")
        figures.append(value)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Sequencer through the stock flow, figures for sign-off")
    parser.add_argument("--work", type=Path, default=ROOT / "build" / "flow")
    parser.add_argument("--reports-only", action="store_true", help="read an earlier run in WORK")
    args = parser.parse_args(argv)
    work = args.work.resolve()
    tree = Path("sky130hd") / "kowtr_seq" / "base"

    try:
        if not os.environ.get("FLOW_HOME"):
            raise FlowError("FLOW_HOME is not set")
        if not args.reports_only:
            run_flow(work)
        results = work / "results" / tree
        reports = work / "reports" / tree
        logs = work / "logs" / tree
        for name in ("6_final.odb", "6_final.gds", "6_final.v", "6_final.spef"):
            if not (results / name).is_file():
                raise FlowError(f"{results / name} is missing")
        figures = {
            "drc_violations": drc_violations(reports, logs),
            "antenna_violations": antenna_violations(reports, logs),
        }
        libraries = flow_variables(work, [f"{corner.upper()}_LIB_FILES" for corner in CORNERS])
        for corner in CORNERS:
            liberty = libraries[f"{corner.upper()}_LIB_FILES"]
            if len(liberty) != 1:
                raise FlowError(f"the {corner} corner has {len(liberty)} Liberty files, expected one")
            setup, hold = slacks(work, results, corner, liberty[0])
            figures[f"setup_slack_{corner}_ns"] = setup
            figures[f"hold_slack_{corner}_ns"] = hold
    except (FlowError, OSError) as error:
        print(f"flowfig: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
