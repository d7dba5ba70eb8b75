"""Report readers of the logic's OpenROAD flow"""
import json
import math
import re

from .errors import MeasurementError

NUMBER = r"(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)"
WORST = re.compile(r"^worst slack (max|min) (\S+)$")
DERATE = re.compile(r"^set_timing_derate\s+(.*)$")
DERATE_VALUE = re.compile(rf"^{NUMBER}$")
DRC_VIOLATION = re.compile(r"^\s*violation type:\s*\S", re.I)


def _number(text, what):
    """A finite float from text, or MeasurementError."""
    if not re.fullmatch(NUMBER, text or ""):
        raise MeasurementError(f"{what}: {text!r} is not a number")
    value = float(text)
    if not math.isfinite(value):
        raise MeasurementError(f"{what}: {text!r} is not finite")
    return value


def worst_slacks(text, source="report"):
    """Setup and hold worst slacks in ns from OpenSTA's report_worst_slack -max and -min lines.

    Each must appear exactly once; an INF (nothing timed) or garbled value fails."""
    found = {}
    for line in text.splitlines():
        line = line.strip()
        if not line.startswith("worst slack"):
            continue
        match = WORST.match(line)
        if not match:
            raise MeasurementError(f"{source}: line not understood: {line!r}")
        kind = match.group(1)
        if kind in found:
            raise MeasurementError(f"{source}: two 'worst slack {kind}' lines")
        found[kind] = _number(match.group(2), f"{source}: worst slack {kind}")
    missing = [kind for kind in ("max", "min") if kind not in found]
    if missing:
        raise MeasurementError(f"{source}: no 'worst slack {' or '.join(missing)}' line")
    return found["max"], found["min"]


def worst(values, what="slack"):
    """The smallest of per-corner values, given as {corner: value}; none given fails."""
    if not values:
        raise MeasurementError(f"no {what} to take the worst of")
    for corner, value in values.items():
        if value is None or not math.isfinite(value):
            raise MeasurementError(f"{what} at {corner} has no value")
    corner = min(values, key=values.get)
    return values[corner], corner


SCOPES = {"-cell_delay": ("delay", "cell"), "-net_delay": ("delay", "net"), "-clock": ("path", "clock"),
          "-data": ("path", "data"), "-rise": ("edge", "rise"), "-fall": ("edge", "fall"),
          "-early": ("time", "early"), "-late": ("time", "late")}
EVERY = {"delay": ("cell", "net"), "path": ("clock", "data"), "edge": ("rise", "fall"), "time": ("early", "late")}


def derate_pct(sdc_text, source="constraints"):
    """On-chip variation derate in percent from the set_timing_derate lines that write_sdc wrote.

    The figure is the smallest margin, 1 - early or late - 1, over the lines. Together the lines must
    cover cell and net delays, clock and data paths, both edges, early and late; a line with any
    other option (a cell check, an object) or a factor outside 0.5 to 1.5 fails."""
    covered = {}
    for line in sdc_text.splitlines():
        match = DERATE.match(line.strip())
        if not match:
            continue
        chosen = {}
        values = []
        for word in match.group(1).split():
            if DERATE_VALUE.match(word):
                values.append(word)
            elif word in SCOPES:
                axis, name = SCOPES[word]
                chosen.setdefault(axis, set()).add(name)
            else:
                raise MeasurementError(f"{source}: derate option {word!r} not understood: {line.strip()!r}")
        if len(values) != 1 or "time" not in chosen or len(chosen["time"]) != 1:
            raise MeasurementError(f"{source}: derate line not understood: {line.strip()!r}")
        value = _number(values[0], f"{source}: derate")
        if not 0.5 <= value <= 1.5:
            raise MeasurementError(f"{source}: derate {value} is not a factor near 1")
        time = next(iter(chosen["time"]))
        margin = (1 - value) * 100 if time == "early" else (value - 1) * 100
        scope = [sorted(chosen.get(axis, names)) for axis, names in EVERY.items()]
        for delay in scope[0]:
            for path in scope[1]:
                for edge in scope[2]:
                    for when in scope[3]:
                        key = (delay, path, edge, when)
                        # A later line for the same scope replaces an earlier one, as in the timer
                        covered[key] = margin
    missing = [key for key in ((d, p, e, t) for d in EVERY["delay"] for p in EVERY["path"]
                               for e in EVERY["edge"] for t in EVERY["time"]) if key not in covered]
    if missing:
        raise MeasurementError(f"{source}: no derate for {' '.join(missing[0])} (and {len(missing) - 1} more scopes)")
    return round(min(covered.values()), 6)


def metrics(text, source="metrics"):
    """The flow's metrics JSON as a dict."""
    try:
        data = json.loads(text)
    except json.JSONDecodeError as error:
        raise MeasurementError(f"{source}: not JSON ({error})") from None
    if not isinstance(data, dict):
        raise MeasurementError(f"{source}: not a JSON object")
    return data


def metric(data, key, source="metrics"):
    """One numeric metric; missing, non-numeric or not finite fails."""
    if key not in data:
        raise MeasurementError(f"{source}: no {key}")
    value = data[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise MeasurementError(f"{source}: {key} = {value!r} is not a number")
    return value


def drc_report_count(text):
    """Violations listed in the detailed router's DRC report (an empty report lists none)."""
    count = 0
    for line in text.splitlines():
        if DRC_VIOLATION.match(line):
            count += 1
    stripped = text.strip()
    if stripped and count == 0:
        raise MeasurementError("DRC report holds text but no 'violation type:' entry")
    return count


def route_violations(route_metrics, drc_report, source="route metrics"):
    """Routing violations: the detailed router's DRC errors plus its antenna-violating nets.

    The DRC count in the metrics must agree with the DRC report, so that neither can hide the other."""
    drc = metric(route_metrics, "detailedroute__route__drc_errors", source)
    antenna = metric(route_metrics, "detailedroute__antenna__violating__nets", source)
    if drc != int(drc) or antenna != int(antenna) or drc < 0 or antenna < 0:
        raise MeasurementError(f"{source}: counts {drc} and {antenna} are not whole numbers")
    listed = drc_report_count(drc_report)
    if listed != drc:
        raise MeasurementError(f"{source}: {int(drc)} DRC errors in the metrics, {listed} in the DRC report")
    return int(drc) + int(antenna)


def check_lines(text):
    """Lines that check_setup and report_check_types -violators printed: each is a problem."""
    return [line for line in text.splitlines() if line.strip()]
