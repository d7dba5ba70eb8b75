"""Ring oscillator bench"""
import multiprocessing
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from spicerun import Context, SimulationError, figure  # noqa: E402
from pllmeasure import MeasurementError, coverage, crossings, overlap_min_pct, read_table  # noqa: E402

BANDS = range(8)
RANGES = (0, 1)
CONTROLS = np.linspace(0.85, 1.65, 7)
VCM = 1.25
SWING = 0.4
PHASES = 5

# Schedule of a band deck, in periods of the band's lowest frequency
START_PERIODS = 1.5
SETTLE_PERIODS = 0.6
MEASURE_PERIODS = 2.1
TAIL_PERIODS = 0.3
STEPS_PER_PERIOD = 50
EDGE = 30e-12
HOLD_CURRENT = 1e-3
START_HOLD = 50e-12
LATCH_HOLD = 0.5e-9

# First guesses of band 0 (lowest, highest frequency) at typical, for the schedule only
GUESS = {0: (2.45e9, 3.05e9), 1: (1.77e9, 2.2e9)}
CORNER_SCALE = {"tt": 1.0, "slow": 0.78, "fast": 1.26}
RETRIES = 3

TARGETS = (3.2e9, 2.8e9, 2.4e9)
COVER = (2.3e9, 3.3e9)
LATCH_PERIODS = 30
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
    starts near the right solution.
    """
    deck, table, log = replica_deck(ctx, cold)
    nodes = re.findall(r"(?m)^(xreplica\.\w+|vbn) = ([-+0-9.eE]+)\s*$", log)
    if len(nodes) < 10:
        raise SimulationError("the replica operating point gave too few node voltages to seed the decks")
    return ".nodeset " + " ".join(f"v({name})={value}" for name, value in nodes)


def loads():
    """Replica, the ring with its loads from the shared netlist, selector loads and the first divider."""
    trims = " ".join("trim" for _ in range(2 * PHASES * 5))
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
    lines = []
    for k in range(PHASES):
        if latched:
            share = 0.0 if k % 2 == 0 else 1.0
        else:
            share = (1 - np.cos(2 * np.pi * k / 10)) / 2
        for node, fraction in ((f"xosc.op{k}", share), (f"xosc.on{k}", 1 - share)):
            current = HOLD_CURRENT * fraction
            lines.append(f"ihold{node.split('.')[-1]} {node} vss pwl(0 {current:.4g} {release:.4g} {current:.4g} "
                         f"{release + EDGE:.4g} 0)")
    return "\n".join(lines)


def band_schedule(flow):
    """Control steps and measurement windows of one band, from its lowest expected frequency."""
    period = 1 / flow
    time = START_PERIODS * period
    points, windows = [f"0 {CONTROLS[0]:.4f}"], []
    for index, value in enumerate(CONTROLS):
        if index:
            points += [f"{time:.5g} {CONTROLS[index - 1]:.4f}", f"{time + EDGE:.5g} {value:.4f}"]
            time += SETTLE_PERIODS * period
        windows.append((value, time, time + MEASURE_PERIODS * period))
        time += MEASURE_PERIODS * period
    return "pwl(" + " ".join(points) + ")", windows, time + TAIL_PERIODS * period


def band_deck(ctx, range_bit, band, flow, fhigh, nodeset):
    control, windows, stop = band_schedule(flow)
    step = 1 / fhigh / STEPS_PER_PERIOD
    name = f"ring_r{range_bit}_b{band}"
    table = ctx.folder / f"{name}.txt"
    body = "\n".join([
        supplies(control),
        codes(range_bit, band),
        loads(),
        nodeset,
        "",
        "* Start from a running state",
        start_state(False),
        "",
        ".options method=trap",
        ".control",
        "set num_threads=1",
        f"tran {step:.4g} {stop:.5g} 0 {step:.4g}",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {table} v(xosc.op0) v(xosc.on0) i(vring)",
        ".endc"])
    return name, ctx.deck(f"Ring sweep, range bit {range_bit}, band {band}", body, includes=includes(ctx)), table, \
        windows, step


def frequency(t, v, start, stop):
    """Frequency from the rising zero crossings inside a window, at least one whole period.

    The ring is in steady state inside a window, so one period measures it; asking for two
    would make every window a third longer.
    """
    edges = crossings(t, v, 0.0, "rise")
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < 2:
        raise MeasurementError(f"{edges.size} rising edges between {start:g} and {stop:g}, at least 2 needed")
    return (edges.size - 1) / (edges[-1] - edges[0])


def measure_band(table, windows):
    """Frequency, swing and ring current in each window; raises when a window holds too few edges."""
    data = read_table(table)
    t = data["time"]
    difference = data["v(xosc.op0)"] - data["v(xosc.on0)"]
    points = []
    for control, start, stop in windows:
        inside = (t >= start) & (t <= stop)
        value = frequency(t, difference, start, stop)
        points.append({"vctrl": float(control), "freq": value,
                       "swing": float(np.ptp(data["v(xosc.op0)"][inside])),
                       "current": float(np.mean(data["i(vring)"][inside]))})
    return points


def run_range(job):
    """Every band of one range, each band scheduled from the band below it."""
    range_bit, nodeset = job
    ctx = Context()
    scale = CORNER_SCALE.get(ctx.corner, 1.0)
    flow, fhigh = (value * scale * margin for value, margin in zip(GUESS[range_bit], (0.9, 1.1)))
    settings = []
    for band in BANDS:
        for attempt in range(RETRIES):
            name, deck, table, windows, step = band_deck(ctx, range_bit, band, flow, fhigh, nodeset)
            ctx.run(name, deck)
            try:
                points = measure_band(table, windows)
            except MeasurementError as problem:
                print(f"# {name}: {problem}; scheduling again for lower frequencies", flush=True)
                flow *= 0.7
                continue
            freqs = [p["freq"] for p in points]
            if max(freqs) * step * STEPS_PER_PERIOD > 1.0:
                print(f"# {name}: {max(freqs) / 1e9:.3f} GHz is above the time step's reach; "
                      f"running again", flush=True)
                fhigh = max(freqs) * 1.02
                continue
            break
        else:
            raise SimulationError(f"range bit {range_bit} band {band} gave no valid measurement "
                                  f"in {RETRIES} attempts")
        print(f"# range bit {range_bit} band {band}: {min(freqs) / 1e9:.3f} to {max(freqs) / 1e9:.3f} GHz",
              flush=True)
        settings.append({"range": range_bit, "band": band, "points": points})
        flow, fhigh = min(freqs), max(freqs) * 1.09
    return settings, ctx.cpu_seconds


def latch_deck(ctx, fhigh):
    """Band 7 of the fast range started from the latched state at -40 C, vctrl at the window top."""
    step = 1 / fhigh / STEPS_PER_PERIOD
    stop = LATCH_PERIODS / fhigh
    table = ctx.folder / "ring_latch.txt"
    body = "\n".join([
        ".temp -40",
        supplies(max(CONTROLS)),
        codes(0, LATCH_BAND),
        loads(),
        seed(ctx, cold=True),
        "",
        "* Hold the latched state, then let go",
        start_state(True),
        "",
        ".options method=trap",
        ".control",
        "set num_threads=1",
        f"tran {step:.4g} {stop:.5g} 0 {step:.4g}",
        "set wr_singlescale",
        "set wr_vecnames",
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
        value = frequency(t, difference, start, stop)
    except MeasurementError:
        value = float("nan")
    single = float(np.ptp(data["v(xosc.op0)"][inside]))
    lowest = min(difference[inside].max(), -difference[inside].min())
    ok = bool(np.isfinite(value)) and single >= 0.8 * reference and lowest >= 0.4 * reference
    return int(ok), value, single


def replica_deck(ctx, cold=False):
    """Replica bias with the pump's reference diode, and a plain tail unit at 1.4, 1.5 and 1.6 V drain."""
    name = "ring_replica_cold" if cold else "ring_replica"
    table = ctx.folder / f"{name}.txt"
    body = "\n".join([
        ".temp -40" if cold else "",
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


def kvco_at_vcm(points):
    """Slope at vcm from the neighbouring control points, in Hz/V."""
    below = max((p for p in points if p["vctrl"] < VCM), key=lambda p: p["vctrl"])
    above = min((p for p in points if p["vctrl"] > VCM), key=lambda p: p["vctrl"])
    return (above["freq"] - below["freq"]) / (above["vctrl"] - below["vctrl"])


def center(setting):
    return [p["freq"] for p in setting["points"] if abs(p["vctrl"] - VCM) < 1e-6][0]


def preset(settings, target):
    """Setting whose vcm frequency is nearest the target, and the control voltage for the target."""
    best = min(settings, key=lambda s: abs(np.log(center(s) / target)))
    controls = np.array([p["vctrl"] for p in best["points"]])
    freqs = np.array([p["freq"] for p in best["points"]])
    order = np.argsort(freqs)
    if freqs[order[0]] <= target <= freqs[order[-1]]:
        control = float(np.interp(target, freqs[order], controls[order]))
    else:
        control = float("nan")
    return best, control


def main():
    ctx = Context()
    print(f"# ring bench, corner {ctx.corner}, {ctx.temp:g} C, vdda {ctx.vdd:g} V", flush=True)

    # Replica operating point, which also seeds the sweep decks
    nodeset = seed(ctx)
    table = ctx.folder / "ring_replica.txt"
    bias = {name: values[1] for name, values in read_table(table).items()}
    figure("replica_swing_mv", bias["swing"] * 1e3)
    figure("unit_current_ua", bias["unit"] * 1e6)
    figure("iref_ua", bias["reference"] * 1e6)
    figure("replica_current_ma", bias["supply"] * 1e3)
    figure("vbn_v", bias["v(vbn)"])

    # Sweep both ranges in parallel, bands in turn
    with multiprocessing.Pool(len(RANGES)) as pool:
        done = pool.map(run_range, [(range_bit, nodeset) for range_bit in RANGES])
    settings = [s for part, _ in done for s in part]
    cpu = sum(seconds for _, seconds in done)

    # Print the table
    print("# b3 band   f (GHz) at vctrl " + " ".join(f"{c:.3f}" for c in CONTROLS)
          + "   kvco at vcm (GHz/V)   min swing (mV)   ring current (mA)")
    for s in settings:
        freqs = " ".join(f"{p['freq'] / 1e9:5.3f}" for p in s["points"])
        swings = min(p["swing"] for p in s["points"]) * 1e3
        current = np.mean([p["current"] for p in s["points"]]) * 1e3
        print(f"# {s['range']}  {s['band']}   {freqs}   {kvco_at_vcm(s['points']) / 1e9:5.3f}   "
              f"{swings:4.0f}   {current:5.3f}")

    # Band steps at vcm within each range
    for range_bit in RANGES:
        centers = [center(s) for s in settings if s["range"] == range_bit]
        steps = [100 * (b / a - 1) for a, b in zip(centers, centers[1:])]
        print(f"# range bit {range_bit}: band steps at vcm " + " ".join(f"{x:.1f}" for x in steps) + " %")

    # Range and overlap
    bands = [(min(p["freq"] for p in s["points"]), max(p["freq"] for p in s["points"])) for s in settings]
    figure("fmin_ghz", min(low for low, _ in bands) / 1e9)
    figure("fmax_ghz", max(high for _, high in bands) / 1e9)
    figure("overlap_min_pct", overlap_min_pct(bands))
    figure("covers_2g3_3g3", 1 if coverage(bands, *COVER) else 0)

    # Kvco and current
    nearest = min(settings, key=lambda s: abs(center(s) - 3.2e9))
    slopes = [kvco_at_vcm(s["points"]) for s in settings]
    figure("kvco_3g2_ghz_per_v", kvco_at_vcm(nearest["points"]) / 1e9)
    figure("kvco_min_ghz_per_v", min(slopes) / 1e9)
    figure("kvco_max_ghz_per_v", max(slopes) / 1e9)
    figure("ring_current_ma", np.mean([p["current"] for s in settings for p in s["points"]]) * 1e3)
    figure("ring_swing_min_mv", min(p["swing"] for s in settings for p in s["points"]) * 1e3)

    # Presets
    for target in TARGETS:
        best, control = preset(settings, target)
        print(f"# preset {target / 1e9:.1f} GHz: b3 {best['range']} band {best['band']} "
              f"(code b3..b0 {best['range']}{best['band']:03b}, {center(best) / 1e9:.3f} GHz at vcm), "
              f"vctrl {control:.3f} V", flush=True)

    # Start band 7 of the fast range from the latched state
    fast = max(RANGES, key=lambda r: max(p["freq"] for s in settings if s["range"] == r for p in s["points"]))
    if fast != 0:
        raise SimulationError("range bit 1 gave the higher frequencies; the latch deck assumes range bit 0")
    top = [s for s in settings if s["range"] == fast and s["band"] == LATCH_BAND][0]["points"][-1]
    fhigh = top["freq"] * 1.4
    for attempt in range(RETRIES):
        deck, table, step, stop = latch_deck(ctx, fhigh)
        ctx.run("ring_latch", deck)
        ok, value, single = latch_result(table, stop, top["swing"])
        if np.isfinite(value) and value * step * STEPS_PER_PERIOD > 1.0:
            fhigh = value * 1.05
            continue
        break
    print(f"# latch start at -40 C: {value / 1e9:.3f} GHz, swing {single * 1e3:.0f} mV "
          f"(band 7 at the corner {top['swing'] * 1e3:.0f} mV)", flush=True)
    figure("latch_start_osc", ok)
    figure("cpu_s", cpu + ctx.cpu_seconds)


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasurementError) as problem:
        print(f"ring bench failed: {problem}", file=sys.stderr)
        sys.exit(1)
