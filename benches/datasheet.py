"""Datasheet of the PLL"""
import argparse
import csv
import datetime
import fnmatch
import hashlib
import json
import math
import re
import subprocess
import sys
import tomllib
import zlib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = "benches/datasheet.py"
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
STATUS = re.compile(r"^(met|missed|measured|not measured)( on the schematic)?( \(stretch\))?$")
WHERE = re.compile(r"^(\S+?)(?: sample (\d+))?$")
LAYOUT_KEYS = ("layout", "extracted", "parasitics", "netlist")
SIZES = ("area_um2", "width_um", "height_um")
TYPICAL = ("tt", "typ", "typ", "typ")

# Margins in these units read better without a share of the limit
NO_SHARE_UNITS = {"", "%", "points", "dB", "dBc"}


class DatasheetError(Exception):
    pass


@dataclass(frozen=True)
class Run:
    label: str
    kind: str = "transistors"
    cells: tuple = None


# What each bench runs; a bench whose figures come from several runs lists them by figure
BENCH_RUNS = {
    "ring": Run("ring bench"),
    "divchain": Run("divider-chain bench"),
    "pfd": Run("PFD and pump bench"),
    "tspc": Run("counter bench"),
    "dutydet": Run("detector bench"),
    "buftrack": Run("buffer tracking bench"),
    "spacing": Run("spacing bench"),
    "duty": Run("duty bench"),
    "logic": Run("logic bench", "rtl"),
    "flow": Run("flow script", "flow"),
}
SETTLE = Run("loop bench, settling run", "settle", ("replica", "pfd", "cp", "lf", "dutydet"))
CYCLES = Run("loop bench, ten reference cycles on transistors")
LOOP_MODEL = Run("loop bench, model against the transistors", "model")
LOOP_ALL = Run("loop bench, all its runs", "settle", ("replica", "pfd", "cp", "lf", "dutydet"))
EQUATIONS = Run("model bench, loop equations", "model")
BEHAVIOURAL = Run("model bench, behavioural loop in ngspice", "model")
JITTER = Run("model bench, jitter budget", "estimate")
FIGURE_RUNS = {
    "loop.hold_err_ps": SETTLE,
    "loop.static_err_ps": SETTLE,
    "loop.ref_spur_dbc": SETTLE,
    "loop.release_overshoot_ps": SETTLE,
    "loop.release_within_20ps_ns": SETTLE,
    "loop.slope_before_step_ps": SETTLE,
    "loop.slope_at_end_ps": SETTLE,
    "loop.count_ok": CYCLES,
    "loop.correction_ok": CYCLES,
    "loop.power_mw": CYCLES,
    "loop.fit_diff_pct": CYCLES,
    "loop.step_err_pct": LOOP_MODEL,
    "loop.detune_shift_pct": LOOP_MODEL,
    "loop.cpu_s": LOOP_ALL,
    "model.bw_min_mhz": EQUATIONS,
    "model.bw_max_mhz": EQUATIONS,
    "model.pm_min_deg": EQUATIONS,
    "model.bw_ratio_spread_pct": EQUATIONS,
    "model.model_step_check_pct": BEHAVIOURAL,
    "model.rj_ps": JITTER,
}
SPLIT_BENCHES = {"loop", "model"}

# Plots that the make targets draw
PLOTS = [
    ("tuning_tt.png", "Tuning curves at tt", "make tuning-plot"),
    ("lock_transient.png", "Lock transient at tt", "make lock-plot"),
    ("phase_noise.png", "Phase noise by source", "make noise-plot"),
    ("ring_layout.png", "Layout of the ring", None),
]

# The drawn blocks' own configuration and its checks of the layout
DRAWN_RUN = "build/signoff/ring"
DRAWN_CONFIG = "signoff/ring.toml"
DRAWN_CHECKS = (("drc", "DRC, the kit's KLayout deck"), ("lvs", "LVS against the schematic"),
                ("pex", "capacitance extraction"))


@dataclass
class Row:
    name: str
    figure: str
    min: float = None
    max: float = None
    unit: str = ""
    about: str = ""
    stretch: bool = False
    corners: list = None
    reason: str = ""
    samples: int = 0

    @property
    def bench(self):
        return self.figure.rpartition(".")[0]

    @property
    def has_limit(self):
        return self.min is not None or self.max is not None

    def limit_text(self):
        unit = f" {self.unit}" if self.unit else ""
        if self.min is not None and self.max is not None:
            return f"{number(self.min)} to {number(self.max)}{unit}"
        if self.min is not None:
            return f"at least {number(self.min)}{unit}"
        if self.max is not None:
            return f"at most {number(self.max)}{unit}"
        return "reported"

    def margin(self, value):
        """Distance inside the limit, negative outside, in the row's unit."""
        found = [value - self.min] if self.min is not None else []
        found += [self.max - value] if self.max is not None else []
        if not found:
            raise DatasheetError(f"row {self.name} has no limit, so it has no margin")
        return min(found)

    def share(self, value):
        """Margin as a share of the limit that sets it, or None where a share reads badly."""
        if self.unit in NO_SHARE_UNITS:
            return None
        bounds = [(value - self.min, self.min)] if self.min is not None else []
        bounds += [(self.max - value, self.max)] if self.max is not None else []
        margin, bar = min(bounds)
        if bar == 0:
            return None
        return 100 * margin / abs(bar)


@dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"
    hbt: str = "typ"
    params: dict = field(default_factory=dict)


@dataclass
class Figure:
    """The worst value of a row at one corner, over its samples."""
    corner: str
    value: float
    samples: list
    margin: float = None

    @property
    def count(self):
        return len(self.samples)


@dataclass
class Result:
    row: Row
    run: str
    figures: dict = field(default_factory=dict)
    verdict: str = ""
    missed: list = field(default_factory=list)
    open_reason: str = ""
    not_run: str = ""

    @property
    def worst(self):
        return worst_corner(list(self.figures.values()))


def number(value, digits=4):
    """A figure with four significant digits and no exponent where one can be avoided."""
    if value is None or isinstance(value, bool) or not math.isfinite(value):
        raise DatasheetError(f"not a finite number: {value!r}")
    if value == int(value) and abs(value) < 1e6:
        return str(int(value))
    magnitude = math.floor(math.log10(abs(value)))
    if -4 <= magnitude < 6:
        decimals = max(0, digits - 1 - magnitude)
        text = f"{value:.{decimals}f}"
        return text.rstrip("0").rstrip(".") if "." in text else text
    return f"{value:.{digits - 1}e}"


def signed(value, digits=4):
    text = number(value, digits)
    return text if text.startswith("-") else "+" + text


def worst_sample(row, values):
    """The sample with the least margin, or for a reported row the largest magnitude."""
    if not values:
        raise DatasheetError(f"row {row.name} has no value to pick a worst from")
    if row.has_limit:
        return min(values, key=row.margin)
    return max(values, key=abs)


def worst_corner(figures):
    """The corner figure with the least margin."""
    judged = [one for one in figures if one.margin is not None]
    if not judged:
        return None
    return min(judged, key=lambda one: one.margin)


# Read the configuration
def load_config(path, root=ROOT):
    path = Path(path)
    try:
        config = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"cannot read the configuration {path}: {error}") from error
    merged = {}
    for include in [config.get("include", [])] if isinstance(config.get("include"), str) else config.get("include", []):
        merged = merge(merged, load_config(root / include, root))
    merged = merge(merged, {key: value for key, value in config.items() if key != "include"})
    merged.setdefault("name", path.stem)
    return merged


def merge(first, second):
    out = dict(first)
    for key, value in second.items():
        if isinstance(value, list) and isinstance(out.get(key), list):
            out[key] = out[key] + value
        elif isinstance(value, dict) and isinstance(out.get(key), dict):
            out[key] = {**out[key], **value}
        else:
            out[key] = value
    return out


def spec_rows(config):
    rows = []
    for entry in config.get("spec", []):
        for key in ("at",):
            if entry.get(key):
                raise DatasheetError(f"row {entry.get('name')} uses '{key}', which the datasheet cannot show yet")
        if entry.get("statistic", "worst") != "worst":
            raise DatasheetError(f"row {entry.get('name')} uses statistic {entry['statistic']}, "
                                 "which the datasheet cannot show yet")
        if not entry.get("name") or not entry.get("figure"):
            raise DatasheetError(f"a [[spec]] row lacks its name or figure: {entry}")
        rows.append(Row(entry["name"], entry["figure"], entry.get("min"), entry.get("max"), entry.get("unit", ""),
                        entry.get("about", ""), bool(entry.get("stretch", False)), entry.get("corners"),
                        entry.get("reason", ""), int(entry.get("samples", 0))))
    if not rows:
        raise DatasheetError("the configuration has no [[spec]] row")
    return rows


def corners_of(config):
    corners = [Corner(entry["name"], entry["process"], entry["vdd"], entry["temp"], entry.get("res", "typ"),
                      entry.get("cap", "typ"), entry.get("hbt", "typ"), entry.get("params", {}))
               for entry in config.get("corner", [])]
    if not corners:
        raise DatasheetError("the configuration has no [[corner]]")
    return corners


def judged_corners(row, corners):
    """The corners at which a row is judged: its own list, the typical one for samples, or every corner."""
    names = [corner.name for corner in corners]
    if row.corners:
        unknown = [name for name in row.corners if name not in names]
        if unknown:
            raise DatasheetError(f"row {row.name} names unknown corners {unknown}")
        return list(dict.fromkeys(row.corners))
    if row.samples:
        return [min(corners, key=lambda one: (one.process, one.res, one.cap, one.hbt) != TYPICAL).name]
    return names


def layout_cells(config):
    """Cells that the benches simulate from a layout or a given netlist, with the file that the key names."""
    library = config.get("library", {})
    found = {}
    for name in library.get("cells", []):
        entry = next((one for one in config.get("cell", []) if one.get("name") == name), {})
        for key in LAYOUT_KEYS:
            value = entry.get(key, library.get(key))
            if value:
                found[name] = str(value).replace("{cell}", name)
                break
    return found


def cells_of(config):
    return list(config.get("library", {}).get("cells", []))


def benches_of(config):
    return {entry["name"]: entry for entry in config.get("bench", [])}


# Describe the run behind a figure
def cell_words(cells):
    cells = list(cells)
    return cells[0] if len(cells) == 1 else ", ".join(cells[:-1]) + " and " + cells[-1]


def netlist_words(cells, drawn):
    """How a set of cells was simulated, from the configuration's layout keys."""
    extracted = [cell for cell in cells if cell in drawn]
    if not cells:
        raise DatasheetError("a transistor run without cells")
    if not extracted:
        return "schematic"
    if len(extracted) == len(cells):
        return f"extracted {cell_words(extracted)}"
    return f"extracted {cell_words(extracted)}, the rest schematic"


def run_of(row, config, benches, drawn):
    """The run behind a row's figure: its name and whether it is the model, the schematic or a layout."""
    bench_name = row.bench
    if row.figure.rpartition(".")[2] in SIZES and bench_name not in benches and bench_name in cells_of(config):
        return f"drawn layout of {bench_name}" if bench_name in drawn else f"{bench_name}, no layout yet"
    if bench_name in SPLIT_BENCHES:
        run = FIGURE_RUNS.get(row.figure)
        if run is None:
            raise DatasheetError(f"the datasheet does not know which run of the {bench_name} bench makes "
                                 f"{row.figure}; add it to FIGURE_RUNS")
    else:
        run = BENCH_RUNS.get(bench_name)
        if run is None:
            raise DatasheetError(f"the datasheet has no description of the bench {bench_name}; add it to BENCH_RUNS")
    bench = benches.get(bench_name)
    if bench is None:
        return f"{run.label}, not built"
    cells = bench.get("cell", [])
    cells = [cells] if isinstance(cells, str) else list(cells)
    if run.kind == "rtl":
        return f"{run.label}, RTL in Icarus and Yosys"
    if run.kind == "flow":
        return f"{run.label}, routed logic"
    if run.kind == "model":
        return f"{run.label}, model fitted to the blocks ({netlist_words(cells, drawn)})"
    if run.kind == "estimate":
        return f"{run.label}, an estimate from .noise and the ISF of the blocks ({netlist_words(cells, drawn)})"
    if run.kind == "settle":
        fitted = [cell for cell in cells if cell not in run.cells]
        held = [cell for cell in run.cells if cell in cells]
        return (f"{run.label}, behavioural oscillator and dividers fitted to decks of the ring ("
                f"{netlist_words(fitted, drawn)}), {cell_words(held)} on transistors ({netlist_words(held, drawn)})")
    used = list(run.cells) if run.cells else cells
    return f"{run.label}, {netlist_words(used, drawn)}"


# Read what sign-off left
def read_values(path, rows):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing: run signoff first")
    known = {row.name for row in rows}
    found = {}
    with open(path, newline="") as stream:
        reader = csv.reader(stream)
        header = next(reader, None)
        if header != VALUES_HEADER:
            raise DatasheetError(f"{path}: header {header} is not {VALUES_HEADER}")
        for line_number, line in enumerate(reader, start=2):
            if len(line) != len(VALUES_HEADER):
                raise DatasheetError(f"{path}:{line_number}: {len(line)} fields, not {len(VALUES_HEADER)}")
            name, where, text, unit, netlist = line
            if name not in known:
                raise DatasheetError(f"{path}:{line_number}: row {name} is in no [[spec]] of the configuration")
            try:
                value = float(text)
            except ValueError:
                raise DatasheetError(f"{path}:{line_number}: the value {text!r} of {name} is no number") from None
            if not math.isfinite(value):
                raise DatasheetError(f"{path}:{line_number}: the value of {name} is {text}")
            match = WHERE.match(where)
            if not match:
                raise DatasheetError(f"{path}:{line_number}: cannot read the place {where!r}")
            found.setdefault(name, []).append((match.group(1), match.group(2), value, unit, netlist))
    return found


def split_cells(line):
    cells = re.split(r"(?<!\\)\|", line.strip())
    if len(cells) < 2 or cells[0] or cells[-1]:
        return None
    return [cell.strip().replace("\\|", "|") for cell in cells[1:-1]]


def read_table(path):
    """Sign-off's status of each row, keyed by the row's about text or name."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing: run signoff first")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines or split_cells(lines[0]) != TABLE_HEADER:
        raise DatasheetError(f"{path}: the first line is not the header {TABLE_HEADER}")
    statuses = {}
    for number_, line in enumerate(lines[2:], start=3):
        cells = split_cells(line)
        if cells is None or len(cells) != len(TABLE_HEADER):
            raise DatasheetError(f"{path}:{number_}: cannot read {line!r}")
        if not STATUS.match(cells[7]):
            raise DatasheetError(f"{path}:{number_}: unknown status {cells[7]!r}")
        statuses[cells[0]] = cells[7]
    return statuses


def read_report(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing: run signoff first")
    try:
        report = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None
    for key in ("version", "verdict", "checks", "not_run"):
        if key not in report:
            raise DatasheetError(f"{path} has no '{key}'")
    spec = report["checks"].get("spec")
    if not isinstance(spec, dict) or not isinstance(spec.get("items"), list):
        raise DatasheetError(f"{path} has no spec check with its items")
    return report


def read_pending(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    items = []
    for number_, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        parts = line.split(None, 1)
        if len(parts) < 2:
            raise DatasheetError(f"{path}:{number_}: the item {parts[0]} has no reason")
        items.append((parts[0], parts[1].strip()))
    return items


def pending_reason(pending, name, row):
    for key, reason in pending:
        if fnmatch.fnmatchcase(f"{name}:spec:{row}", key):
            return reason
    return ""


# Judge each row from the run's values
def judge(row, values, corners, status, item, run):
    """A row's figures at each corner, its verdict and its misses."""
    result = Result(row, run)
    expected = judged_corners(row, corners)
    by_corner = {}
    for corner, sample, value, unit, _ in values:
        if unit != row.unit:
            raise DatasheetError(f"row {row.name}: unit {unit!r} in the run, {row.unit!r} in the configuration")
        if corner not in expected:
            raise DatasheetError(f"row {row.name} has a value at {corner}, where it is not judged")
        if bool(sample) != bool(row.samples):
            raise DatasheetError(f"row {row.name} at {corner}: a sample where none was asked, or the reverse")
        by_corner.setdefault(corner, []).append(value)
    for corner in expected:
        samples = by_corner.get(corner)
        if not samples:
            raise DatasheetError(f"row {row.name} has no value at {corner}")
        if row.samples and len(samples) != row.samples:
            raise DatasheetError(f"row {row.name} at {corner}: {len(samples)} samples, not {row.samples}")
        value = worst_sample(row, samples)
        margin = row.margin(value) if row.has_limit else None
        result.figures[corner] = Figure(corner, value, samples, margin)

    word = STATUS.match(status).group(1) if status else None
    if word == "not measured" or word is None:
        raise DatasheetError(f"row {row.name} has values, but sign-off's table says {status!r}")
    result.missed = [one.corner for one in result.figures.values() if one.margin is not None and one.margin < 0]
    if not row.has_limit:
        result.verdict = "reported"
    elif word == "met" and not result.missed:
        result.verdict = "met"
    elif word == "missed" and result.missed:
        result.verdict = "missed at " + ", ".join(result.missed)
    else:
        raise DatasheetError(f"row {row.name}: sign-off says {status!r}, the margins say "
                             f"{'missed at ' + ', '.join(result.missed) if result.missed else 'met'}")
    if item is not None and not row.stretch:
        expected_status = "pass" if word == "met" else "fail"
        if item.get("status") != expected_status:
            raise DatasheetError(f"row {row.name}: report.json says {item.get('status')}, the table says {status!r}")
    if row.stretch:
        result.verdict += " (stretch)"
    return result


def not_run_reason(row, item, pending, name, rows, items, notes, values, benches):
    """Why a row has no figure, from the open items, or an empty string when nothing says."""
    own = (item or {}).get("pending") or pending_reason(pending, name, row.name)
    if own:
        return own
    if row.bench in benches:
        return ""

    # Take the reason of a binding row of the same missing bench
    for other in rows:
        if other.bench == row.bench and other.name != row.name and not values.get(other.name):
            reason = (items.get(other.name) or {}).get("pending") or pending_reason(pending, name, other.name)
            if reason:
                return reason
    if row.stretch:
        for note in notes:
            if note.startswith(f"stretch row {row.name}, not measured: "):
                return note.split(": ", 1)[1]
    return ""


def build_results(config, values, statuses, report, pending, partial=False):
    rows = spec_rows(config)
    corners = corners_of(config)
    benches = benches_of(config)
    drawn = layout_cells(config)
    name = config["name"]
    items = {item["name"]: item for item in report["checks"]["spec"]["items"]}
    notes = report["checks"]["spec"].get("notes", [])
    missing_rows = [row.about or row.name for row in rows if (row.about or row.name) not in statuses]
    if missing_rows:
        raise DatasheetError(f"sign-off's table lacks rows: {missing_rows[:3]}")
    results = []
    for row in rows:
        run = run_of(row, config, benches, drawn)
        status = statuses[row.about or row.name]
        item = items.get(row.name)
        if not row.stretch and item is None:
            raise DatasheetError(f"report.json has no item for the row {row.name}")
        if values.get(row.name):
            result = judge(row, values[row.name], corners, status, item, run)
            result.open_reason = (item or {}).get("pending") or pending_reason(pending, name, row.name)
        else:
            if not status.startswith("not measured"):
                raise DatasheetError(f"row {row.name} has no value, but sign-off's table says {status!r}")
            result = Result(row, run)
            reason = not_run_reason(row, item, pending, name, rows, items, notes, values, benches)
            if reason:
                result.not_run = reason
                result.verdict = "not run"
            elif partial:
                result.not_run = "not in this run: " + ((item or {}).get("text") or "no value")
                result.verdict = "not run"
            else:
                text = (item or {}).get("text", "")
                raise DatasheetError(f"row {row.name} has no value and no open item says why"
                                     + (f" (sign-off: {text})" if text else ""))
        results.append(result)
    return results


# Check that the run belongs to these files
def run_identity(folder, report, root=ROOT, revision=None):
    """The run's date, signoff version and the revision whose netlists it simulated."""
    stamp = datetime.datetime.fromtimestamp((Path(folder) / "report.json").stat().st_mtime, datetime.timezone.utc)
    changed = []
    for relative, digest in sorted(report.get("inputs", {}).items()):
        path = root / relative
        if not path.is_file() or hashlib.sha256(path.read_bytes()).hexdigest() != digest:
            changed.append(relative)
    if changed:
        raise DatasheetError(f"the run simulated other versions of {', '.join(changed[:4])}: run signoff again")
    dirty = ""
    if revision is None:
        try:
            revision = subprocess.run(["git", "-C", str(root), "rev-parse", "--short", "HEAD"], capture_output=True,
                                      text=True, check=True).stdout.strip()
            dirty = subprocess.run(["git", "-C", str(root), "status", "--porcelain", "--", *report.get("inputs", {})],
                                   capture_output=True, text=True, check=True).stdout.strip()
        except (OSError, subprocess.CalledProcessError) as error:
            raise DatasheetError(f"cannot read the revision: {error}") from None
    return {"date": stamp.strftime("%Y-%m-%d %H:%M UTC"), "version": report["version"],
            "verdict": report["verdict"], "revision": revision, "uncommitted": bool(dirty),
            "inputs": len(report.get("inputs", {})), "not_run": report.get("not_run", [])}


# Top-level ports from the netlists and the block guides
def read_subcircuits(folder):
    subcircuits = {}
    for path in sorted(Path(folder).glob("*.spice")):
        lines = []
        for raw in path.read_text().splitlines():
            text = raw.split("$", 1)[0].rstrip()
            if not text.strip() or text.lstrip().startswith("*"):
                continue
            if text.lstrip().startswith("+") and lines:
                lines[-1] += " " + text.lstrip()[1:]
            else:
                lines.append(text.strip())
        current = None
        for line in lines:
            words = line.split()
            head = words[0].lower()
            if head == ".subckt":
                current = {"ports": [word for word in words[2:] if "=" not in word], "instances": []}
                subcircuits[words[1]] = current
            elif head == ".ends":
                current = None
            elif current is not None and head.startswith("x"):
                nodes = [word for word in words[1:] if "=" not in word]
                current["instances"].append((words[0], nodes[:-1], nodes[-1]))
    return subcircuits


def expand_names(text):
    """Port names of a guide's table cell: 'a, b', 't0..t3' and 'i0p, i0n .. i9p, i9n'."""
    if " .. " in text:
        first, last = [[part.strip() for part in side.split(",")] for side in text.split(" .. ", 1)]
        return span(first, last, text)
    names = []
    for piece in [part.strip() for part in text.split(",") if part.strip()]:
        if ".." in piece:
            first, last = piece.split("..", 1)
            names += span([first], [last], piece)
        else:
            names.append(piece)
    return names


def span(first, last, text):
    """Names from the first group of a range to the last, each group counting up together."""
    pattern = re.compile(r"(\D*)(\d+)(\D*)")
    low, high = [pattern.fullmatch(name) for name in first], [pattern.fullmatch(name) for name in last]
    if len(first) != len(last) or not all(low + high):
        raise DatasheetError(f"cannot expand the port range {text!r}")
    starts, ends = {match.group(2) for match in low}, {match.group(2) for match in high}
    templates = [(match.group(1), match.group(3)) for match in low]
    if len(starts) != 1 or len(ends) != 1 or templates != [(match.group(1), match.group(3)) for match in high]:
        raise DatasheetError(f"cannot expand the port range {text!r}")
    return [f"{head}{k}{tail}" for k in range(int(starts.pop()), int(ends.pop()) + 1) for head, tail in templates]


def read_port_table(path):
    """Rows of a block guide's port table: (names, direction, description, names as written)."""
    lines = Path(path).read_text().splitlines()
    for index, line in enumerate(lines):
        header = split_cells(line)
        if header and header[0] == "Port" and "Description" in header:
            rows = []
            for body in lines[index + 2:]:
                cells = split_cells(body)
                if not cells:
                    break
                record = dict(zip(header, cells))
                rows.append((expand_names(record["Port"]), record.get("Direction", ""), record["Description"],
                             record["Port"]))
            return rows
    return None


def trace_port(subcircuits, guides, cell, port):
    """Guide rows that a port of a cell reaches, descending through cells without a guide."""
    found = []
    for instance, nodes, child in subcircuits[cell]["instances"]:
        for position, node in enumerate(nodes):
            if node != port or child not in subcircuits:
                continue
            ports = subcircuits[child]["ports"]
            if position >= len(ports):
                raise DatasheetError(f"{cell}.{instance} has more nodes than {child} has ports")
            inner = ports[position]
            if child in guides:
                rows = [one for one in guides[child] if inner in one[0]]
                if not rows:
                    raise DatasheetError(f"the guide of {child} does not describe its port {inner}")
                found.append((child, inner, rows[0]))
            else:
                found += trace_port(subcircuits, guides, child, inner)
    return found


def compact_names(names):
    """Ports of one kind as a pattern, such as tkj (k = 0 to 9, j = 0 to 3)."""
    if len(names) <= 4:
        return ", ".join(names)
    lengths = {len(name) for name in names}
    if len(lengths) != 1:
        return ", ".join(names)
    varying = [index for index in range(lengths.pop()) if len({name[index] for name in names}) > 1]
    digits = [index for index in varying if all(name[index].isdigit() for name in names)]
    letters = "kj"
    if not digits or len(digits) > 2:
        return ", ".join(names)
    templates, ranges = [], []
    for name in names:
        template = "".join(letters[digits.index(index)] if index in digits else char for index, char in enumerate(name))
        if template not in templates:
            templates.append(template)
    for slot, index in enumerate(digits):
        values = sorted({int(name[index]) for name in names})
        if values != list(range(values[0], values[-1] + 1)):
            return ", ".join(names)
        ranges.append(f"{letters[slot]} = {values[0]} to {values[-1]}")
    expected = len(templates)
    for slot, index in enumerate(digits):
        expected *= len({name[index] for name in names})
    if expected != len(names):
        return ", ".join(names)
    return f"{', '.join(templates)} ({', '.join(ranges)})"


def top_ports(spice_folder, guide_folder, top="pll"):
    subcircuits = read_subcircuits(spice_folder)
    if top not in subcircuits:
        raise DatasheetError(f"no subcircuit {top} in {spice_folder}")
    guides = {}
    for path in sorted(Path(guide_folder).glob("*.md")):
        table = read_port_table(path)
        if table:
            guides[path.stem] = table
    groups = {}
    for port in subcircuits[top]["ports"]:
        reached = trace_port(subcircuits, guides, top, port)
        if not reached:
            raise DatasheetError(f"the port {port} of {top} reaches no block with a guide")
        outputs = [one for one in reached if one[2][1].startswith("output")]
        texts = [one[2][2] for one in reached]
        chosen = outputs[0] if outputs else max(reached, key=lambda one: texts.count(one[2][2]))
        _, _, (_, direction, description, _) = chosen
        blocks = {}
        for cell, _, (_, _, _, written) in [chosen] + reached:
            blocks.setdefault(cell, written)
        key = (direction, description, tuple(blocks.items()))
        groups.setdefault(key, []).append(port)
    return [(compact_names(ports), direction, description,
             ", ".join(f"{cell} ({names})" for cell, names in blocks))
            for (direction, description, blocks), ports in groups.items()]


# Plots and their runs
def png_text(path):
    """Text chunks of a PNG file."""
    data = Path(path).read_bytes()
    if data[:8] != b"\x89PNG\r\n\x1a\n":
        raise DatasheetError(f"{path} is not a PNG file")
    texts, position = {}, 8
    while position + 8 <= len(data):
        length = int.from_bytes(data[position:position + 4], "big")
        kind = data[position + 4:position + 8]
        body = data[position + 8:position + 8 + length]
        if len(body) != length:
            raise DatasheetError(f"{path} is cut short")
        if kind == b"tEXt":
            key, _, value = body.partition(b"\0")
            texts[key.decode("latin-1")] = value.decode("latin-1")
        elif kind == b"zTXt":
            key, _, rest = body.partition(b"\0")
            texts[key.decode("latin-1")] = zlib.decompress(rest[1:]).decode("latin-1")
        elif kind == b"iTXt":
            key, _, rest = body.partition(b"\0")
            compressed, rest = rest[0], rest[2:]
            _, _, rest = rest.partition(b"\0")
            _, _, value = rest.partition(b"\0")
            texts[key.decode("latin-1")] = (zlib.decompress(value) if compressed else value).decode("utf-8")
        elif kind == b"IEND":
            return texts
        position += 12 + length
    raise DatasheetError(f"{path} has no end")


def plots(folder, drawn):
    found = []
    known = {name for name, _, _ in PLOTS}
    for name, what, target in PLOTS:
        path = Path(folder) / name
        if not path.is_file():
            continue
        title = png_text(path).get("Title", "").replace("\n", ", ").strip()
        if target is None:
            files = ", ".join(f"`{one}`" for one in drawn.values())
            source = (f"The benches simulate the extraction of {files}." if drawn
                      else "The configuration does not simulate this layout yet.")
            caption = f"{what}" + (f" ({title})" if title else "") + f". {source}"
        elif title:
            caption = f"{title} (`{target}`)."
        else:
            caption = (f"{what} (`{target}`). The image does not record its run in its metadata, "
                       "so only its title names the run.")
            print(f"datasheet: {path} records no title; remake it with {target}", flush=True)
        found.append((name, caption))
    for path in sorted(Path(folder).glob("*.png")):
        if path.name in known:
            continue
        title = png_text(path).get("Title", "").replace("\n", " ").strip()
        if not title:
            raise DatasheetError(f"{path} is not a plot that the datasheet knows, and records no title")
        found.append((path.name, f"{title}."))
    return found


def drawn_blocks(folder, config_path, root=ROOT):
    """Lines on the drawn blocks' own sign-off: each cell's layout checks, the rows of its run, its faults."""
    folder = Path(folder)
    print(f"datasheet: reading the drawn blocks' run in {folder}", flush=True)
    report = read_report(folder / "report.json")
    config = load_config(config_path, root)
    rows = spec_rows(config)
    values = read_values(folder / "spec" / "values.csv", rows)
    names = [corner.name for corner in corners_of(config)]
    lines = ["## Drawn blocks", "",
             f"The drawn cells have a configuration of their own (`{display_path(config_path)}`), whose run ended "
             f"SIGNOFF {report['verdict']}. It checks each layout and runs short benches on the extracted cells "
             "alone, with any other block that loads them from its schematic.", "",
             "| Cell | Check | Result |", "|---|---|---|"]
    for key, what in DRAWN_CHECKS:
        check = report["checks"].get(key)
        if not isinstance(check, dict) or not check.get("items"):
            raise DatasheetError(f"{folder / 'report.json'} has no {key} check with its items")
        for item in check["items"]:
            lines.append(f"| {escape(item['name'])} | {what} | {escape(item['status'])}: {escape(item['text'])} |")
    lines += ["", "| Row | Limit | " + " | ".join(names) + " | Verdict | Run |",
              "|---|---|" + "---|" * len(names) + "---|---|"]
    cells = {bench["name"]: bench.get("cell", []) for bench in config.get("bench", [])}
    for row in rows:
        found = {corner: value for corner, sample, value, _, _ in values.get(row.name, []) if sample is None}
        if set(found) != set(names):
            raise DatasheetError(f"{folder}: row {row.name} has values at {sorted(found)}, not at {names}")
        texts = [f"{number(found[name])} ({signed(row.margin(found[name]))})" for name in names]
        verdict = "met" if all(row.margin(value) >= 0 for value in found.values()) else "missed"
        simulated = cells.get(row.bench, [])
        simulated = cell_words([simulated] if isinstance(simulated, str) else simulated)
        lines.append(f"| `{row.name}` {escape(row.about)} | {row.limit_text()} | " + " | ".join(texts)
                     + f" | {verdict} | {row.bench} bench, extracted {simulated} |")
    faults = report["checks"].get("faults", {}).get("items", [])
    if faults:
        lines += ["", "Planted layout faults:", ""]
        lines += [f"- `{item['name']}`: {item['status']}, {item['text']}" for item in faults]
    return lines + [""]


# Write the document
def cell_text(result, corner):
    figure = result.figures.get(corner)
    if figure is None:
        return "not judged"
    row = result.row
    if not row.has_limit:
        if figure.count > 1:
            return f"{number(min(figure.samples))} to {number(max(figure.samples))} over {figure.count} samples"
        return number(figure.value)
    share = row.share(figure.value)
    margin = signed(figure.margin, 3) + (f", {signed(share, 3)}%" if share is not None else "")
    worst = f", worst of {figure.count} samples" if figure.count > 1 else ""
    return f"{number(figure.value)}{worst} ({margin})"


def display_path(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def escape(text):
    return text.replace("|", "\\|")


def describe_ip(config, corners, drawn):
    typical = next(one for one in corners if (one.process, one.res, one.cap, one.hbt) == TYPICAL)
    vdda = [one.vdd for one in corners]
    vddl = [one.params.get("vddl") for one in corners]
    if None in vddl:
        raise DatasheetError("a corner lacks the logic supply vddl")
    temps = [one.temp for one in corners]
    if drawn:
        verb = "is" if len(drawn) == 1 else "are"
        layout = (f"The {cell_words(list(drawn))} {verb} drawn, and the benches that use them simulate their "
                  "extracted netlists. Every other block is simulated from its schematic.")
    else:
        layout = "No block is drawn yet, so every figure below comes from the schematic, the model or the RTL."
    return [
        "The IP is a replica-biased ring PLL in IHP SG13G2. It multiplies a 100 MHz reference by N = 24, 28 or 32 "
        "and delivers ten CML clock phases, 36 degrees apart, at 2.4, 2.8 or 3.2 GHz. The oscillator is a "
        "five-stage feed-forward differential ring of npn13G2 CML stages with rppd loads, in which each stage sums "
        "a primary pair driven by the previous stage and a secondary pair driven by the stage two back. A constant "
        "tail current is steered between the pairs: the band code sets the secondary share, the control voltage "
        "steers the rest, and the range bit adds a switched capacitor to every ring node. A replica of a ring "
        "half-stage sets the tail bias of every CML block and holds the swing at 400 mV over process, supply and "
        "temperature.",
        "",
        "The loop contains a tri-state PFD, a current-steering charge pump of one to eight 20 uA units, a series-RC "
        "filter with a shunt capacitor, two CML dividers by 2, a CML-to-CMOS converter and a TSPC counter by 6, 7 "
        "or 8. Each phase leaves through a CML buffer with a duty trim, and a shared duty detector compares each "
        "buffer's duty and the control voltage's window. The control logic runs at the reference rate and drives "
        "the band, ratio, pump, hold, detector and trim ports.",
        "",
        f"You supply vdda at {number(typical.vdd)} V and vddl at {number(typical.params['vddl'])} V, within "
        f"{number(min(vdda))} to {number(max(vdda))} V and {number(min(vddl))} to {number(max(vddl))} V, over "
        f"{number(min(temps))} to {number(max(temps))} C. {layout}",
    ]


def render(config, results, identity, ports, pending, plot_list, folder, partial, drawn_lines=()):
    corners = corners_of(config)
    drawn = layout_cells(config)
    benches = benches_of(config)
    names = [corner.name for corner in corners]
    lines = ["# Ten-phase ring PLL datasheet", ""]

    # Say where it comes from
    uncommitted = " with uncommitted changes" if identity["uncommitted"] else ""
    lines += [
        f"This file is generated by `{SCRIPT}` (`make datasheet`) from the `signoff run` whose report was written "
        f"on {identity['date']} in `{display_path(folder)}` (signoff {identity['version']}, "
        f"verdict SIGNOFF {identity['verdict']}). "
        f"The {identity['inputs']} project files that the run recorded as its inputs match revision "
        f"{identity['revision']}"
        f"{uncommitted}. Do not edit it by hand.",
        "",
    ]
    if partial:
        lines += ["This is a partial run: rows that were not in it are marked so, and it is not a datasheet of the "
                  "IP.", ""]
    if identity["not_run"]:
        lines += [f"The run left out: {', '.join(identity['not_run'])}.", ""]
    lines += describe_ip(config, corners, drawn) + [""]

    # Corners
    lines += ["## Operating corners", "",
              "Every row of the specification is judged at the corners below unless the row says otherwise.", "",
              "| Corner | Process | vdda (V) | vddl (V) | Temperature (C) | Resistors, capacitors, npn |",
              "|---|---|---|---|---|---|"]
    for corner in corners:
        lines.append(f"| {corner.name} | {corner.process} | {number(corner.vdd)} | "
                     f"{number(corner.params.get('vddl'))} | {number(corner.temp)} | "
                     f"{corner.res}, {corner.cap}, {corner.hbt} |")
    lines.append("")

    # Ports
    lines += ["## Ports", "",
              "The table lists the ports of the top level (`spice/pll.spice`). Each description is the one of the "
              "block that the port reaches, so it speaks of that block's neighbours. Buffer k carries the phase at "
              "k x 36 degrees.", "",
              "| Port | Direction | Description | Blocks (their ports) |", "|---|---|---|---|"]
    for port, direction, description, block in ports:
        lines.append(f"| {escape(port)} | {escape(direction)} | {escape(description)} | {escape(block)} |")
    lines.append("")

    # Summary
    judged = [one for one in results if not one.not_run and not one.row.stretch and one.row.has_limit]
    missed = [one for one in judged if one.missed]
    skipped = [one for one in results if one.not_run]
    lines += ["## Specification", "",
              f"The specification has {len(results)} rows, {sum(one.row.stretch for one in results)} of them "
              f"stretch or reported rows that gate nothing. Of the {len(judged)} binding rows that were run, "
              f"{len(judged) - len(missed)} are met at every corner where they are judged and {len(missed)} "
              f"{'is' if len(missed) == 1 else 'are'} missed. {len(skipped)} rows were not run.", "",
              "Each corner's cell gives the figure and, in brackets, its margin to the limit in the row's unit, "
              "positive inside the limit, with the margin as a share of the limit where that reads better. Rows "
              "with mismatch samples give the worst sample and the count. The run names the bench and whether its "
              "figure comes from the model, the schematic or an extracted layout.", ""]
    if missed:
        lines += ["| Row missed | Worst corner | Figure | Limit | Margin | Open item |", "|---|---|---|---|---|---|"]
        for one in missed:
            worst = one.worst
            lines.append(f"| `{one.row.name}` | {worst.corner} | {number(worst.value)} | "
                         f"{escape(one.row.limit_text())} | {signed(worst.margin, 3)} | "
                         f"{'yes' if one.open_reason else 'no'} |")
        lines.append("")

    # Rows by bench
    order = [name for name in benches if any(one.row.bench == name for one in results)]
    order += [name for name in dict.fromkeys(one.row.bench for one in results) if name not in order]
    for bench_name in order:
        group = [one for one in results if one.row.bench == bench_name]
        run = BENCH_RUNS.get(bench_name) or Run(f"{bench_name} bench")
        title = run.label if bench_name not in SPLIT_BENCHES else f"{bench_name} bench"
        lines += [f"### {title[0].upper() + title[1:]}", ""]
        bench = benches.get(bench_name)
        if bench is None:
            lines += [f"The {title} is not built yet, so its rows were not run.", ""]
        else:
            cells = bench.get("cell", [])
            cells = [cells] if isinstance(cells, str) else list(cells)
            what = f"`{bench.get('command') or bench.get('deck')}`"
            if cells:
                lines += [f"The {title} runs {what} on {cell_words(cells)}.", ""]
            else:
                lines += [f"The {title} runs {what}" + (f", at no corner because {bench['no_corners']}"
                                                         if bench.get("no_corners") else "") + ".", ""]
        lines += ["| Row | Limit | " + " | ".join(names) + " | Verdict | Run |",
                  "|---|---|" + "---|" * len(names) + "---|---|"]
        notes = []
        for one in group:
            row = one.row
            label = f"`{row.name}`" + (" (stretch)" if row.stretch else "")
            label += f" {escape(row.about)}" if row.about else ""
            if one.not_run:
                cells = ["not run"] * len(names)
                verdict = f"not run: {escape(one.not_run)}"
            else:
                cells = [cell_text(one, corner) for corner in names]
                verdict = one.verdict + (" (open item)" if one.open_reason else "")
            lines.append(f"| {label} | {escape(row.limit_text())} | " + " | ".join(cells)
                         + f" | {verdict} | {escape(one.run)} |")
            judged_at = judged_corners(row, corners)
            if row.samples:
                notes.append(f"`{row.name}` is judged over {row.samples} mismatch samples at "
                             f"{cell_words(judged_at)}.")
            if len(judged_at) < len(names) and row.reason:
                notes.append(f"`{row.name}` is judged at {cell_words(judged_at)} alone because {row.reason}.")
        lines.append("")
        if notes:
            lines += [" ".join(notes), ""]

    lines += list(drawn_lines)

    # Open items
    lines += ["## Open items", "",
              "These are the open items of the sign-off (`signoff/pending`) as they stand when this file is "
              "written, each with its reason.", "", "| Item | Reason |", "|---|---|"]
    for key, reason in pending:
        lines.append(f"| `{key}` | {escape(reason)} |")
    lines.append("")

    # Plots
    if plot_list:
        lines += ["## Plots", ""]
        for name, caption in plot_list:
            lines += [f"![{escape(caption.replace('`', ''))}](plots/{name})", "", caption, ""]
    return "\n".join(lines).rstrip() + "\n"


def build(folder, config_path, pending_path, spice_folder, guide_folder, plot_folder, partial=False, root=ROOT,
          revision=None, drawn_run=None, drawn_config=None):
    folder = Path(folder)
    print(f"datasheet: reading {config_path}", flush=True)
    config = load_config(config_path, root)
    rows = spec_rows(config)
    print(f"datasheet: reading the run in {folder}", flush=True)
    values = read_values(folder / "spec" / "values.csv", rows)
    statuses = read_table(folder / "spec" / "table.md")
    report = read_report(folder / "report.json")
    pending = read_pending(pending_path)
    identity = run_identity(folder, report, root, revision)
    if identity["not_run"] and not partial:
        raise DatasheetError(f"the run left out {identity['not_run']}: run signoff whole")
    results = build_results(config, values, statuses, report, pending, partial)
    print(f"datasheet: {len(results)} rows, {sum(bool(one.not_run) for one in results)} not run", flush=True)
    print(f"datasheet: reading the ports of {spice_folder}/pll.spice", flush=True)
    ports = top_ports(spice_folder, guide_folder)
    plot_list = plots(plot_folder, layout_cells(config))
    print(f"datasheet: {len(plot_list)} plots", flush=True)
    drawn_lines = drawn_blocks(drawn_run, drawn_config, root) if drawn_run is not None else []
    return render(config, results, identity, ports, pending, plot_list, folder, partial, drawn_lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default="build/signoff/pll", help="folder of the signoff run")
    parser.add_argument("--config", default="signoff/pll.toml")
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--out", default="doc/datasheet.md")
    parser.add_argument("--drawn-run", default=DRAWN_RUN, help="folder of the drawn blocks' signoff run")
    parser.add_argument("--drawn-config", default=DRAWN_CONFIG)
    parser.add_argument("--partial", action="store_true",
                        help="write rows that the run lacks as not in this run, for a look at a partial run")
    options = parser.parse_args()
    try:
        text = build(ROOT / options.run, ROOT / options.config, ROOT / options.pending, ROOT / "spice",
                     ROOT / "doc" / "blocks", ROOT / "doc" / "plots", options.partial,
                     drawn_run=ROOT / options.drawn_run, drawn_config=ROOT / options.drawn_config)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    out = ROOT / options.out
    out.write_text(text)
    print(f"datasheet: wrote {out.relative_to(ROOT)}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
