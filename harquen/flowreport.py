"""Figures of the decimator's OpenROAD flow, read from its own reports."""

import argparse
import json
import math
import re
import sys
from pathlib import Path

DESIGN = "harquen_sinc3"
PLATFORM = "ihp-sg13g2"
ROUTE_KEYS = ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets")
AREA_KEY = "finish__design__instance__area"
# OpenSTA prints an unconstrained or absent path's slack as a huge number
LARGEST_SLACK_NS = 1e6


class FlowReportError(ValueError):
    """A flow report that is missing or cannot be read."""


def _read_json(path):
    path = Path(path)
    if not path.is_file():
        raise FlowReportError(f"no report {path}")
    try:
        data = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise FlowReportError(f"{path}: not JSON ({error})") from None
    if not isinstance(data, dict):
        raise FlowReportError(f"{path}: not a table of metrics")
    return data


def _count(data, key, path):
    value = data.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) \
            or value < 0 or value != int(value):
        raise FlowReportError(f"{path}: {key} is {value!r}, not a count")
    return int(value)


def route_violations(path):
    """DRC errors plus antenna-violating nets after detailed routing."""
    data = _read_json(path)
    return sum(_count(data, key, path) for key in ROUTE_KEYS)


def cell_area(path):
    """Standard-cell area of the final layout, um2."""
    data = _read_json(path)
    value = data.get(AREA_KEY)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
        raise FlowReportError(f"{path}: {AREA_KEY} is {value!r}")
    return float(value)


def sta_slack(path):
    """Worst of setup and hold slack, ns, from one corner's report of flow/sta_corner.tcl."""
    path = Path(path)
    if not path.is_file():
        raise FlowReportError(f"no report {path}")
    text = path.read_text(errors="replace")
    slacks = {}
    for kind in ("setup", "hold"):
        found = re.findall(rf"^{kind}_slack_ns = (\S+)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise FlowReportError(f"{path}: {kind}_slack_ns appears {len(found)} times, not once")
        try:
            value = float(found[0])
        except ValueError:
            raise FlowReportError(f"{path}: {kind}_slack_ns is {found[0]!r}") from None
        if not math.isfinite(value) or abs(value) >= LARGEST_SLACK_NS:
            raise FlowReportError(f"{path}: {kind}_slack_ns is {found[0]}, so no path was timed")
        slacks[kind] = value
    if not re.search(r"^time unit: ns\s*$", text, re.MULTILINE):
        raise FlowReportError(f"{path}: no 'time unit: ns' line")
    match = re.search(r"^check_setup lines: (\d+)\s*$", text, re.MULTILINE)
    if not match:
        raise FlowReportError(f"{path}: no count of check_setup's lines")
    if int(match.group(1)):
        raise FlowReportError(f"{path}: check_setup found problems (unconstrained or unclocked paths)")
    return min(slacks.values())


def figures(work):
    """The bench's figures from a flow/decimator.sh work folder."""
    work = Path(work)
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    return {
        "violations": route_violations(logs / "5_2_route.json"),
        "slack_slow_ns": sta_slack(work / "sta_slow.rpt"),
        "slack_fast_ns": sta_slack(work / "sta_fast.rpt"),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("work", help="work folder of flow/decimator.sh")
    args = parser.parse_args(argv)
    try:
        values = figures(args.work)
        area = cell_area(Path(args.work) / "logs" / PLATFORM / DESIGN / "base" / "6_report.json")
    except FlowReportError as error:
        print(f"flowreport: {error}", file=sys.stderr)
        return 1
    print(f"violations = {values['violations']}")
    print(f"slack_slow_ns = {values['slack_slow_ns']:.4f}")
    print(f"slack_fast_ns = {values['slack_fast_ns']:.4f}")
    print(f"cell area: {area:.1f} um2")
    return 0


if __name__ == "__main__":
    sys.exit(main())
