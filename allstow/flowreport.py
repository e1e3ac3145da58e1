"""Figures of the logic's OpenROAD flow, read from the flow's own reports of the routed design."""

import argparse
import math
import re
import sys
from pathlib import Path

PLATFORM = "ihp-sg13g2"
DESIGN = "allstow_ctrl"
VARIANT = "base"
CORNERS = ("slow", "fast")

# a slack this large means that the corner timed no path
LARGEST_SLACK_NS = 1000.0


class ReportError(Exception):
    pass


def number(word, what):
    try:
        value = float(word)
    except ValueError:
        raise ReportError(f"{what} is not a number: {word!r}") from None
    if not math.isfinite(value) or abs(value) > LARGEST_SLACK_NS:
        raise ReportError(f"{what} times no path: {word}")
    return value


def corner_slack(text):
    """Setup and hold slack (ns) of each corner, from the corner report that the final step writes."""
    slack = {}
    for count, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        match = re.fullmatch(r"(\w+) setup (\S+) hold (\S+)", line.strip())
        if not match:
            raise ReportError(f"corner report, line {count} not understood: {line!r}")
        corner = match.group(1)
        if corner in slack:
            raise ReportError(f"corner report names {corner} twice")
        slack[corner] = (
            number(match.group(2), f"setup slack at {corner}"),
            number(match.group(3), f"hold slack at {corner}"),
        )
    missing = [corner for corner in CORNERS if corner not in slack]
    if missing:
        raise ReportError(f"corner report has no line for {', '.join(missing)}")
    return slack


def stock_worst_setup(text):
    """Worst setup slack (ns) in the stock finish report, over every corner of the session."""
    section = re.search(r"^finish report_worst_slack\n-+\n(.*?)(?:\n=+|\Z)", text, re.M | re.S)
    if not section:
        raise ReportError("finish report has no report_worst_slack section")
    match = re.fullmatch(r"worst slack max (\S+)", section.group(1).strip())
    if not match:
        raise ReportError(f"finish report's worst slack not understood: {section.group(1).strip()!r}")
    return number(match.group(1), "the finish report's worst slack")


def route_violations(log, drc):
    """Violations left by the detailed router: its log's last count, which its DRC report must list."""
    if "DRT-0198" not in log:
        raise ReportError("the detailed router's log has no end (DRT-0198)")
    counts = re.findall(r"Number of violations = (\d+)\.", log)
    if not counts:
        raise ReportError("the detailed router's log gives no count of violations")
    left = int(counts[-1])
    listed = len(re.findall(r"^\s*violation type:", drc, re.M))
    if listed != left:
        raise ReportError(f"the router's log leaves {left} violations and its DRC report lists {listed}")
    return left


def read(path):
    if not path.is_file():
        raise ReportError(f"no {path}")
    return path.read_text()


def figures(work):
    """setup_slack_ns, hold_slack_ns and route_violations of a run folder, with each corner's slack."""
    reports = work / "reports" / PLATFORM / DESIGN / VARIANT
    logs = work / "logs" / PLATFORM / DESIGN / VARIANT
    slack = corner_slack(read(reports / "6_corner_slack.rpt"))
    setup = min(setup for setup, _ in slack.values())
    hold = min(hold for _, hold in slack.values())
    # the stock report rounds to 10 ps
    stock = stock_worst_setup(read(reports / "6_finish.rpt"))
    if abs(stock - setup) > 0.006:
        raise ReportError(f"the corner report's worst setup slack {setup} ns differs from the finish report's {stock} ns")
    violations = route_violations(read(logs / "5_2_route.log"), read(reports / "5_route_drc.rpt"))
    return {"setup_slack_ns": setup, "hold_slack_ns": hold, "route_violations": violations}, slack


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("work", type=Path, help="the flow's WORK_HOME")
    args = parser.parse_args(argv)
    try:
        values, slack = figures(args.work)
    except ReportError as error:
        print(f"flowreport: {error}", file=sys.stderr)
        return 1
    for corner, (setup, hold) in slack.items():
        print(f"corner {corner}: setup slack {setup:.4f} ns, hold slack {hold:.4f} ns")
    print(f"setup_slack_ns = {values['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {values['hold_slack_ns']:.4f}")
    print(f"route_violations = {values['route_violations']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
