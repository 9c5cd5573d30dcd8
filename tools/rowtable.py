#!/usr/bin/env python3
import argparse
import csv
import json
import math
import sys
import tomllib
from pathlib import Path

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]

# where each bench's figure comes from
SOURCES = {
    "model": "model and converter",
    "gratio": "block runs, mirror extracted",
    "seq": "RTL in Icarus",
    "flow": "routed sequencer",
    "fbratio": "extracted block",
    "sqdc": "extracted block",
}
CONVERTER = "converter, squarer and mirror extracted"

# signoff's verdict on a row, as the table words it
STATUS = {"pass": "met", "fail": "unmet", "n/a": "not judged"}


class TableError(Exception):
    pass


def rows_of(config):
    """Every [[spec]] row of a configuration and the files it includes, in order."""
    path = Path(config)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise TableError(f"cannot read {config}: {error}") from None
    rows = []
    if "include" in data:
        rows += rows_of(data["include"])
    rows += data.get("spec", [])
    return rows


def values_of(path):
    values = {}
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            if not {"row", "where", "value"} <= set(reader.fieldnames or []):
                raise TableError(f"{path}: the header has no row, where and value")
            for record in reader:
                try:
                    value = float(record["value"])
                except (TypeError, ValueError):
                    value = math.nan
                if None in record or None in record.values() or not math.isfinite(value):
                    raise TableError(f"{path}: unreadable line {reader.line_num}")
                values.setdefault(record["row"], []).append((record["where"], value))
    except OSError as error:
        raise TableError(f"cannot read {path}: {error.strerror}") from None
    return values


def verdicts_of(path):
    """Each row's status in signoff's own report, with 'pending' where the row is listed."""
    try:
        report = json.loads(Path(path).read_text())
        items = report["checks"]["spec"]["items"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise TableError(f"cannot read the spec items of {path}: {error}") from None
    verdicts = {}
    for item in items:
        try:
            status = STATUS[item["status"]]
            name = item["name"]
        except (KeyError, TypeError):
            raise TableError(f"{path}: unknown item {item}") from None
        if item.get("pending"):
            status += ", pending"
        verdicts[name] = status
    return verdicts


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"≥ {row['min']:g}")
    if "max" in row:
        parts.append(f"≤ {row['max']:g}")
    return " and ".join(parts) + (f" {row['unit']}" if row.get("unit") else "")


def cells_of(row, found):
    by_corner = {where: value for where, value in found if where in CORNERS}
    samples = [value for where, value in found if "sample" in where]
    others = [(where, value) for where, value in found if where not in CORNERS and "sample" not in where]
    cells = [f"{by_corner[corner]:.4g}" if corner in by_corner else "" for corner in CORNERS]
    extra = ""
    if samples:
        extra = f"{len(samples)} samples, {min(samples):.4g} to {max(samples):.4g}"
    elif others:
        extra = ", ".join(f"{value:.4g} ({where})" for where, value in others)
    return cells, extra


def table(configs, runs):
    lines = [".. list-table::", "   :header-rows: 1", "",
             "   * - Row", "     - Limit", *[f"     - {corner}" for corner in CORNERS],
             "     - Samples or other points", "     - From", "     - Status"]
    for config in configs:
        name = Path(config).stem
        values = values_of(Path(runs) / name / "spec" / "values.csv")
        verdicts = verdicts_of(Path(runs) / name / "report.json")
        for row in rows_of(config):
            found = values.get(row["name"], [])
            bench = row["figure"].split(".")[0]
            source = SOURCES.get(bench, CONVERTER)
            # A stretch row gates nothing, so signoff prints it without a verdict.
            if row.get("stretch"):
                status = "printed (stretch)"
            elif row["name"] in verdicts:
                status = verdicts[row["name"]]
            else:
                raise TableError(f"{row['name']} has no verdict in the report of {name}")
            cells, extra = cells_of(row, found)
            lines += [f"   * - {row['name']}", f"     - {limit_text(row)}",
                      *[f"     - {cell}" for cell in cells], f"     - {extra}",
                      f"     - {source}", f"     - {status}"]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Results table of a sign-off run for the datasheet.")
    parser.add_argument("configs", nargs="+", help="signoff configurations, in table order")
    parser.add_argument("--runs", default="build/signoff", help="folder holding NAME/spec/values.csv")
    parser.add_argument("--label", required=True, help="the run, for the table's first line")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    try:
        body = table(args.configs, args.runs)
    except TableError as error:
        print(f"rowtable: {error}", file=sys.stderr)
        return 1
    header = (f".. Generated by tools/rowtable.py from {args.label}; do not edit.\n\n"
              f"Figures of {args.label}.\n\n")
    Path(args.out).write_text(header + body)
    return 0


if __name__ == "__main__":
    sys.exit(main())
