"""Figures of the trim logic's flow"""

import json
import math
import re

# metrics of the detailed router
DRC_KEY = "detailedroute__route__drc_errors"
ANTENNA_KEY = "detailedroute__antenna__violating__nets"

# lines of the detailed router's DRC report
MARKER = re.compile(r"violation type: \S.*")
DETAIL = re.compile(r"\t(srcs|comment): .*")
BOX = re.compile(r"\tbbox = \(.*\) - \(.*\) on Layer \S+")

# lines of OpenSTA's end-format check report
GROUP = re.compile(r"(max_delay/setup|min_delay/hold) group (\S.*)")
HEADING = re.compile(r"\s+Required\s+Actual|Endpoint\s+Delay\s+Delay\s+Slack|-+")
ROW = re.compile(r"(\S+) \([^()]+\)\s+(\S+)\s+(\S+)\s+(\S+) \((MET|VIOLATED)\)")
KINDS = {"max_delay/setup": "setup", "min_delay/hold": "hold"}


class FlowError(ValueError):
    """A flow report that cannot give the figure asked of it."""


def drc_markers(text):
    """Markers in the detailed router's DRC report: a 'violation type' line, its detail lines and
    one box each. Any other line fails; an empty report has none."""
    markers, boxes = 0, []
    for number, line in enumerate(text.splitlines(), 1):
        if MARKER.fullmatch(line):
            markers += 1
            boxes.append(0)
        elif markers and BOX.fullmatch(line):
            boxes[-1] += 1
        elif not (markers and DETAIL.fullmatch(line)):
            raise FlowError(f"DRC report line {number}: not part of a marker: {line!r}")
    if any(count != 1 for count in boxes):
        raise FlowError("DRC report: a marker without exactly one bbox line")
    return markers


def read_metrics(text):
    """The flow's metrics JSON of one stage, as a dict."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowError(f"metrics are not JSON: {error}") from None
    if not isinstance(metrics, dict):
        raise FlowError("metrics are not a JSON object")
    return metrics


def count(metrics, key):
    """A count from the metrics: a whole number, zero or more."""
    if key not in metrics:
        raise FlowError(f"metrics lack {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise FlowError(f"metrics give {key} = {value!r}, not a count")
    return value


def route_violations(metrics, drc_text):
    """DRC markers of the final route plus nets that break the antenna rule. The report's markers
    must agree with the router's own count."""
    markers = drc_markers(drc_text)
    errors = count(metrics, DRC_KEY)
    if markers != errors:
        raise FlowError(f"DRC report holds {markers} markers, metrics say {errors}")
    return markers + count(metrics, ANTENNA_KEY)


def worst_slacks(text):
    """Worst setup and hold slack in ns over all path groups of an end-format check report
    (report_checks -format end, setup and hold). Recovery counts as setup and removal as hold,
    as OpenSTA groups them. Any line that is not a heading or a row fails."""
    worst = {}
    kind = None
    rows = 0
    for number, line in enumerate(text.splitlines(), 1):
        group = GROUP.fullmatch(line)
        row = ROW.fullmatch(line)
        if group:
            if kind and not rows:
                raise FlowError(f"check report line {number}: the group above has no path")
            kind, rows = KINDS[group[1]], 0
        elif not line.strip() or HEADING.fullmatch(line):
            if kind is None:
                raise FlowError(f"check report line {number}: heading before any group: {line!r}")
        elif row and kind:
            try:
                slack = float(row[4])
            except ValueError:
                raise FlowError(f"check report line {number}: slack {row[4]!r} is not a number") from None
            if not math.isfinite(slack):
                raise FlowError(f"check report line {number}: slack {row[4]!r} is not finite")
            # a slack's sign and its verdict agree
            if (slack < 0) != (row[5] == "VIOLATED"):
                raise FlowError(f"check report line {number}: slack {slack} marked {row[5]}")
            rows += 1
            worst[kind] = min(worst.get(kind, slack), slack)
        else:
            raise FlowError(f"check report line {number}: not a heading or a path: {line!r}")
    if kind and not rows:
        raise FlowError("check report: the last group has no path")
    missing = [name for name in KINDS.values() if name not in worst]
    if missing:
        raise FlowError(f"check report has no {' or '.join(missing)} paths")
    return worst


def check_log(text):
    """Fail on any error or warning in an OpenROAD log."""
    for number, line in enumerate(text.splitlines(), 1):
        if re.match(r"\[(ERROR|WARNING) |Error: |Warning: ", line):
            raise FlowError(f"log line {number}: {line.strip()}")
