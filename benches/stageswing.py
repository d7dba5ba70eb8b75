"""Stage swing bench"""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import ring  # noqa: E402
from spicerun import ROOT, Context, SimulationError, figure  # noqa: E402

STAGES = 5
SWING = 0.4
RANGE_BIT = 0
BAND = 2


def with_replica(ctx):
    """Add the replica's schematic to the cells when the configuration does not list it."""
    cells = ctx.netlist.read_text()
    if ".subckt replica " not in cells.lower():
        path = ctx.folder / "cells_with_replica.spice"
        path.write_text(cells + "\n" + (ROOT / "spice" / "replica.spice").read_text())
        ctx.netlist = path
        print("# replica from its schematic", flush=True)


def deck(ctx, nodeset):
    """Operating point of the ring with its loads and the replica's vbn, at vctrl = vcm."""
    drops = " ".join(f"v(xosc.op{k}) v(xosc.on{k})" for k in range(STAGES))
    body = "\n".join([
        ring.supplies("{vdd/2}"),
        ring.loads(),
        ring.codes(RANGE_BIT, BAND),
        nodeset,
        "",
        ".control",
        "set num_threads=1",
        "op",
        f"print v(vdda) v(vbn) {drops}",
        ".endc"])
    return ctx.deck(f"Stage swing, range bit {RANGE_BIT}, band {BAND}, vctrl at vcm", body, includes=ring.includes(ctx))


def voltages(log, names):
    """Values that ngspice printed as 'name = value', one for each name."""
    found = {}
    for line in log.splitlines():
        parts = line.replace("=", " = ").split()
        if len(parts) == 3 and parts[1] == "=" and parts[0].lower() in names:
            found[parts[0].lower()] = float(parts[2])
    missing = [name for name in names if name not in found]
    if missing:
        raise SimulationError(f"the operating point printed no value for {', '.join(missing)}")
    return found


def main():
    ctx = Context()
    print(f"# stage swing bench, corner {ctx.corner}, {ctx.temp:g} C, vdda {ctx.vdd:g} V", flush=True)

    # Operating point, started from the replica's own
    with_replica(ctx)
    log = ctx.run("stage_swing", deck(ctx, ring.seed(ctx)))
    names = ["v(vdda)", "v(vbn)"] + [f"v(xosc.o{side}{k})" for k in range(STAGES) for side in "pn"]
    values = voltages(log, names)

    # Sum both load drops of each stage: the single-ended swing of the stage fully switched
    swings = []
    for k in range(STAGES):
        swing = 2 * values["v(vdda)"] - values[f"v(xosc.op{k})"] - values[f"v(xosc.on{k})"]
        print(f"# stage {k}: op {values[f'v(xosc.op{k})']:.4f} V, on {values[f'v(xosc.on{k})']:.4f} V, "
              f"swing {swing * 1e3:.1f} mV", flush=True)
        swings.append(swing)
    figure("vbn_v", values["v(vbn)"])
    figure("swing_min_mv", min(swings) * 1e3)
    figure("swing_max_mv", max(swings) * 1e3)
    figure("swing_err_pct", 100 * max(abs(np.array(swings) / SWING - 1)))
    figure("cpu_s", ctx.cpu_seconds)


if __name__ == "__main__":
    try:
        main()
    except SimulationError as problem:
        print(f"stage swing bench failed: {problem}", file=sys.stderr)
        sys.exit(1)
