"""Figures of the stock OpenROAD flow of devtick_trim, from its own reports: python3 -m devtick.flow_report [WORK_HOME]."""

import argparse
import json
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
PLATFORM = "sky130hd"
DESIGN = "devtick_trim"
VARIANT = "base"
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")

ROUTE_JSON = "5_2_route.json"
FINAL_JSON = "6_report.json"
SLACK_REPORT = "6_corner_slack.rpt"

ROUTE_DRC = "detailedroute__route__drc_errors"
FINAL_WS = {"setup": "finish__timing__setup__ws", "hold": "finish__timing__hold__ws"}
STDCELL_COUNT = "finish__design__instance__count__stdcell"
STDCELL_AREA = "finish__design__instance__area__stdcell"
CLASS_COUNT = "finish__design__instance__count__class:"
CLASS_AREA = "finish__design__instance__area__class:"
# physical-only cells inside the stdcell totals, which hold no logic (fill cells are outside them)
PHYSICAL_CLASSES = ("tap_cell", "endcap_cell")

# OpenSTA gives about 1e30 for a corner with no constrained path
UNCONSTRAINED = 1e29
# the report's four decimals against the metrics' own rounding
AGREE_NS = 0.002

SLACK_LINE = re.compile(r"^(\S+)\s+(setup|hold)\s+(\S+)$")


class FlowReportError(ValueError):
    pass


def _number(text, where):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise FlowReportError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise FlowReportError(f"{where}: {text!r} is not a finite number")
    return value


def read_metrics(path):
    path = Path(path)
    if not path.is_file():
        raise FlowReportError(f"{path}: missing (has the flow run to its end? flow/run.sh)")
    try:
        data = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise FlowReportError(f"{path}: not readable as JSON ({error})") from None
    if not isinstance(data, dict):
        raise FlowReportError(f"{path}: not a JSON object of metrics")
    return data


def metric(data, key, path):
    if key not in data:
        raise FlowReportError(f"{path}: no {key}")
    value = data[key]
    if isinstance(value, bool) or not isinstance(value, (int, float, str)):
        raise FlowReportError(f"{path}: {key} is {value!r}, not a number")
    return _number(value, f"{path}: {key}")


def read_corner_slacks(path):
    """{(corner, check): slack_ns} from the report that flow/final_corners.tcl writes."""
    path = Path(path)
    if not path.is_file():
        raise FlowReportError(f"{path}: missing (flow/final_corners.tcl writes it after the final report)")
    slacks = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        where = f"{path}:{number}"
        match = SLACK_LINE.match(line)
        if not match:
            raise FlowReportError(f"{where}: can't parse {line!r} (expected 'CORNER setup|hold SLACK')")
        corner, check, text = match.groups()
        if corner not in CORNERS:
            raise FlowReportError(f"{where}: unknown corner {corner!r} (expected one of {', '.join(CORNERS)})")
        if (corner, check) in slacks:
            raise FlowReportError(f"{where}: {corner} {check} given twice")
        value = _number(text, where)
        if abs(value) >= UNCONSTRAINED:
            raise FlowReportError(f"{where}: {corner} {check} slack {text} means no constrained path")
        slacks[corner, check] = value
    for corner in CORNERS:
        for check in CHECKS:
            if (corner, check) not in slacks:
                raise FlowReportError(f"{path}: no {check} slack for the {corner} corner")
    return slacks


def logic_cells(data, path):
    """(area_um2, cells) of the standard cells less the physical-only ones."""
    area = metric(data, STDCELL_AREA, path)
    count = metric(data, STDCELL_COUNT, path)
    for name in PHYSICAL_CLASSES:
        if CLASS_COUNT + name in data:
            count -= metric(data, CLASS_COUNT + name, path)
            area -= metric(data, CLASS_AREA + name, path)
    if count <= 0 or area <= 0:
        raise FlowReportError(f"{path}: no logic cells left after taking out {', '.join(PHYSICAL_CLASSES)}")
    if count != int(count):
        raise FlowReportError(f"{path}: cell count {count} is not whole")
    return area, int(count)


def figures(work):
    work = Path(work)
    logs = work / "logs" / PLATFORM / DESIGN / VARIANT
    reports = work / "reports" / PLATFORM / DESIGN / VARIANT

    route_path = logs / ROUTE_JSON
    violations = metric(read_metrics(route_path), ROUTE_DRC, route_path)
    if violations < 0 or violations != int(violations):
        raise FlowReportError(f"{route_path}: {ROUTE_DRC} is {violations}, not a count")

    final_path = logs / FINAL_JSON
    final = read_metrics(final_path)
    slacks = read_corner_slacks(reports / SLACK_REPORT)
    worst = {check: min(slacks[corner, check] for corner in CORNERS) for check in CHECKS}
    for check in CHECKS:
        flow_ws = metric(final, FINAL_WS[check], final_path)
        if abs(flow_ws - worst[check]) > AGREE_NS:
            raise FlowReportError(
                f"{reports / SLACK_REPORT}: worst {check} slack {worst[check]:.4f} ns disagrees with "
                f"{FINAL_WS[check]} = {flow_ws} in {final_path} (a stale report?)"
            )
    area, cells = logic_cells(final, final_path)

    result = {
        "route_violations": int(violations),
        "setup_slack_ns": worst["setup"],
        "hold_slack_ns": worst["hold"],
        "area_um2": area,
        "cells": cells,
    }
    for corner in CORNERS:
        for check in CHECKS:
            result[f"{check}_slack_{corner}_ns"] = slacks[corner, check]
    return result


def format_figures(result):
    lines = []
    for name, value in result.items():
        if isinstance(value, int):
            lines.append(f"{name} = {value}")
        elif name == "area_um2":
            lines.append(f"{name} = {value:.2f}")
        else:
            lines.append(f"{name} = {value:.4f}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("work", nargs="?", default=str(ROOT / "build" / "flow"),
                        help="the flow's WORK_HOME (default: build/flow of the project)")
    args = parser.parse_args(argv)
    try:
        result = figures(args.work)
    except FlowReportError as error:
        print(f"flow_report: {error}", file=sys.stderr)
        return 1
    print(format_figures(result))
    return 0


if __name__ == "__main__":
    sys.exit(main())
