# ============================================================================
# flow_reports.py    slack and violation counts from flow reports
# ============================================================================
import re


class FlowReportError(Exception):
    pass


CHECKS = {"setup": "max_delay/setup", "hold": "min_delay/hold"}

GROUP_TITLE = re.compile(r"^(max_delay/setup|min_delay/hold) group (\S+)$")
ENDPOINT_ROW = re.compile(
    r"^(?P<endpoint>\S+)(?: \([^)]*\))?\s+"
    r"(?P<required>-?\d+(?:\.\d+)?)\s+(?P<actual>-?\d+(?:\.\d+)?)\s+"
    r"(?P<slack>-?\d+(?:\.\d+)?) \((?:MET|VIOLATED)\)$")
RULE = re.compile(r"^-{20,}$")

ROUTE_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
ROUTE_DONE = "[INFO DRT-0198] Complete detail routing."
ANTENNA_NETS = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.")


# ----------------------------------------------------------------------------
# Timing
# ----------------------------------------------------------------------------
def tool_complaints(text):
    """Warning and error lines of a timing log."""
    return [line for line in text.splitlines()
            if line.startswith(("Warning", "Error")) or "No paths found" in line]


def group_slacks(text, check):
    """Worst slack of each path group in the endpoint tables of one check."""
    if check not in CHECKS:
        raise FlowReportError(f"unknown check {check!r}, expected one of {sorted(CHECKS)}")
    complaints = tool_complaints(text)
    if complaints:
        raise FlowReportError("the timing log has complaints: " + " | ".join(complaints[:5]))

    slacks = {}
    lines = text.splitlines()
    index = 0
    while index < len(lines):
        title = GROUP_TITLE.match(lines[index].strip())
        index += 1
        if not title or title.group(1) != CHECKS[check]:
            continue
        group = title.group(2)
        while index < len(lines) and not RULE.match(lines[index].strip()):
            index += 1
        if index == len(lines):
            raise FlowReportError(f"{check} table of group {group} has no header rule")
        index += 1
        rows = []
        while index < len(lines) and lines[index].strip():
            row = ENDPOINT_ROW.match(lines[index].strip())
            if not row:
                raise FlowReportError(f"unreadable {check} row in group {group}: {lines[index].strip()!r}")
            rows.append(float(row.group("slack")))
            index += 1
        if not rows:
            raise FlowReportError(f"{check} table of group {group} lists no endpoint")
        worst = min(rows)
        slacks[group] = min(worst, slacks.get(group, worst))
    return slacks


def worst_slack(text, check, groups=()):
    """Worst slack of one check over every path group, in the report's unit."""
    slacks = group_slacks(text, check)
    missing = [group for group in groups if group not in slacks]
    if missing:
        raise FlowReportError(f"no {check} table for group {', '.join(missing)}")
    if not slacks:
        raise FlowReportError(f"no {check} table in the timing log")
    return min(slacks.values())


# ----------------------------------------------------------------------------
# Routing
# ----------------------------------------------------------------------------
def listed_route_violations(report):
    return sum(1 for line in report.splitlines() if line.startswith("violation type:"))


def route_violations(log, report):
    """Detailed-route violations after the last iteration, log and report agreeing."""
    if ROUTE_DONE not in log:
        raise FlowReportError("the detailed-route log never completes routing")
    counts = ROUTE_COUNT.findall(log)
    if not counts:
        raise FlowReportError("the detailed-route log gives no violation count")
    final = int(counts[-1])
    listed = listed_route_violations(report)
    if listed != final:
        raise FlowReportError(f"the detailed-route log ends with {final} violations "
                              f"but its report lists {listed}")
    return final


def antenna_violations(log):
    """Nets breaking the antenna rule in the last check after detailed routing."""
    counts = ANTENNA_NETS.findall(log)
    if not counts:
        raise FlowReportError("the detailed-route log has no antenna check")
    return int(counts[-1])
