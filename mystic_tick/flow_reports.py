"""Figures of the stock OpenROAD flow, read from its metrics and reports."""

import json
import re
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class ReportError(RuntimeError):
    pass


def read_metrics(path):
    path = Path(path)
    if not path.exists():
        raise ReportError(f"{path}: missing")
    try:
        metrics = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ReportError(f"{path}: not JSON ({error})") from None
    if not isinstance(metrics, dict):
        raise ReportError(f"{path}: not a table of metrics")
    return metrics


def number(metrics, key):
    value = metrics.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ReportError(f"metric {key}: {value!r} is not a number")
    return float(value)


def corner_slacks(text, corners, clock="ref"):
    """{corner: (worst setup slack, worst hold slack)} from the corner report, in the flow's
    time unit, each the worst of the corner's path groups. Every corner must have both checks
    with a group for the clock, so a corner or a clock left untimed cannot pass."""
    found = {}
    blocks = re.split(r"^corner\s+(\S+)\s+(max|min)\s*$", text, flags=re.M)
    for name, delay, body in zip(blocks[1::3], blocks[2::3], blocks[3::3]):
        groups = dict(re.findall(rf"^(\S+)\s+({NUMBER})\s*$", body, re.M))
        if (name, delay) in found or clock not in groups:
            raise ReportError(f"corner report: {name} {delay} has no single slack of clock "
                              f"{clock}")
        found[name, delay] = min(float(value) for value in groups.values())
    missing = [f"{corner} {delay}" for corner in corners for delay in ("max", "min")
               if (corner, delay) not in found]
    if missing:
        raise ReportError(f"corner report: no slack for {', '.join(missing)}")
    return {corner: (found[corner, "max"], found[corner, "min"]) for corner in corners}


def read_period(sdc):
    """Period of the clock named ref in the final SDC, in the SDC's time unit."""
    found = re.findall(rf"^create_clock\s+-name\s+ref\s+-period\s+({NUMBER})\s", sdc, re.M)
    if len(found) != 1:
        raise ReportError(f"final SDC: {len(found)} clocks named ref")
    return float(found[0])


def route_violations(metrics, drc_report):
    """Violations left by detailed routing, where the metric and the report must agree."""
    count = number(metrics, "detailedroute__route__drc_errors")
    listed = len(re.findall(r"^\s*violation type:", drc_report, re.M))
    if count != listed:
        raise ReportError(f"detailed routing: {count:g} violations in the metrics, "
                          f"{listed} in the report")
    return int(count)


def read_registers(text):
    """(registers, unclocked registers) from the clock report of the synthesised design."""
    registers = re.findall(r"^registers\s+(\d+)\s*$", text, re.M)
    unclocked = re.findall(r"^unclocked_registers\s+(\d+)\s*$", text, re.M)
    if len(registers) != 1 or len(unclocked) != 1:
        raise ReportError("register report: no single count of registers and unclocked ones")
    return int(registers[0]), int(unclocked[0])
