#!/usr/bin/env python3
# =============================================================================
# flow_figures.py: violations and slacks of the routed controller
# =============================================================================
"""python3 tools/flow_figures.py DRC ROUTE SLOW FAST

Prints the figures of the ctrl_flow bench from the detailed router's DRC
report and the reports that flow/check.tcl writes, and exits 1 with no
figure when a report is missing, empty or garbled.
"""

import math
import re
import sys
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
COUNTS = ("max slew violation count", "max fanout violation count", "max cap violation count")
SLACKS = ("worst slack max", "worst slack min")

# report_worst_slack gives 1e30 where no path is constrained
UNCONSTRAINED_NS = 1e3


class ReportError(Exception):
    pass


def read(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"no report {path}")
    return path.read_text()


def drc_count(text):
    """Violations in a DRC report of detailed_route, where an empty report means none."""
    if not text.strip():
        return 0
    count = len(re.findall(r"(?m)^\s*violation type:", text))
    bboxes = len(re.findall(r"(?m)^\s*bbox = \(", text))
    if count == 0 or bboxes != count:
        raise ReportError(f"DRC report unreadable: {count} violation types, {bboxes} boxes")
    return count


def values(text, keys):
    """{key: number} for lines 'KEY NUMBER', each key exactly once."""
    found = {}
    for key in keys:
        lines = re.findall(rf"(?m)^{re.escape(key)}[ \t]+(\S+)[ \t]*$", text)
        if len(lines) != 1:
            raise ReportError(f"{len(lines)} lines of '{key}', not one")
        if not re.fullmatch(NUMBER, lines[0]):
            raise ReportError(f"'{key}' is not a number: {lines[0]!r}")
        found[key] = float(lines[0])
    return found


def antenna_count(text):
    count = values(text, ["antenna violation count"])["antenna violation count"]
    if count < 0 or count != int(count):
        raise ReportError(f"antenna count {count} is not a count")
    return int(count)


def corner_figures(text, corner):
    """(worst slack in ns, limit violations) of one corner's report."""
    named = re.findall(r"(?m)^corner (\S+)$", text)
    if named != [corner]:
        raise ReportError(f"report of corner {named or 'none'}, expected {corner}")
    slacks = values(text, SLACKS)
    for key, slack in slacks.items():
        if not math.isfinite(slack) or abs(slack) >= UNCONSTRAINED_NS:
            raise ReportError(f"'{key}' at {corner} is {slack}, so no path is timed")
    counts = values(text, COUNTS)
    for key, count in counts.items():
        if count < 0 or count != int(count):
            raise ReportError(f"'{key}' at {corner} is {count}, not a count")
    return min(slacks.values()), int(sum(counts.values()))


def figures(drc, route, slow, fast):
    slack_slow, limits_slow = corner_figures(slow, "slow")
    slack_fast, limits_fast = corner_figures(fast, "fast")
    violations = drc_count(drc) + antenna_count(route) + limits_slow + limits_fast
    return {"violations": violations, "slack_slow_ns": slack_slow, "slack_fast_ns": slack_fast}


def main(argv):
    if len(argv) != 5:
        raise SystemExit("usage: flow_figures.py DRC ROUTE SLOW FAST")
    try:
        found = figures(*(read(path) for path in argv[1:]))
    except ReportError as error:
        raise SystemExit(f"flow_figures.py: error: {error}") from None
    print(f"violations = {found['violations']}")
    print(f"slack_slow_ns = {found['slack_slow_ns']:.4f}")
    print(f"slack_fast_ns = {found['slack_fast_ns']:.4f}")


if __name__ == "__main__":
    main(sys.argv)
