"""Figures from the final reports and logs of the stock flow."""

import os
import re
import xml.etree.ElementTree as ElementTree

CORNERS = ("slow", "fast")

SLACK = re.compile(r"^\s*(-?\d+\.\d+)\s+slack \((MET|VIOLATED)\)\s*$")
PATH_TYPE = re.compile(r"^Path Type: (max|min)\s*$")
CORNER = re.compile(r"^Corner: (\S+)\s*$")
ROUTER_COUNT = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$")
ANTENNA_COUNT = re.compile(r"^\[INFO ANT-0002\] Found (\d+) net violations\.\s*$")


class ReportError(Exception):
    pass


def read_text(path):
    if not os.path.isfile(path):
        raise ReportError(f"missing report {path}")
    with open(path, errors="replace") as handle:
        return handle.read()


def path_blocks(text):
    """Paths of an OpenSTA report_checks report, each from its Startpoint line."""
    blocks = []
    for line in text.splitlines():
        if line.startswith("Startpoint:"):
            blocks.append([])
        elif not blocks:
            if line.strip():
                raise ReportError(f"text before the first path: {line.strip()!r}")
            continue
        blocks[-1].append(line)
    if not blocks:
        raise ReportError("no timing paths")
    return blocks


def path_slack(lines):
    kinds = [m.group(1) for m in map(PATH_TYPE.match, lines) if m]
    corners = [m.group(1) for m in map(CORNER.match, lines) if m]
    slack_lines = [line for line in lines if "slack (" in line]
    if len(kinds) != 1 or len(corners) != 1 or len(slack_lines) != 1:
        raise ReportError(f"path without one type, corner and slack: {lines[0].strip()!r}")
    match = SLACK.match(slack_lines[0])
    if not match:
        raise ReportError(f"unread slack line {slack_lines[0].strip()!r}")
    slack = float(match.group(1))
    if (slack < 0) != (match.group(2) == "VIOLATED"):
        raise ReportError(f"slack {slack} marked {match.group(2)}")
    return corners[0], kinds[0], slack


def corner_slacks(text, corners=CORNERS):
    """Worst slack of each corner and path type: {(corner, 'max' or 'min'): ns}."""
    worst = {}
    for lines in path_blocks(text):
        corner, kind, slack = path_slack(lines)
        if corner not in corners:
            raise ReportError(f"unknown corner {corner}")
        key = (corner, kind)
        worst[key] = min(slack, worst.get(key, slack))
    for corner in corners:
        for kind in ("max", "min"):
            if (corner, kind) not in worst:
                raise ReportError(f"no {kind} path at corner {corner}")
    return worst


def worst_slacks(text, corners=CORNERS):
    """Setup and hold slack, each the worst over the corners."""
    worst = corner_slacks(text, corners)
    setup = min(worst[(corner, "max")] for corner in corners)
    hold = min(worst[(corner, "min")] for corner in corners)
    return setup, hold


def last_count(text, pattern, marker, what):
    count = None
    for line in text.splitlines():
        if marker in line:
            match = pattern.match(line)
            if not match:
                raise ReportError(f"unread {what} line {line.strip()!r}")
            count = int(match.group(1))
    if count is None:
        raise ReportError(f"no {what} count")
    return count


def router_violations(log_text):
    """The detailed router's count after its last iteration."""
    return last_count(log_text, ROUTER_COUNT, "Number of violations", "router")


def antenna_violations(log_text):
    """Nets that the last antenna check after routing failed."""
    return last_count(log_text, ANTENNA_COUNT, "ANT-0002", "antenna")


def listed_entries(text, head, what):
    """Entries of a report that is empty when clean, each from an unindented head line."""
    count = 0
    for line in text.splitlines():
        if line.startswith(head):
            count += 1
        elif line.strip() and not line[0].isspace():
            raise ReportError(f"unread {what} report line {line.strip()!r}")
    return count


def router_report_violations(text):
    return listed_entries(text, "violation type:", "router")


def antenna_report_violations(text):
    return listed_entries(text, "Net:", "antenna")


def drc_violations(text):
    """Items of a KLayout DRC report database."""
    try:
        root = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise ReportError(f"unread DRC database: {error}")
    if root.tag != "report-database":
        raise ReportError(f"DRC database has root {root.tag}")
    categories = root.find("categories")
    items = root.find("items")
    if categories is None or not categories.findall("category") or items is None:
        raise ReportError("DRC database without its rules or items")
    return len(items.findall("item"))


def cell_count(report_log):
    """Cells in the final report's cell type table, fill and taps left out."""
    lines = report_log.splitlines()
    starts = [k for k, line in enumerate(lines) if line.strip().startswith("Cell type report:")]
    if not starts:
        raise ReportError("no cell type table")
    fill = 0
    for line in lines[starts[-1] + 1:]:
        words = line.split()
        try:
            if words[:1] == ["Total"]:
                return int(words[1]) - fill
            if words[:2] in (["Fill", "cell"], ["Tap", "cell"]):
                fill += int(words[2])
        except (IndexError, ValueError):
            raise ReportError(f"unread cell type line {line.strip()!r}")
    raise ReportError("cell type table without its total")


def route_violations(route_log, router_report, antenna_report, drc_database):
    """The router's final count, the antenna check's and the DRC's, each checked against its report."""
    routed = router_violations(route_log)
    listed = router_report_violations(router_report)
    if listed != routed:
        raise ReportError(f"router counted {routed} violations and listed {listed}")
    antennas = antenna_violations(route_log)
    listed = antenna_report_violations(antenna_report)
    if listed != antennas:
        raise ReportError(f"antenna check counted {antennas} nets and listed {listed}")
    return routed + antennas + drc_violations(drc_database)
