"""Figures of a finished ORFS run of the sequencer: violations and slack."""

import json
import re
import xml.etree.ElementTree as ElementTree
from pathlib import Path

# Violation counts in the final stage's metrics
FINISH_METRICS = (
    "finish__timing__drv__max_slew",
    "finish__timing__drv__max_cap",
    "finish__timing__drv__max_fanout",
)
ANTENNA_METRIC = "detailedroute__antenna__violating__nets"

SLACK_LINE = re.compile(r"^(setup|hold)_slack_ns\s+(\S+)\s*$", re.MULTILINE)


class ReportError(ValueError):
    """A report that is missing or cannot be read."""


def read_text(path: Path) -> str:
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error}") from error


def route_drc_count(text: str) -> int:
    """Markers in the detailed router's DRC report; an empty report is clean."""
    markers = len(re.findall(r"^\s*violation type:", text, re.MULTILINE))
    if text.strip() and markers == 0:
        raise ReportError("route DRC report holds no violation markers but is not empty")
    return markers


def klayout_drc_count(text: str) -> int:
    """Items in a KLayout report database."""
    try:
        root = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise ReportError(f"KLayout DRC report is not XML: {error}") from error
    if root.tag != "report-database":
        raise ReportError(f"KLayout DRC report starts with {root.tag}")
    items = root.find("items")
    if items is None:
        raise ReportError("KLayout DRC report has no item list")
    return len(items.findall("item"))


def metric_count(metrics: dict, key: str) -> int:
    if key not in metrics:
        raise ReportError(f"metric {key} is missing")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or value < 0 or value != int(value):
        raise ReportError(f"metric {key} is not a count: {value!r}")
    return int(value)


def read_metrics(path: Path) -> dict:
    try:
        metrics = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise ReportError(f"{path} is not JSON: {error}") from error
    if not isinstance(metrics, dict):
        raise ReportError(f"{path} holds no metrics")
    return metrics


def worst_slack(text: str) -> float:
    """The worse of the setup and hold slack in a slack report, in ns."""
    found = {}
    for kind, value in SLACK_LINE.findall(text):
        if kind in found:
            raise ReportError(f"{kind} slack is given twice")
        try:
            found[kind] = float(value)
        except ValueError as error:
            raise ReportError(f"{kind} slack is not a number: {value}") from error
    missing = {"setup", "hold"} - found.keys()
    if missing:
        raise ReportError(f"no {' or '.join(sorted(missing))} slack in the report")
    return min(found.values())


def violations(reports: Path, logs: Path) -> dict:
    """Violation counts of a run, by source."""
    route = read_metrics(logs / "5_2_route.json")
    finish = read_metrics(logs / "6_report.json")
    counts = {
        "route_drc": route_drc_count(read_text(reports / "5_route_drc.rpt")),
        "antenna": metric_count(route, ANTENNA_METRIC),
        "klayout_drc": klayout_drc_count(read_text(reports / "6_drc.lyrdb")),
    }
    for key in FINISH_METRICS:
        counts[key.rsplit("__", 1)[1]] = metric_count(finish, key)
    return counts
