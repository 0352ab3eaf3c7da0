# ════════════════════════════════════════════════════════════════════════════
#  flow_reports.py        readers for the logic flow's reports
# ════════════════════════════════════════════════════════════════════════════

import math
import re
from pathlib import Path


class ReportError(Exception):
    pass


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: report missing")
    return path.read_text(errors="replace")


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise ReportError(f"{what}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise ReportError(f"{what}: {text} is not a finite number")
    return value


# ── Corner timing ─────────────────────────────────────────────────────────

SLACK_LINE = re.compile(r"^worst slack (max|min)\s+(\S+)\s*$")
UNIT_LINE  = re.compile(r"^\s*time\s+(\S+)\s*$")
CORNER_LINE = re.compile(r"^corner\s+(\S+)\s*$")


def corner_slack(text, corner):
    """Worst of setup and hold slack in ps from one corner's timing report."""
    corners = []
    units = []
    slacks = {"max": [], "min": []}
    for line in text.splitlines():
        if match := CORNER_LINE.match(line):
            corners.append(match.group(1))
        elif match := UNIT_LINE.match(line):
            units.append(match.group(1))
        elif line.startswith("worst slack"):
            match = SLACK_LINE.match(line)
            if not match:
                raise ReportError(f"{corner}: unread slack line '{line.strip()}'")
            slacks[match.group(1)].append(number(match.group(2), f"{corner} {match.group(1)} slack"))

    if corners != [corner]:
        raise ReportError(f"{corner}: report names corner {corners or 'none'}")
    if units != ["1ps"]:
        raise ReportError(f"{corner}: time unit {units or 'missing'}, 1ps expected")
    for check, values in slacks.items():
        if len(values) != 1:
            raise ReportError(f"{corner}: {len(values)} '{check}' slack lines, one expected")
    return min(slacks["max"][0], slacks["min"][0])


# ── Detailed routing ──────────────────────────────────────────────────────

DRT_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$")


def route_violations(report_text, log_text):
    """Violations left by the detailed router, counted in its DRC report
    and checked against the last count that its log gives."""
    entries = sum(1 for line in report_text.splitlines()
                  if line.strip().startswith("violation type:"))
    counts = [int(match.group(1)) for line in log_text.splitlines()
              if (match := DRT_COUNT.search(line))]
    if not counts:
        raise ReportError("route log: no violation count")
    if counts[-1] != entries:
        raise ReportError(f"route: report lists {entries} violations, log ends at {counts[-1]}")
    return entries


# ── Area and cells ────────────────────────────────────────────────────────

AREA_LINE  = re.compile(r"^Design area\s+(\S+)\s+um\^2\s+(\S+)% utilization\.\s*$")
CELLS_LINE = re.compile(r"^\s*Total\s+(\d+)\s+(\S+)\s*$")
FILL_LINE  = re.compile(r"^\s*Fill cell\s+(\d+)\s+(\S+)\s*$")


def design_area(text):
    areas = [number(match.group(1), "design area") for line in text.splitlines()
             if (match := AREA_LINE.match(line))]
    if not areas:
        raise ReportError("final report: no design area")
    return areas[-1]


def cell_count(text):
    """Instances of the last cell type report, fill cells left out."""
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines) if line.startswith("Cell type report:")]
    if not starts:
        raise ReportError("final report: no cell type report")
    fill = 0
    for line in lines[starts[-1]:]:
        if match := FILL_LINE.match(line):
            fill = int(match.group(1))
        elif match := CELLS_LINE.match(line):
            return int(match.group(1)) - fill
    raise ReportError("final report: cell type report has no total")
