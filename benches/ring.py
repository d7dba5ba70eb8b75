"""Ring oscillator bench"""
import argparse
import re
import sys
from collections import namedtuple
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from spicerun import Context, SimulationError, figure  # noqa: E402
from pllmeasure import MeasurementError, coverage, crossings, overlap_min_pct, read_table  # noqa: E402
from pllmeasure.checks import regular  # noqa: E402

BANDS = range(8)
RANGES = (0, 1)
WINDOW = 0.4
POINTS = 3
PHASES = 5

# Schedule of a sweep deck, in periods of the point's expected frequency
STEPS_PER_PERIOD = 50
START_PERIODS = 4
SETTLE_BAND_PERIODS = 3
SETTLE_BAND_TIME = 1.5e-9
SETTLE_CONTROL_PERIODS = 2
MEASURE_PERIODS = 8
EDGE = 30e-12
HOLD_CURRENT = 1e-3
RUN_HOLD_CURRENT = 0.1e-3
START_HOLD = 50e-12
LATCH_HOLD = 0.5e-9

# Second reading of the check point at the end of its deck
CHECK_SETTLE_PERIODS = 8
CHECK_MEASURE_PERIODS = 12

# First guesses at typical for the schedule only: band 0 at the window ends, the rise of the
# centre above their geometric mean, the band step, and the change of the log half-span a band
# They are a least-squares fit in log frequency to the extracted ring's tables at the three corners,
# with the two-stage buffers as load, set 1% low so that every point of those tables lies within
# 2.4% and so within the 3% margin, and the bench's own table, not this guess, gives every figure.
GUESS = {0: (2.414e9, 3.084e9), 1: (1.680e9, 2.106e9)}
RISE = {0: 1.0053, 1: 0.9999}
BAND_STEP = {0: 1.0637, 1: 1.0665}
SPAN_STEP = {0: -0.0058, 1: -0.0025}
CORNER_SCALE = {"tt": 1.0, "slow": 0.781, "fast": 1.267, "cross_sc": 1.16, "cross_fh": 0.855}
MARGIN = 0.03
RETRIES = 3

# Vectors that a sweep deck saves
SAVED = "v(xosc.op0) v(xosc.on0) i(vring)"

# Parsing and the operating point of one deck, in time points of the transient
DECK_OVERHEAD_POINTS = 500

TARGETS = (2.4e9, 2.8e9, 3.2e9)

# Centre reads for the presets
# A setting is read at vcm in the sweep when its guessed vcm frequency lies within GUESS_REACH of a
# target, and after the sweep when its vcm frequency, estimated from its window ends, lies within
# CONTEND of the nearest setting's. The estimate from the ends missed band 0 by 1.3% at tt, because
# its curvature differs from the other bands', so CONTEND is 2%.
GUESS_LOW = 0.015
GUESS_REACH = 0.05
CONTEND = 0.02
COVER = (2.3e9, 3.3e9)
LATCH_PERIODS = 14
LATCH_BAND = 7

NEIGHBOURS = {"selector": "benches/selector.spice", "oscillator": "spice/oscillator.spice",
              "buf": "spice/buf.spice", "tapbuf": "spice/tapbuf.spice", "div2": "spice/div2.spice",
              "divload": "spice/divload.spice"}


def includes(ctx):
    """Neighbouring blocks that the listed cells do not already define."""
    listed = ctx.netlist.read_text().lower()
    return [path for name, path in NEIGHBOURS.items() if f".subckt {name} " not in listed]


def seed(ctx, cold=False):
    """A .nodeset of every replica node from the replica's own operating point.

    The bandgap-like reference in the replica also balances with its diodes off, and the
    operating point of the whole deck fails for some settings at the fast corner unless it
    starts near the right solution. The replica deck runs once a bench run and temperature, and
    later calls take its seed again.
    """
    seeds = ctx.__dict__.setdefault("replica_seeds", {})
    if cold not in seeds:
        deck, table, log = replica_deck(ctx, cold)
        nodes = re.findall(r"(?m)^(xreplica\.\w+|vbn) = ([-+0-9.eE]+)\s*$", log)
        if len(nodes) < 10:
            raise SimulationError("the replica operating point gave too few node voltages to seed the decks")
        seeds[cold] = ".nodeset " + " ".join(f"v({name})={value}" for name, value in nodes)
    return seeds[cold]


def loads(trims=None):
    """Replica, the ring with its loads from the shared netlist, selector loads and the first divider.

    Decks place these lines before the code drivers. ngspice draws each instance's mismatch in the
    order of the netlist, so the replica, which comes first, then draws the same values as in its own
    operating-point deck, whose node voltages seed every deck. With the drivers first, the extracted
    replica's hot operating point started 20 to 40 mV away in vbn and failed for some seeds.
    trims names the 50 trim nets of the buffers (t0..t4 of buffer 0 first); by default every trim is
    at zero. The zero-trim inverter stays in either case, so that every later instance draws the same
    mismatch as in the other ring decks.
    """
    trims = trims or ["trim"] * (2 * PHASES * 5)
    if len(trims) != 2 * PHASES * 5:
        raise ValueError(f"{len(trims)} trim nets given, {2 * PHASES * 5} needed")
    trims = " ".join(trims)
    outputs = " ".join(f"bp{k} bn{k}" for k in range(2 * PHASES))
    lines = ["* Bias and the pump's reference diode",
             "xreplica vdda vss vbn iref replica",
             "xpumpref iref iref vdda vdda sg13_hv_pmos w=20u l=2u ng=1 ad=6.8p as=6.8p pd=40.7u ps=40.7u",
             "",
             "* Trims at zero through a kit inverter",
             "vtrim trimin 0 {vddl}",
             "xtrim trim trimin vddl vss sg13g2_inv_1",
             "",
             "* Ring with its loads on its own supply branch",
             "vring vdda vring 0",
             f"xosc vring vddl vss vctrl vcm b0 b1 b2 b3 vbn {trims} {outputs} tp0 tn0 oscillator",
             "",
             "* Selector loads and the first divider"]
    for k in range(2 * PHASES):
        lines.append(f"xsel{k} vdda vss bp{k} bn{k} selector")
    lines.append("xdiv vdda vss tp0 tn0 qp qn vbn div2")
    return "\n".join(lines)


def supplies(control):
    """Supplies, vcm at vdda/2, and vctrl as a value, expression or PWL."""
    return "\n".join(["* Supplies and window centre",
                      "vdda vdda 0 {vdd}",
                      "vddl vddl 0 {vddl}",
                      "vss vss 0 0",
                      "vcm vcm 0 {vdd/2}",
                      f"vctrl vctrl 0 {control}"])


def codes(range_bit, band):
    """Static codes from bench sources through kit inverters."""
    lines = ["* Codes through kit inverters"]
    for bit in range(4):
        value = range_bit if bit == 3 else (band >> bit) & 1
        lines.append(f"vcode{bit} code{bit} 0 {'0' if value else '{vddl}'}")
        lines.append(f"xinv{bit} b{bit} code{bit} vddl vss sg13g2_inv_1")
    return "\n".join(lines)


def start_state(latched):
    """Bench currents that hold the stage outputs in a running or a latched state, then let go.

    The latched state is high, low, high, low, high on op0..op4. Held nodes replace .ic, whose
    operating point does not converge at the fast corner.
    """
    release = LATCH_HOLD if latched else START_HOLD
    hold = HOLD_CURRENT if latched else RUN_HOLD_CURRENT
    lines = []
    for k in range(PHASES):
        if latched:
            share = 0.0 if k % 2 == 0 else 1.0
        else:
            share = (1 - np.cos(2 * np.pi * k / 10)) / 2
        for node, fraction in ((f"xosc.op{k}", share), (f"xosc.on{k}", 1 - share)):
            current = hold * fraction
            lines.append(f"ihold{node.split('.')[-1]} {node} vss pwl(0 {current:.4g} {release:.4g} {current:.4g} "
                         f"{release + EDGE:.4g} 0)")
    return "\n".join(lines)


# Schedule

def window_controls(ctx, count=POINTS):
    """Control points spread evenly over vcm +- WINDOW, vcm = vdda/2."""
    centre = ctx.vdd / 2
    return [round(float(value), 4) for value in np.linspace(centre - WINDOW, centre + WINDOW, count)]


def expected(ctx, range_bit, band, control):
    """First guess of the frequency, for the schedule only."""
    low, high = GUESS[range_bit]
    offset = (control - ctx.vdd / 2) / WINDOW
    span = np.log(high / low) / 2 + SPAN_STEP[range_bit] * band
    rise = np.log(RISE[range_bit]) * (1 - offset ** 2)
    scale = CORNER_SCALE.get(ctx.corner, 1.0)
    return float(np.sqrt(low * high) * scale * BAND_STEP[range_bit] ** band * np.exp(span * offset + rise))


def order(points, start=START_PERIODS, control=SETTLE_CONTROL_PERIODS):
    """Points of one deck band by band, the control points in alternate directions, each with its settle.

    The first point waits start periods for the start (START_PERIODS unless given). A point after
    a control step waits control periods (SETTLE_CONTROL_PERIODS unless given), and one after a
    band step SETTLE_BAND_PERIODS or SETTLE_BAND_TIME, whichever is longer, because the band bits
    reach the switch gates through inverters.
    """
    ordered = []
    for position, band in enumerate(sorted({p["band"] for p in points})):
        row = sorted((p for p in points if p["band"] == band), key=lambda p: p["vctrl"])
        ordered += row if position % 2 == 0 else row[::-1]
    for index, point in enumerate(ordered):
        if index == 0:
            point["settle"] = start
        elif point["band"] == ordered[index - 1]["band"]:
            point["settle"] = control
        else:
            point["settle"] = max(SETTLE_BAND_PERIODS, int(np.ceil(SETTLE_BAND_TIME * point["expect"])))
    return ordered


def segment_lengths(point):
    """Settle and read times of one point, long enough even when the ring runs MARGIN slower than expected.

    The read starts at the first zero crossing of either direction, at most half a period in,
    so it needs half a period more than the periods it reads.
    """
    slow = point["expect"] * (1 - MARGIN)
    return point["settle"] / slow, (point["measure"] + 0.5) / slow


def deck_step(points):
    return 1 / (max(p["expect"] for p in points) * (1 + MARGIN) * STEPS_PER_PERIOD)


def deck_cost(points, settles=None):
    """Time points of a deck, counting its parsing and operating point as DECK_OVERHEAD_POINTS."""
    total = sum(sum(segment_lengths(p)) for p in order(points, **(settles or {})))
    return DECK_OVERHEAD_POINTS + total / deck_step(points)


def group(points, settles=None):
    """Decks of one range and neighbouring bands each, split at the least estimated cost.

    One deck has one time step, set by its fastest point, so a deck that spans many bands
    spends steps on its slow points, and each further deck costs a parse, an operating point
    and a start. The range bit never changes inside a deck, so that its capacitor plates
    carry no history from a switch.
    """
    decks = []
    for range_bit in sorted({p["range"] for p in points}):
        bands = sorted({p["band"] for p in points if p["range"] == range_bit})
        rows = [[p for p in points if p["range"] == range_bit and p["band"] == band] for band in bands]
        best = [0.0] + [np.inf] * len(rows)
        cut = [0] * (len(rows) + 1)
        for end in range(1, len(rows) + 1):
            for begin in range(end):
                cost = best[begin] + deck_cost([p for row in rows[begin:end] for p in row], settles)
                if cost < best[end]:
                    best[end], cut[end] = cost, begin
        parts, end = [], len(rows)
        while end:
            parts.append([p for row in rows[cut[end]:end] for p in row])
            end = cut[end]
        decks += [order(part, **(settles or {})) for part in parts[::-1]]
    return decks


def schedule(points, step=None):
    """Segment times of one ordered deck and its time step."""
    step = step or deck_step(points)
    time = START_HOLD + EDGE
    segments = []
    for point in points:
        settle, read = segment_lengths(point)
        segments.append(dict(point, begin=time, read=time + settle, end=time + settle + read, source=point))
        time += settle + read
    return segments, step, time


def stepped(values, times, name, node):
    """A PWL source that holds each value from its time and moves to the next within EDGE."""
    points = [f"0 {values[0]}"]
    for value, previous, time in zip(values[1:], values, times[1:]):
        if value != previous:
            points += [f"{time - EDGE:.6e} {previous}", f"{time:.6e} {value}"]
    rows = [" ".join(points[k:k + 6]) for k in range(0, len(points), 6)]
    return f"{name} {node} 0 pwl(" + "\n+ ".join(rows) + ")"


def code_steps(segments):
    """Code sources that step with the segments, through kit inverters sized for the ring's switch gates."""
    lines = ["* Codes through kit inverters, stepped with the sweep"]
    times = [s["begin"] for s in segments]
    for bit in range(4):
        values = [s["range"] if bit == 3 else (s["band"] >> bit) & 1 for s in segments]
        levels = ["0" if value else "{vddl}" for value in values]
        if len(set(levels)) == 1:
            lines.append(f"vcode{bit} code{bit} 0 {levels[0]}")
        else:
            lines.append(stepped(levels, times, f"vcode{bit}", f"code{bit}"))
        lines.append(f"xinv{bit} b{bit} code{bit} vddl vss sg13g2_inv_4")
    return "\n".join(lines)


def sweep_deck(ctx, name, segments, step, stop, nodeset, temp=None, starts=()):
    """One deck that starts the ring once and steps codes and vctrl through the segments.

    The transient runs half a step past the schedule's end, because where the steps met the
    end time within rounding, ngspice took one more step of 1e-23 s and stopped with "timestep
    too small" (deck 7 of the ring bench in the slow and cold crossing). starts holds control lines
    that run before the transient, such as device alterations for its operating point.
    """
    table = ctx.folder / f"{name}.txt"
    control = stepped([f"{s['vctrl']:.4f}" for s in segments], [s["begin"] for s in segments], "vctrl", "vctrl")
    body = "\n".join([
        "" if temp is None else f".temp {temp:g}",
        supplies("0").replace("vctrl vctrl 0 0", control),
        loads(),
        code_steps(segments),
        nodeset,
        "",
        "* Start from a running state",
        start_state(False),
        "",
        ".options method=trap",
        f".save {SAVED}",
        ".control",
        "set num_threads=1",
        *starts,
        f"tran {step:.4g} {stop + step / 2:.6e} 0 {step:.4g}",
        "rusage tranpoints traniter trantime",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
        f"wrdata {table} v(xosc.op0) v(xosc.on0) i(vring)",
        ".endc"])
    title = f"Ring sweep, range bit {segments[0]['range']}, {len(segments)} points"
    return ctx.deck(title, body, includes=includes(ctx)), table


def read_point(t, data, segment):
    """Frequency, swing and current over the whole periods inside one segment's read window."""
    difference = data["v(xosc.op0)"] - data["v(xosc.on0)"]
    rises = crossings(t, difference, 0.0, "rise")
    falls = crossings(t, difference, 0.0, "fall")
    rises = rises[(rises >= segment["read"]) & (rises <= segment["end"])]
    falls = falls[(falls >= segment["read"]) & (falls <= segment["end"])]
    if not rises.size or not falls.size:
        raise MeasurementError(f"no crossing read at b3 {segment['range']} band {segment['band']} "
                               f"vctrl {segment['vctrl']}")
    edges = rises if rises[0] < falls[0] else falls
    periods = edges.size - 1
    where = f"b3 {segment['range']} band {segment['band']} vctrl {segment['vctrl']}"
    if periods < segment["measure"]:
        raise MeasurementError(f"{max(periods, 0)} whole periods read at {where}, {segment['measure']} needed")
    regular(f"crossing at {where}", edges)
    inside = (t >= edges[0]) & (t <= edges[-1])
    span = edges[-1] - edges[0]
    return {"vctrl": segment["vctrl"], "freq": float(periods / span), "periods": int(periods),
            "swing": float(np.ptp(data["v(xosc.op0)"][inside])),
            "current": float(np.trapezoid(data["i(vring)"][inside], t[inside]) / (t[inside][-1] - t[inside][0]))}


def run_deck(ctx, name, points, nodeset, temp=None, starts=()):
    """Run one deck, rescheduling from the measured frequencies when a point ran outside its schedule."""
    for attempt in range(RETRIES):
        segments, step, stop = schedule(points)
        deck, table = sweep_deck(ctx, name, segments, step, stop, nodeset, temp, starts)
        log = ctx.run(name, deck)
        data = read_table(table)
        results, late = [], []
        for segment in segments:
            try:
                result = read_point(data["time"], data, segment)
            except MeasurementError as problem:
                print(f"# {name}: {problem}", flush=True)
                late.append((segment, None))
                continue
            settled = (segment["read"] - segment["begin"]) * result["freq"]
            if result["freq"] * step * STEPS_PER_PERIOD > 1.0 or settled < segment["settle"]:
                late.append((segment, result["freq"]))
            results.append(result)
        if not late:
            found = re.search(r"Transient timepoints = (\d+)", log)
            iterations = re.search(r"Transient iterations = (\d+)", log)
            spent = re.search(r"Transient analysis time = ([0-9.eE+-]+)", log)
            if not found or not iterations or not spent:
                raise SimulationError(f"{name}: the log holds no transient time point count")
            return results, {"name": name, "points": int(found.group(1)), "iterations": int(iterations.group(1)),
                             "seconds": float(spent.group(1)), "step": step, "stop": stop}
        for segment, value in late:
            point = segment["source"]
            point["expect"] = point["expect"] * 0.8 if value is None else value
            print(f"# {name}: b3 {segment['range']} band {segment['band']} vctrl {segment['vctrl']} ran "
                  f"outside its schedule; scheduling again from {point['expect'] / 1e9:.3f} GHz", flush=True)
    raise SimulationError(f"{name} gave no valid measurement in {RETRIES} attempts")


Sweep = namedtuple("Sweep", "settings decks check")


def changed_bits(point, previous):
    return bin(point["band"] ^ previous["band"]).count("1")


def measure(ctx, requests, name="ring_sweep", nodeset=None, check=False, temp=None, settles=None, starts=(),
            periods=MEASURE_PERIODS):
    """Frequency, swing and current of the ring with its loads at each requested point.

    requests is a list of (range_bit, band, controls), controls a list of vctrl values in volts.
    Decks hold one range and neighbouring bands; each starts the ring once and steps the codes and
    vctrl, and every point is read over at least periods whole periods (MEASURE_PERIODS unless
    given) after a fixed settle (see order()). With check set, the point read first after the band
    step that changes the most code bits (nearest 3.2 GHz among equals) is read once more at the
    end of its deck, after CHECK_SETTLE_PERIODS, over CHECK_MEASURE_PERIODS. temp, when given,
    replaces the corner's temperature (the schedule's first guesses stay those of the corner).
    settles, when given, holds the start and control settles in periods that order() takes instead
    of its defaults, and starts the control lines that each deck runs before its transient.

    Returns Sweep(settings, decks, check). settings holds one dict per request, in order, with
    range, band and points; points holds one dict per control value, in order, with vctrl (V),
    freq (Hz), swing (V, single-ended peak to peak of op0), current (A, the oscillator's vdda
    current) and periods (whole periods read). decks lists each deck's name, time points,
    iterations and transient seconds. check is None, or a dict with range, band, vctrl, after (the
    band read before it), first and second (the two readings). Raises SimulationError when a deck
    fails or cannot be scheduled.
    """
    if nodeset is None:
        nodeset = seed(ctx)
    points = []
    for index, (range_bit, band, controls) in enumerate(requests):
        for control in controls:
            points.append({"range": int(range_bit), "band": int(band), "vctrl": round(float(control), 4),
                           "expect": expected(ctx, range_bit, band, control), "measure": periods,
                           "request": index})
    decks = group(points, settles)
    twin = None
    if check:
        steps = [(deck, point, previous) for deck in decks for previous, point in zip(deck, deck[1:])
                 if point["band"] != previous["band"]]
        if not steps:
            raise SimulationError("no deck holds a band step to check")
        home, twin, before = max(steps, key=lambda k: (changed_bits(k[1], k[2]), -abs(np.log(k[1]["expect"] / 3.2e9))))
        home.append(dict(twin, settle=CHECK_SETTLE_PERIODS, measure=CHECK_MEASURE_PERIODS, request=None))
    print(f"# {len(points)} points in {len(decks)} decks: " +
          ", ".join(f"b3 {d[0]['range']} bands {min(p['band'] for p in d)}..{max(p['band'] for p in d)}"
                    for d in decks), flush=True)
    found, info, second = {}, [], None
    for number, deck in enumerate(decks, start=1):
        results, deck_info = run_deck(ctx, f"{name}_{number}", deck, nodeset, temp, starts)
        info.append(deck_info)
        for point, result in zip(deck, results):
            if point["request"] is None:
                second = result
            else:
                found[id(point)] = result
    settings = [{"range": int(r), "band": int(b), "points": []} for r, b, _ in requests]
    for point in points:
        settings[point["request"]]["points"].append(found[id(point)])
    checked = None
    if twin is not None:
        checked = {"range": twin["range"], "band": twin["band"], "vctrl": twin["vctrl"], "after": before["band"],
                   "first": found[id(twin)], "second": second}
    return Sweep(settings, info, checked)


# Replica bias

def replica_deck(ctx, cold=False):
    """Replica bias with the pump's reference diode, and a plain tail unit at 1.4, 1.5 and 1.6 V drain."""
    name = "ring_replica_cold" if cold else "ring_replica"
    table = ctx.folder / f"{name}.txt"
    # Start the cold point from the corner's own, because the extracted replica's operating point
    # at -40 C found no solution from nothing at tt
    body = "\n".join([
        ".temp -40" if cold else "",
        seed(ctx) if cold else "",
        "vdda vdda 0 {vdd}",
        "vss vss 0 0",
        "xreplica vdda vss vbn iref replica",
        "viref vdda irefsupply 0",
        "xpumpref iref iref irefsupply vdda sg13_hv_pmos w=20u l=2u ng=1 ad=6.8p as=6.8p pd=40.7u ps=40.7u",
        "",
        "* Plain tail unit at a ring tail's drain voltage",
        "vunit unit vss 1.5",
        "xunit unit vbn vss vss sg13_hv_nmos w=1u l=1u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u",
        "",
        ".control",
        "set num_threads=1",
        "op",
        "print all",
        "dc vunit 1.4 1.6 0.1",
        "let swing = v(vdda) - v(xreplica.coll)",
        "let unit = -i(vunit)",
        "let reference = i(viref)",
        "let supply = -i(vdda) - i(viref) - unit",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {table} swing unit reference supply v(vbn)",
        ".endc"])
    deck = ctx.deck("Replica operating point", body)
    return deck, table, ctx.run(name, deck)


# Decks of one band, kept for benches that schedule a band themselves

def band_deck(ctx, range_bit, band, flow, fhigh, nodeset):
    """One band at the window ends and centre, read as in the sweep, with durations from flow and the step from fhigh."""
    points = order([{"range": range_bit, "band": band, "vctrl": control, "expect": flow / (1 - MARGIN),
                     "measure": MEASURE_PERIODS} for control in window_controls(ctx)])
    step = 1 / fhigh / STEPS_PER_PERIOD
    segments, _, stop = schedule(points, step)
    name = f"ring_r{range_bit}_b{band}"
    deck, table = sweep_deck(ctx, name, segments, step, stop, nodeset)
    return name, deck, table, segments, step


def measure_band(table, windows):
    """Frequency, swing and ring current of each segment of a band deck; raises when one holds too few periods."""
    data = read_table(table)
    return [read_point(data["time"], data, segment) for segment in windows]


# Latch start

def latch_deck(ctx, guess):
    """Band 7 of the fast range started from the latched state at -40 C, vctrl at the window top."""
    step = 1 / (guess * (1 + MARGIN) * STEPS_PER_PERIOD)
    stop = LATCH_HOLD + EDGE + LATCH_PERIODS / (guess * (1 - MARGIN))
    table = ctx.folder / "ring_latch.txt"
    body = "\n".join([
        ".temp -40",
        supplies(f"{{vdd/2+{WINDOW}}}"),
        loads(),
        codes(0, LATCH_BAND),
        seed(ctx, cold=True),
        "",
        "* Hold the latched state, then let go",
        start_state(True),
        "",
        ".options method=trap",
        ".save v(xosc.op0) v(xosc.on0)",
        ".control",
        "set num_threads=1",
        f"tran {step:.4g} {stop + step / 2:.6e} 0 {step:.4g}",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
        f"wrdata {table} v(xosc.op0) v(xosc.on0)",
        ".endc"])
    return ctx.deck("Ring latch start, band 7 of the fast range, -40 C", body, includes=includes(ctx)), table, step, stop


def latch_result(table, stop, reference):
    """Frequency and swings over the last third; 1 when it oscillates with full swing."""
    data = read_table(table)
    t = data["time"]
    start = stop * 2 / 3
    inside = t >= start
    difference = data["v(xosc.op0)"] - data["v(xosc.on0)"]
    try:
        edges = crossings(t, difference, 0.0, "rise")
    except MeasurementError:
        edges = np.array([])
    edges = edges[edges >= start]
    value = (edges.size - 1) / (edges[-1] - edges[0]) if edges.size >= 3 else float("nan")
    single = float(np.ptp(data["v(xosc.op0)"][inside]))
    lowest = min(difference[inside].max(), -difference[inside].min())
    ok = bool(np.isfinite(value)) and single >= 0.8 * reference and lowest >= 0.4 * reference
    return int(ok), value, single


def latch_start(ctx, top):
    """Run the latch deck from the window top of band 7, guessing the -40 C frequency from the corner's."""
    guess = top["freq"] * (1 + 0.001 * (ctx.temp + 40))
    for attempt in range(RETRIES):
        deck, table, step, stop = latch_deck(ctx, guess)
        ctx.run("ring_latch", deck)
        ok, value, single = latch_result(table, stop, top["swing"])
        if np.isfinite(value) and value * step * STEPS_PER_PERIOD > 1.0:
            print(f"# latch deck ran at {value / 1e9:.3f} GHz, above its step's reach; running again", flush=True)
            guess = value
            continue
        return ok, value, single
    raise SimulationError(f"the latch deck ran above its step's reach in {RETRIES} attempts")


# Tuning figures

def quadratic(setting):
    """Coefficients of f(vctrl), a quadratic through the setting's points (exact for three)."""
    controls = [p["vctrl"] for p in setting["points"]]
    freqs = [p["freq"] for p in setting["points"]]
    if len(controls) < 3:
        raise SimulationError(f"setting {code_name(setting)} was read at {len(controls)} points, 3 needed for its fit")
    return np.polyfit(controls, freqs, 2)


def kvco(setting, control):
    """Slope of the setting's quadratic at a control voltage, in Hz/V.

    A setting read at the window ends alone gives its chord, which equals the slope at the window
    centre of the quadratic through the ends and any centre value, and no slope elsewhere.
    """
    points = setting["points"]
    if len(points) == 2:
        low, high = points
        if abs(control - (low["vctrl"] + high["vctrl"]) / 2) > 1e-6:
            raise SimulationError(f"setting {code_name(setting)} was read at the window ends alone, "
                                  f"so it has no slope at {control:.4f} V")
        return float((high["freq"] - low["freq"]) / (high["vctrl"] - low["vctrl"]))
    return float(np.polyval(np.polyder(quadratic(setting)), control))


def at_centre(setting, centre):
    return float(np.polyval(quadratic(setting), centre))


def centre_guess(setting):
    """vcm frequency of a setting from its window ends, with the schedule's rise of the centre."""
    ends = setting["points"][0]["freq"] * setting["points"][-1]["freq"]
    return float(np.sqrt(ends) * RISE[setting["range"]])


def centre_value(setting, centre):
    """vcm frequency from the setting's fit when it was read at vcm, otherwise the guess from its ends."""
    return at_centre(setting, centre) if len(setting["points"]) >= 3 else centre_guess(setting)


def centre_reads(ctx, centre):
    """Settings read at vcm in the sweep: those whose first guess lies near a preset target."""
    wanted = set()
    for range_bit in RANGES:
        for band in BANDS:
            guess = expected(ctx, range_bit, band, centre) / (1 - GUESS_LOW)
            if any(abs(np.log(guess / target)) <= GUESS_REACH for target in TARGETS):
                wanted.add((range_bit, band))
    return wanted


def contenders(settings, target, centre):
    """Settings that may hold the vcm frequency nearest the target, each estimated from its ends where unread."""
    distance = {id(s): abs(np.log(centre_value(s, centre) / target)) for s in settings}
    nearest = min(distance.values())
    return [s for s in settings if distance[id(s)] <= nearest + CONTEND]


def preset(settings, target, centre):
    """Setting whose vcm frequency is nearest the target, and the control voltage for the target in it."""
    near = contenders(settings, target, centre)
    unread = [code_name(s) for s in near if len(s["points"]) < 3]
    if unread:
        raise SimulationError(f"settings {', '.join(unread)} near {target / 1e9:.1f} GHz were not read at vcm")
    best = min(near, key=lambda s: abs(np.log(at_centre(s, centre) / target)))
    coefficients = quadratic(best).copy()
    coefficients[-1] -= target
    inside = [r.real for r in np.roots(coefficients)
              if abs(r.imag) < 1e-9 and centre - WINDOW - 1e-6 <= r.real <= centre + WINDOW + 1e-6]
    control = float(min(inside, key=lambda r: abs(r - centre))) if inside else float("nan")
    return best, control


def code_name(setting):
    return f"{setting['range']}{setting['band']:03b}"


def table(settings, controls):
    """Print the frequency of every setting at every control point, its slope at vcm and its smallest swing."""
    centre = controls[len(controls) // 2]
    print("# b3 band   f (GHz) at vctrl " + " ".join(f"{c:.3f}" for c in controls)
          + "   kvco at vcm (GHz/V)   min swing (mV)   oscillator current (mA)", flush=True)
    for s in settings:
        read = {p["vctrl"]: p["freq"] for p in s["points"]}
        freqs = " ".join(f"{read[c] / 1e9:5.3f}" if c in read else "  -  " for c in controls)
        swing = min(p["swing"] for p in s["points"]) * 1e3
        current = np.mean([p["current"] for p in s["points"]]) * 1e3
        print(f"# {s['range']}  {s['band']}   {freqs}   {kvco(s, centre) / 1e9:5.3f}   {swing:4.0f}   {current:5.3f}",
              flush=True)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--points", type=int, default=POINTS,
                        help="control points over the window, odd (3 for sign-off, 7 for the tuning plot)")
    options = parser.parse_args()
    if options.points < 3 or options.points % 2 == 0:
        raise SimulationError("--points must be odd and at least 3, so that vcm is a point")
    ctx = Context()
    centre = ctx.vdd / 2
    controls = window_controls(ctx, options.points)
    print(f"# ring bench, corner {ctx.corner}, {ctx.temp:g} C, vdda {ctx.vdd:g} V, window {controls[0]:.3f} "
          f"to {controls[-1]:.3f} V, {options.points} points a setting", flush=True)

    # Replica operating point, which also seeds the sweep decks
    nodeset = seed(ctx)
    bias = {name: values[1] for name, values in read_table(ctx.folder / "ring_replica.txt").items()}
    figure("replica_swing_mv", bias["swing"] * 1e3)
    figure("unit_current_ua", bias["unit"] * 1e6)
    figure("iref_ua", bias["reference"] * 1e6)
    figure("replica_current_ma", bias["supply"] * 1e3)
    figure("vbn_v", bias["v(vbn)"])

    # Sweep every setting, reading one point twice
    # At three points a setting, vcm is read only where a preset may need it, because no range
    # figure uses the centre and its reads were a quarter of the sweep.
    ends = options.points == POINTS
    wanted = centre_reads(ctx, centre) if ends else None
    requests = [(range_bit, band, controls if not ends or (range_bit, band) in wanted else [controls[0], controls[-1]])
                for range_bit in RANGES for band in BANDS]
    sweep = measure(ctx, requests, nodeset=nodeset, check=True)
    settings = sweep.settings

    # Read vcm of any setting that may be nearest a target and was not read there
    if ends:
        print("# read at vcm in the sweep: " + ", ".join(code_name(s) for s in settings if len(s["points"]) >= 3),
              flush=True)
        for attempt in range(1, RETRIES + 1):
            unread = {id(s): s for target in TARGETS for s in contenders(settings, target, centre)
                      if len(s["points"]) < 3}
            if not unread:
                break
            print(f"# read at vcm after the sweep: {', '.join(code_name(s) for s in unread.values())}", flush=True)
            extra = measure(ctx, [(s["range"], s["band"], [centre]) for s in unread.values()],
                            name=f"ring_centre_{attempt}", nodeset=nodeset)
            for s, found in zip(unread.values(), extra.settings):
                s["points"] = sorted(s["points"] + found["points"], key=lambda p: p["vctrl"])
            sweep.decks.extend(extra.decks)
    table(settings, controls)

    # Band steps within each range, at vcm where every setting was read there, else at the ends' geometric mean
    for range_bit in RANGES:
        row = [s for s in settings if s["range"] == range_bit]
        whole = all(len(s["points"]) >= 3 for s in row)
        centres = [at_centre(s, centre) if whole else np.sqrt(s["points"][0]["freq"] * s["points"][-1]["freq"])
                   for s in row]
        steps = [100 * (b / a - 1) for a, b in zip(centres, centres[1:])]
        where = "at vcm" if whole else "at the window ends' geometric mean"
        print(f"# range bit {range_bit}: band steps {where} " + " ".join(f"{x:.1f}" for x in steps) + " %", flush=True)

    # Range and overlap
    bands = [(min(p["freq"] for p in s["points"]), max(p["freq"] for p in s["points"])) for s in settings]
    figure("fmin_ghz", min(low for low, _ in bands) / 1e9)
    figure("fmax_ghz", max(high for _, high in bands) / 1e9)
    figure("overlap_min_pct", overlap_min_pct(bands))
    figure("covers_2g3_3g3", 1 if coverage(bands, *COVER) else 0)

    # Slopes at vcm, the current of the ring with its buffers at the window ends, and the swing
    slopes = [kvco(s, centre) for s in settings]
    figure("kvco_min_ghz_per_v", min(slopes) / 1e9)
    figure("kvco_max_ghz_per_v", max(slopes) / 1e9)
    figure("oscillator_current_ma", np.mean([s["points"][k]["current"] for s in settings for k in (0, -1)]) * 1e3)
    figure("ring_swing_min_mv", min(p["swing"] for s in settings for p in s["points"]) * 1e3)

    # Presets
    for target in TARGETS:
        best, control = preset(settings, target, centre)
        label = f"{target / 1e9:.1f}".replace(".", "g")
        if np.isfinite(control):
            print(f"# preset {target / 1e9:.1f} GHz: code b3..b0 {code_name(best)} "
                  f"({at_centre(best, centre) / 1e9:.3f} GHz at vcm), vctrl {control:.3f} V "
                  f"(vcm {control - centre:+.3f} V), kvco {kvco(best, control) / 1e9:.3f} GHz/V", flush=True)
            figure(f"preset_{label}_code", int(code_name(best), 2))
            figure(f"preset_{label}_vctrl_v", control)
        else:
            print(f"# preset {target / 1e9:.1f} GHz: code b3..b0 {code_name(best)} "
                  f"({at_centre(best, centre) / 1e9:.3f} GHz at vcm) does not reach the target inside the window",
                  flush=True)
        if target == 3.2e9:
            figure("kvco_3g2_ghz_per_v", kvco(best, control if np.isfinite(control) else centre) / 1e9)
            nearest = min(best["points"], key=lambda p: abs(p["freq"] - target))
            print(f"# swing at 3.2 GHz: the measured point nearest the preset, code {code_name(best)} at vctrl "
                  f"{nearest['vctrl']:.3f} V, {nearest['freq'] / 1e9:.3f} GHz", flush=True)
            figure("swing_3g2_mv", nearest["swing"] * 1e3)

    # Two readings of the check point
    check = sweep.check
    print(f"# check point b3 {check['range']} band {check['band']} vctrl {check['vctrl']:.3f} V, read after band "
          f"{check['after']}: {check['first']['freq'] / 1e9:.5f} GHz over {check['first']['periods']} periods in the "
          f"sweep, {check['second']['freq'] / 1e9:.5f} GHz over {check['second']['periods']} periods after "
          f"{CHECK_SETTLE_PERIODS} more at the end of its deck", flush=True)
    figure("schedule_diff_pct", 100 * abs(check["second"]["freq"] / check["first"]["freq"] - 1))

    # Start band 7 of the fast range from the latched state
    fast = max(RANGES, key=lambda r: max(p["freq"] for s in settings if s["range"] == r for p in s["points"]))
    if fast != 0:
        raise SimulationError("range bit 1 gave the higher frequencies; the latch deck assumes range bit 0")
    top = next(s for s in settings if s["range"] == fast and s["band"] == LATCH_BAND)["points"][-1]
    ok, value, single = latch_start(ctx, top)
    print(f"# latch start at -40 C, vctrl {WINDOW:g} V above vdda/2: {value / 1e9:.3f} GHz, swing "
          f"{single * 1e3:.0f} mV (band 7 at the window top at the corner {top['swing'] * 1e3:.0f} mV)", flush=True)
    figure("latch_start_osc", ok)

    # Cost of the sweep decks
    points = sum(d["points"] for d in sweep.decks)
    seconds = sum(d["seconds"] for d in sweep.decks)
    for d in sweep.decks:
        print(f"# {d['name']}: {d['points']} time points, step {d['step'] * 1e12:.2f} ps, "
              f"{d['iterations'] / d['points']:.2f} iterations a point, {d['seconds']:.1f} s transient, "
              f"{1e3 * d['seconds'] / d['points']:.1f} ms a point", flush=True)
    figure("sweep_points", points)
    figure("step_cost_ms", 1e3 * seconds / points)
    figure("cpu_s", ctx.cpu_seconds)


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasurementError) as problem:
        print(f"ring bench failed: {problem}", file=sys.stderr)
        sys.exit(1)
