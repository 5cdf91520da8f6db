"""Figures from the correlator's flow reports"""

import json
import re


class ReportError(Exception):
    pass


def route_violations(metrics_text, drc_text):
    """Violations left after detailed routing, from the metrics and the DRC report, which must agree"""
    try:
        metrics = json.loads(metrics_text)
    except json.JSONDecodeError as error:
        raise ReportError(f"the route metrics are not JSON: {error}") from None
    key = "detailedroute__route__drc_errors"
    if key not in metrics or not isinstance(metrics[key], int):
        raise ReportError(f"the route metrics hold no count {key}")
    listed = len(re.findall(r"(?m)^violation type:", drc_text))
    if listed != metrics[key]:
        raise ReportError(f"the route metrics count {metrics[key]} violations, the DRC report lists {listed}")
    return metrics[key]


def timing(text):
    """Worst slack of each check and corner, and the derate read from one path"""
    slacks = {}
    for name, value in re.findall(r"(?m)^sta: ((?:setup|hold)_slack_(?:slow|fast)_ns) (\S+)", text):
        try:
            number = float(value)
        except ValueError:
            raise ReportError(f"{name} {value!r} is not a number") from None
        slacks[name] = min(number, slacks.get(name, number))
    expected = [f"{check}_slack_{corner}_ns" for corner in ("slow", "fast") for check in ("setup", "hold")]
    missing = [name for name in expected if name not in slacks]
    if missing:
        raise ReportError(f"the timing run gave no {', '.join(missing)}")
    arrivals = {}
    for name in ("arrival_derated_ns", "arrival_plain_ns"):
        found = re.findall(rf"(?m)^sta: {name} (\S+)\s*$", text)
        if len(found) != 1:
            raise ReportError(f"the timing run gave {len(found)} {name} lines, not one")
        try:
            arrivals[name] = float(found[0])
        except ValueError:
            raise ReportError(f"{name} {found[0]!r} is not a number") from None
    if not arrivals["arrival_plain_ns"] > 0:
        raise ReportError(f"the path without derate arrives at {arrivals['arrival_plain_ns']} ns")
    derate = 100 * (arrivals["arrival_derated_ns"] / arrivals["arrival_plain_ns"] - 1)
    return slacks, derate
