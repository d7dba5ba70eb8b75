"""Closed loop on transistors from a preset lock point"""
import argparse
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from spicerun import ROOT, Context, SimulationError, figure  # noqa: E402
import pllmeasure  # noqa: E402

BLOCKS = ["ring", "replica", "buf", "tapbuf", "divload", "div2", "cml2cmos", "tspc", "pfd", "cp", "lf",
          "dutydet"]

# Preset band (b3 b2 b1 b0) and vctrl for 3.2 GHz at each corner, the lock points of the ring bench
PRESETS = {
    "tt": {"band": "0010", "vctrl": 1.346},
    "slow": {"band": "0111", "vctrl": 1.301},
    "fast": {"band": "1100", "vctrl": 1.333},
}

F_REF = 100e6
RATIO = 32
F_OUT = RATIO * F_REF
INITIAL_ERROR = 300e-12
STEP = 300e-12
STEP_TIME = 1.0e-6
STOP = 2.0e-6
CYCLES = 20
EDGE = 50e-12
SOURCE_OHMS = 50
RAMP = 0.2e-9
KICK = 2e-9
KICK_AMPS = 1e-3
SETTLE = 12e-9
CLEAR = 5e-9
RELEASE = 1e-9

# Static codes: ratio m1 m0 = 10, pump u2 u1 u0 = 110, hold and trims 0
CODES = {"m0": 0, "m1": 1, "u0": 0, "u1": 1, "u2": 1, "hold": 0,
         "s0": 0, "s1": 0, "s2": 0, "s3": 0, "swap": 0, "clk": 0}
TRIMS = [f"t{k}{b}" for k in range(10) for b in range(5)]
OUTPUTS = [f"out{k}{side}" for k in range(10) for side in "pn"]


def top_level(models, folder):
    """The top level with the chosen blocks swapped for their behavioural models."""
    text = (ROOT / "spice/pll.spice").read_text()
    if not models:
        return "spice/pll.spice"
    lines = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower().startswith("x") and words[-1] in models:
            line = line.rstrip() + "_model"
        lines.append(line)
    path = folder / "pll_mixed.spice"
    path.write_text("\n".join(lines) + "\n")
    return str(path)


def reference(first_edge, stop, high):
    """PWL of the 100 MHz reference: one clearing edge, then rising edges every period from first_edge.

    While the reference is held low the feedback edges leave DN set in the detector. One edge half a period
    before the first leaves the detector idle, so the first edge meets the detector as in a running loop.
    """
    period = 1 / F_REF
    rises = [first_edge - CLEAR]
    k = 0
    while True:
        rise = first_edge + k * period + (STEP if first_edge + k * period > STEP_TIME else 0.0)
        if rise > stop:
            break
        rises.append(rise)
        k += 1
    points = [(0.0, 0.0)]
    for index, rise in enumerate(rises):
        width = CLEAR / 2 if index == 0 else period / 2
        start = rise - EDGE / 2
        points += [(start, 0.0), (start + EDGE, high), (start + width, high), (start + width + EDGE, 0.0)]
    return " ".join(f"{t:.6e} {v}" for t, v in points)


def initial_state(ctx, preset, models):
    """Charge the filter capacitor to its preset and kick the ring into a travelling wave."""
    lines = [f".ic v(xpll.xlf.zero)={preset['vctrl']}"]
    if "ring" not in models:
        # Pull stage k harder on one side, 36 degrees on from stage k - 1, then let go
        for k in range(5):
            share = 0.5 * (1 + np.cos(2 * np.pi * k / 10))
            for side, weight in (("op", 1 - share), ("on", share)):
                amps = KICK_AMPS * weight
                lines.append(f"ikick_{side}{k} xpll.xosc.{side}{k} 0 pwl(0 0 {KICK:.4e} 0 {KICK + 20e-12:.4e} {amps:.4e} "
                             f"{KICK + 70e-12:.4e} {amps:.4e} {KICK + 100e-12:.4e} 0)")
    return lines


def deck_body(ctx, preset, bias, models, first_edge, stop, table, selectors, extra=""):
    """Bench netlist around the PLL, and the transient."""
    band = preset["band"]
    codes = dict(CODES)
    for bit in range(4):
        codes[f"b{bit}"] = int(band[3 - bit])
    step = 1 / (50 * F_OUT)
    lines = []

    # Raise every supply from zero; the run starts from zero on every node (uic)
    ramp = f"{RAMP:.3e}"
    lines += [f"vdda vdda 0 pwl(0 0 {ramp} {{vdd}})", f"vddl vddl 0 pwl(0 0 {ramp} {{vddl}})",
              f"vdda_load vdda_load 0 pwl(0 0 {ramp} {{vdd}})", f"vddl_code vddl_code 0 pwl(0 0 {ramp} {{vddl}})"]

    # Static codes through kit inverters
    for name, value in codes.items():
        lines.append(f"vcode_{name} code_{name}_in 0 {{{'0' if value else 'vddl'}}}")
        lines.append(f"xcode_{name} {name} code_{name}_in vddl_code 0 sg13g2_inv_1")
    lines.append("vcode_trim code_trim_in 0 {vddl}")
    lines.append("xcode_trim trim code_trim_in vddl_code 0 sg13g2_inv_1")

    # Reference through its source impedance
    if first_edge is None:
        lines.append("vref ref_source 0 0")
    else:
        pairs = reference(first_edge, stop, ctx.vddl).split()
        rows = [" ".join(pairs[k:k + 16]) for k in range(0, len(pairs), 16)]
        lines.append("vref ref_source 0 pwl(\n+ " + "\n+ ".join(rows) + ")")
    lines.append(f"rref ref_source ref {SOURCE_OHMS}")

    # Feedback load: the logic's counter input
    lines.append("xfb_load fb_load fb vddl_code 0 sg13g2_inv_1")
    lines.append("cdec dec 0 5f")

    # PLL
    ports = ["vdda", "vddl", "0", "ref", "fb"] + [f"b{bit}" for bit in range(4)] + \
        ["m0", "m1", "u0", "u1", "u2", "hold", "s0", "s1", "s2", "s3", "swap", "clk", "dec"] + \
        ["trim"] * len(TRIMS) + OUTPUTS
    lines.append("xpll " + " ".join(ports) + " pll")

    # Selector loads on their own supply
    for k in range(10):
        if selectors:
            lines.append(f"xselector{k} vdda_load 0 out{k}p out{k}n selector")
        else:
            lines.append(f"cselector{k}p out{k}p 0 40f")
            lines.append(f"cselector{k}n out{k}n 0 40f")

    # Hold vctrl, vcm and vbn at their presets through bench switches until just before the first reference edge;
    # the replica alone would take some 30 ns to charge vbn
    release = 2 * stop if first_edge is None else first_edge - RELEASE
    ramp = f"{RAMP:.3e}"
    lines += [f"vpreset preset 0 pwl(0 0 {ramp} {preset['vctrl']})",
              f"vcentre centre 0 pwl(0 0 {ramp} {{vdd/2}})",
              f"vrelease release 0 pwl(0 1 {release:.6e} 1 {release + 50e-12:.6e} 0)",
              f"vbias bias 0 pwl(0 0 {ramp} {bias:.5f})",
              "spreset preset xpll.vctrl release 0 preset_switch",
              "scentre centre xpll.vcm release 0 preset_switch",
              "sbias bias xpll.vbn release 0 preset_switch",
              ".model preset_switch sw vt=0.5 vh=0.1 ron=10 roff=1e14"]

    # Start from zero on every node, apart from the filter charge and the ring kick
    lines += initial_state(ctx, preset, models)

    # Transient
    saves = "v(ref) v(fb) v(xpll.xosc.op0) v(xpll.xosc.on0) v(xpll.vctrl) v(xpll.vbn) v(xpll.up) v(xpll.dn) i(vdda) i(vddl)"
    saves = f"{saves} {extra}".strip()
    lines += [".options method=trap",
              f".tran {step:.4e} {stop:.4e} 0 {step:.4e} uic",
              f".save {saves}",
              ".control",
              "run",
              "rusage totiter traniter tranpoints trancuriters",
              "set wr_singlescale",
              "set wr_vecnames",
              "option numdgt=12",
              f"wrdata {table} {saves}",
              ".endc"]
    return "\n".join(lines)


def measure(data, ctx, first_edge, stop):
    """Figures of one loop run."""
    time = data["time"]
    level = ctx.vddl / 2
    ref_edges = pllmeasure.crossings(time, data["v(ref)"], level, "rise")
    ref_edges = ref_edges[ref_edges > first_edge - CLEAR / 2]
    fb_edges = pllmeasure.crossings(time, data["v(fb)"], level, "rise")
    times, errors = pllmeasure.phase_errors(ref_edges, fb_edges)
    window = (stop - CYCLES / F_REF, stop)
    oscillator = data["v(xpll.xosc.op0)"] - data["v(xpll.xosc.on0)"]
    edges = pllmeasure.crossings(time, oscillator, 0.0, "rise")
    edges = edges[(edges >= window[0]) & (edges <= window[1])]
    return {
        "times": times, "errors": errors,
        "hold_err_ps": pllmeasure.hold_error(times, errors, CYCLES) * 1e12,
        "static_err_ps": pllmeasure.static_error(times, errors, CYCLES) * 1e12,
        "ref_spur_dbc": pllmeasure.ref_spur_dbc(edges, F_REF),
        "power_mw": pllmeasure.power_mw(time, [data["i(vdda)"], data["i(vddl)"]], [ctx.vdd, ctx.vddl], *window),
        "freq_ghz": pllmeasure.frequency(time, oscillator, 0.0, *window) * 1e-9,
        "init_err_ps": errors[0] * 1e12,
    }


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--model", default="", help="blocks to run as behavioural models, comma-separated, or all")
    parser.add_argument("--stop", type=float, default=STOP, help="end of the run in seconds")
    parser.add_argument("--prerun", type=float, default=25e-9, help="length of the run that finds the first feedback edge")
    parser.add_argument("--name", default="loop", help="name of the run files")
    parser.add_argument("--save", default="", help="further vectors to write, e.g. \"v(xpll.xcp.dump)\"")
    options = parser.parse_args()
    models = BLOCKS if options.model == "all" else [name for name in options.model.split(",") if name]
    unknown = set(models) - set(BLOCKS)
    if unknown:
        raise SimulationError(f"no such block: {', '.join(sorted(unknown))}")

    ctx = Context()
    preset = PRESETS[ctx.corner]
    selectors = (ROOT / "benches/selector.spice").is_file()
    if not selectors and len(models) != len(BLOCKS):
        raise SimulationError("benches/selector.spice is missing; the transistor buffers need their loads")
    includes = [top_level(models, ctx.folder)]
    includes += [f"model/{name}_model.spice" for name in models]
    if selectors:
        includes.append("benches/selector.spice")
    print(f"loop at {ctx.corner}: band {preset['band']}, vctrl {preset['vctrl']} V, "
          f"models: {', '.join(models) or 'none'}", file=sys.stderr, flush=True)

    # Find the settled vbn from the replica's own operating point
    replica = "replica_model" if "replica" in models else "replica"
    body = "\n".join(["vdda vdda 0 {vdd}", f"xreplica vdda 0 vbn iref {replica}", "rref vdda iref 10k", ".op",
                      ".control", "run", "print v(vbn)", ".endc"])
    log = ctx.run(f"{options.name}_bias", ctx.deck("Replica bias point", body, includes[1:]))
    found = re.search(r"v\(vbn\)\s*=\s*([-+0-9.eE]+)", log)
    if not found:
        raise SimulationError("the replica bias run printed no vbn")
    bias = float(found.group(1))
    print(f"vbn settles at {bias:.4f} V", file=sys.stderr, flush=True)

    # Find the first feedback edge with the reference held low
    table = ctx.folder / f"{options.name}_pre.txt"
    body = deck_body(ctx, preset, bias, models, None, options.prerun, table.name, selectors, options.save)
    ctx.run(f"{options.name}_pre", ctx.deck("PLL loop, first feedback edge", body, includes))
    data = pllmeasure.read_table(table)
    edges = pllmeasure.crossings(data["time"], data["v(fb)"], ctx.vddl / 2, "rise")
    settled = edges[edges > SETTLE]
    if settled.size == 0:
        raise SimulationError(f"no feedback edge between {SETTLE * 1e9:g} ns and the end of the first run")
    first = float(settled[0])
    print(f"feedback edges at {', '.join(f'{t * 1e9:.3f}' for t in edges)} ns; the loop starts on "
          f"{first * 1e9:.4f} ns", file=sys.stderr, flush=True)

    # Run the loop with the reference 300 ps ahead
    table = ctx.folder / f"{options.name}.txt"
    body = deck_body(ctx, preset, bias, models, first - INITIAL_ERROR, options.stop, table.name, selectors,
                     options.save)
    ctx.run(options.name, ctx.deck("PLL loop from a preset lock point", body, includes), minutes=720)
    data = pllmeasure.read_table(table)
    figures = measure(data, ctx, first - INITIAL_ERROR, options.stop)
    np.savetxt(ctx.folder / f"{options.name}_errors.txt",
               np.column_stack([figures["times"], figures["errors"]]), header="time error")
    for name in ("hold_err_ps", "static_err_ps", "ref_spur_dbc", "power_mw", "freq_ghz", "init_err_ps"):
        figure(name, figures[name])
    figure("cpu_s", ctx.cpu_seconds)


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, pllmeasure.MeasurementError) as problem:
        print(f"loop: {problem}", file=sys.stderr)
        sys.exit(1)
