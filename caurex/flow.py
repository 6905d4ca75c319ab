from __future__ import annotations

import math
import re
from dataclasses import dataclass
from pathlib import Path


class FlowReportError(ValueError):
    """A flow or timing report that is missing, garbled or incomplete."""


@dataclass(frozen=True)
class Slacks:
    """Worst slacks of one timing session, in ns."""

    setup: float
    hold: float


WORST_SLACK = re.compile(r"^worst slack (max|min) (\S+)\s*$", re.MULTILINE)
TIME_UNIT = re.compile(r"^\s*time 1(\w+)\s*$", re.MULTILINE)
UNANNOTATED = re.compile(r"^Found (\d+) (partially )?unannotated drivers\.\s*$", re.MULTILINE)
VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?\s*$", re.MULTILINE)
ROUTE_DONE = "[INFO DRT-0198] Complete detail routing."
MARKER = re.compile(r"^violation type: .+\n\s+srcs:.*\n\s+bbox = .+$", re.MULTILINE)


def read_report(path: str | Path) -> str:
    path = Path(path)
    if not path.is_file():
        raise FlowReportError(f"{path}: report not found")
    return path.read_text(errors="replace")


def _number(text: str, source: str, what: str) -> float:
    try:
        value = float(text)
    except ValueError:
        raise FlowReportError(f"{source}: {what} is not a number ({text!r})") from None
    if not math.isfinite(value):
        raise FlowReportError(f"{source}: {what} is {text}, so no path was timed")
    return value


def timing_slacks(text: str, source: str = "<text>") -> Slacks:
    """Worst setup and hold slack from one OpenSTA session (report_units, report_parasitic_annotation, report_worst_slack)."""
    units = TIME_UNIT.findall(text)
    if units != ["ns"]:
        raise FlowReportError(f"{source}: expected one time unit of 1ns from report_units, found {units}")

    # Unread parasitics would leave the wires out of the delays and the slack optimistic
    annotation = UNANNOTATED.findall(text)
    if len(annotation) != 2:
        raise FlowReportError(f"{source}: no parasitic annotation report")
    for count, partial in annotation:
        if int(count) != 0:
            kind = "partially unannotated" if partial else "unannotated"
            raise FlowReportError(f"{source}: {count} {kind} drivers, the SPEF was not read in full")

    found: dict[str, list[str]] = {"max": [], "min": []}
    for kind, value in WORST_SLACK.findall(text):
        found[kind].append(value)
    for kind, values in found.items():
        if len(values) != 1:
            raise FlowReportError(f"{source}: expected one 'worst slack {kind}' line, found {len(values)}")
    return Slacks(
        setup=_number(found["max"][0], source, "setup slack"),
        hold=_number(found["min"][0], source, "hold slack"),
    )


def worst_slacks(corners: dict[str, Slacks]) -> Slacks:
    if not corners:
        raise FlowReportError("no corner was timed")
    return Slacks(
        setup=min(slacks.setup for slacks in corners.values()),
        hold=min(slacks.hold for slacks in corners.values()),
    )


def route_violations(log: str, drc_report: str, source: str = "<text>") -> int:
    """Violations left by the detailed router: the last count in its log, checked against its marker report."""
    if ROUTE_DONE not in log:
        raise FlowReportError(f"{source}: the detailed router did not complete")
    counts = VIOLATIONS.findall(log)
    if not counts:
        raise FlowReportError(f"{source}: no violation count in the router log")
    last = counts[-1]
    if not last.isdigit():
        raise FlowReportError(f"{source}: violation count {last!r} is not a number")
    violations = int(last)

    # The marker report is written empty when routing is clean
    markers = len(MARKER.findall(drc_report))
    if drc_report.strip() and markers == 0:
        raise FlowReportError(f"{source}: DRC report has text but no violation markers")
    if markers != violations:
        raise FlowReportError(f"{source}: router log counts {violations} violations, its DRC report {markers}")
    return violations
