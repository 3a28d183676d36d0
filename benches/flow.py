#!/usr/bin/env python3
"""Ilotra trim register flow bench"""

import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

SLACKS = ("setup_slack_slow", "hold_slack_slow", "setup_slack_fast", "hold_slack_fast")
DESIGN = "ihp-sg13g2/ilotra_trim/base"


class FlowError(Exception):
    pass


def parse_report(text):
    """Slacks and the antenna count that flow/report.tcl prints, each exactly once."""
    figures = {}
    for name in SLACKS + ("antenna_violations",):
        values = re.findall(rf"^{name} = (\S+)$", text, re.MULTILINE)
        if len(values) != 1:
            raise FlowError(f"expected one '{name} = number' line in the timing report, found {len(values)}")
        try:
            figures[name] = float(values[0])
        except ValueError:
            raise FlowError(f"unparsed {name} {values[0]!r}") from None
        if not math.isfinite(figures[name]):
            raise FlowError(f"{name} is {values[0]}: no path was timed")
    if figures["antenna_violations"] < 0 or figures["antenna_violations"] != int(figures["antenna_violations"]):
        raise FlowError(f"antenna count {figures['antenna_violations']} is not a count")
    return figures


def worst_slack(figures):
    return min(figures[name] for name in SLACKS)


def count_route_violations(report_text, metrics):
    """Violations in the router's DRC report, which must agree with its metric."""
    listed = len(re.findall(r"^\s*violation type:", report_text, re.MULTILINE | re.IGNORECASE))
    key = "detailedroute__route__drc_errors"
    if key not in metrics:
        raise FlowError(f"no {key} in the routing metrics")
    if int(metrics[key]) != listed:
        raise FlowError(f"the router reports {metrics[key]} DRC errors but lists {listed}")
    return listed


def read_file(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path}: missing")
    return path.read_text()


def read_json(path):
    try:
        return json.loads(read_file(path))
    except json.JSONDecodeError as error:
        raise FlowError(f"{path}: unparsed ({error})") from None


def main():
    root = Path.cwd()
    work = root / "build/flow"
    try:
        for tool in ("openroad", "yosys", "make"):
            if shutil.which(tool) is None:
                raise FlowError(f"missing tool: {tool}")
        print("flow: running flow/run.sh", file=sys.stderr)
        status = subprocess.run(["bash", str(root / "flow/run.sh")], stdout=sys.stderr, stderr=sys.stderr).returncode
        if status != 0:
            raise FlowError(f"flow/run.sh exited with {status}")
        figures = parse_report(read_file(work / "report.log"))
        drc = count_route_violations(read_file(work / f"reports/{DESIGN}/5_route_drc.rpt"),
                                     read_json(work / f"logs/{DESIGN}/5_2_route.json"))
        final = read_json(work / f"logs/{DESIGN}/6_report.json")
        cells = final.get("finish__design__instance__count__stdcell")
        area = final.get("finish__design__instance__area__stdcell")
        if cells is None or area is None:
            raise FlowError("no cell count or area in the final report")
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    print(f"slack_ns = {worst_slack(figures):.4f}")
    print(f"violations = {drc + int(figures['antenna_violations'])}")
    for name in SLACKS:
        print(f"{name}_ns = {figures[name]:.4f}")
    print(f"route_violations = {drc}")
    print(f"antenna_violations = {int(figures['antenna_violations'])}")
    print(f"cells = {int(cells)}")
    print(f"area_um2 = {float(area):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
