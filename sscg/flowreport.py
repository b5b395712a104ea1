"""Figures of the logic's OpenROAD flow, read from the logs of its own checks."""

import math
import re


class FlowReportError(RuntimeError):
    pass


SLACK_NAMES = ("setup_slack_ns", "hold_slack_ns")
SIZE_NAMES = ("cells", "flip_flops", "cell_area_um2", "die_area_um2")
# Slack beyond a microsecond means that no path was timed.
SLACK_LIMIT_NS = 1000.0


def figures(text, names, source):
    """The `name = value` lines of a log, each printed exactly once and finite."""
    found = {}
    for name in names:
        values = re.findall(rf"^{name} = (\S+)\s*$", text, re.MULTILINE)
        if len(values) != 1:
            raise FlowReportError(f"{source}: {name} printed {len(values)} times, expected once")
        try:
            value = float(values[0])
        except ValueError:
            raise FlowReportError(f"{source}: {name} = {values[0]} is not a number") from None
        if not math.isfinite(value):
            raise FlowReportError(f"{source}: {name} = {values[0]} is not finite")
        found[name] = value
    return found


def corner_slack(text, corner, source):
    """Worst setup and hold slack (ns) from one corner's timing log."""
    named = re.findall(r"^corner = (\S+)\s*$", text, re.MULTILINE)
    if named != [corner]:
        raise FlowReportError(f"{source}: the log names corner {named or 'none'}, expected {corner}")
    found = figures(text, SLACK_NAMES, source)
    for name, value in found.items():
        if abs(value) > SLACK_LIMIT_NS:
            raise FlowReportError(f"{source}: {name} = {value} ns, so no path was timed")
    return found["setup_slack_ns"], found["hold_slack_ns"]


def size(text, source):
    found = figures(text, SIZE_NAMES, source)
    if found["cells"] < 1 or found["flip_flops"] < 1 or found["cell_area_um2"] <= 0:
        raise FlowReportError(f"{source}: an empty design ({found})")
    return found


def route_violations(text, source):
    """Violations in a report of drt::check_drc: each starts with a `violation type:` line."""
    count = 0
    for line in text.splitlines():
        if not line.strip():
            continue
        if line.startswith("violation type:"):
            count += 1
        elif not line[0].isspace() or count == 0:
            raise FlowReportError(f"{source}: unread line {line.strip()!r}")
    return count
