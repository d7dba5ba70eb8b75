"""Logs of the logic bench: Icarus cases, reset test, d_cosim run and Yosys statistics"""
import re

from .errors import MeasurementError

CASE_START = re.compile(r"^case (\S+)$")
CHECK = re.compile(r"^  (ok  |FAIL) \S.*$")
NOTE = re.compile(r"^  [a-z].*$")
RESULT = re.compile(r"^RESULT (\S+) (PASS|FAIL) checks=(\d+) failed=(\d+) time_us=([0-9.]+)$")
FINISH = re.compile(r"^\S+:\d+: \$finish called at \d+ \(\d+[a-z]*s\)$")
FIGURE = re.compile(r"^(\w+) = (-?\d+)$")
MEASURE = re.compile(r"^(\w+)\s+=\s+(-?[0-9.]+e[+-]\d+)$")
STAT_TOTAL = re.compile(r"^\s*(\d+)\s+\S+\s+cells$")
STAT_CELL = re.compile(r"^\s*(\d+)\s+\S+\s+(\$?[A-Za-z_][\w$]*)$")


def case_names(text):
    """Case names from the testbench's +list output."""
    lines = [line for line in text.splitlines() if line.strip() and not FINISH.match(line)]
    if len(lines) != 1 or not lines[0].startswith("CASES "):
        raise MeasurementError(f"case list not understood: {text.strip()[:200]!r}")
    names = lines[0].split()[1:]
    if not names or len(set(names)) != len(names):
        raise MeasurementError("case list is empty or repeats a name")
    return names


def case_result(text, name):
    """Outcome of one case: (passed, checks, failed checks, simulated microseconds).

    Every line must be one the testbench writes, the checks must add up to its RESULT line,
    and a case without checks does not pass."""
    started = result = None
    checks = failed = 0
    for line in text.splitlines():
        if not line.strip() or FINISH.match(line):
            continue
        if match := CASE_START.match(line):
            if started is not None:
                raise MeasurementError(f"{name}: two case headers")
            started = match.group(1)
        elif CHECK.match(line):
            checks += 1
            failed += line.startswith("  FAIL")
        elif match := RESULT.match(line):
            if result is not None:
                raise MeasurementError(f"{name}: two RESULT lines")
            result = match
        elif NOTE.match(line):
            continue
        else:
            raise MeasurementError(f"{name}: line not understood: {line!r}")
    if started != name or result is None or result.group(1) != name:
        raise MeasurementError(f"{name}: case header or RESULT line missing")
    verdict, total, failures, microseconds = result.group(2), int(result.group(3)), int(result.group(4)), float(result.group(5))
    if total != checks or failures != failed:
        raise MeasurementError(f"{name}: RESULT gives {total} checks and {failures} failed, the log {checks} and {failed}")
    passed = verdict == "PASS"
    if passed != (checks > 0 and failed == 0):
        raise MeasurementError(f"{name}: verdict {verdict} disagrees with {checks} checks, {failed} failed")
    return passed, checks, failed, microseconds


def reset_result(text):
    """Unknown output bits and wrapper mismatches from the reset test."""
    figures = {}
    inspections = 0
    for line in text.splitlines():
        if not line.strip() or FINISH.match(line):
            continue
        if match := FIGURE.match(line):
            if match.group(1) in figures:
                raise MeasurementError(f"reset test prints {match.group(1)} twice")
            figures[match.group(1)] = int(match.group(2))
        elif re.match(r"^  .+ unknown bits \d+ \(.*\)$", line):
            inspections += 1
        elif not line.startswith("  wrapper differs"):
            raise MeasurementError(f"reset test line not understood: {line!r}")
    for key in ("unknown_after_reset", "wrapper_mismatches"):
        if key not in figures:
            raise MeasurementError(f"reset test did not print {key}")
    if inspections == 0:
        raise MeasurementError("reset test inspected no output")
    return figures["unknown_after_reset"], figures["wrapper_mismatches"]


def cosim_measures(text, names):
    """Named measures from the d_cosim run; each one asked for must be there exactly once."""
    values = {}
    for line in text.splitlines():
        if match := MEASURE.match(line.strip()):
            if match.group(1) in values:
                raise MeasurementError(f"d_cosim run prints {match.group(1)} twice")
            values[match.group(1)] = float(match.group(2))
    missing = [name for name in names if name not in values]
    if missing:
        raise MeasurementError(f"d_cosim run lacks {', '.join(missing)}")
    return {name: values[name] for name in names}


def cell_count(text):
    """Total cells and the count of each cell from Yosys's stat, which must add up."""
    total = None
    cells = {}
    for line in text.splitlines():
        if match := STAT_TOTAL.match(line):
            if total is not None:
                raise MeasurementError("Yosys statistics hold two totals")
            total = int(match.group(1))
        elif total is not None and (match := STAT_CELL.match(line)):
            cells[match.group(2)] = cells.get(match.group(2), 0) + int(match.group(1))
    if total is None or not any(name.startswith("sg13g2_") for name in cells):
        raise MeasurementError("Yosys statistics hold no cell total or no kit cell")
    if sum(cells.values()) != total:
        raise MeasurementError(f"Yosys cells add up to {sum(cells.values())}, not the total {total}")
    return total, cells


def latch_cells(liberty):
    """Names of the Liberty cells that hold a latch group."""
    names = set()
    cell = None
    for line in liberty.splitlines():
        if match := re.match(r"^\s*cell\s*\(\s*\"?(\w+)\"?\s*\)", line):
            cell = match.group(1)
        elif cell and re.match(r"^\s*latch\s*\(", line):
            names.add(cell)
    if not names:
        raise MeasurementError("the Liberty file names no latch cell, so none could be found")
    return names


def structure(text):
    """Problems that Yosys's check reported, and the latch cells that select counted, before mapping."""
    problems = re.findall(r"^Found and reported (\d+) problems\.$", text, re.M)
    selected = re.findall(r"^(\d+) objects\.$", text, re.M)
    if len(problems) != 1 or len(selected) != 1:
        raise MeasurementError("Yosys structure report needs one check summary and one selection count")
    return int(problems[0]), int(selected[0])
