#!/usr/bin/env python3
"""Divider chain bench"""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from spicerun import Context, SimulationError, figure  # noqa: E402
from pllmeasure import MeasurementError, crossings, read_table  # noqa: E402

POINTS_GHZ = (1.0, 1.8, 2.6, 3.4, 4.3, 5.2, 6.0)
RANGE_GHZ = (1.0, 5.2)
SETTLE_CYCLES = 8
COUNT_CYCLES = 24
LONGEST_STEP = 10e-12
STEPS_PER_PERIOD = 30.3183
TOLERANCE = 1e-3

# Bias every tail from the replica, with its pump reference current drawn from vdda.
BIAS = """
* bias
xreplica vdda vss vbn vdda replica
"""


def cml_clock(frequency, positive, negative, edge=0.25, delay=0.0):
    """A ring-like CML source: 1 mA steered into 400 ohm loads to vdda, with trapezoid edges."""
    period = 1.0 / frequency
    rise = edge * period
    width = 0.5 * period - rise
    return f"""
* clock source, 400 ohm to vdda, {frequency / 1e9:.3f} GHz
rsrc{positive} vdda {positive} 400
rsrc{negative} vdda {negative} 400
csrc{positive} {positive} vss 20f
csrc{negative} {negative} vss 20f
isrc{positive} {positive} vss pulse(0 1m {delay:.6e} {rise:.6e} {rise:.6e} {width:.6e} {period:.6e})
isrc{negative} {negative} vss pulse(1m 0 {delay:.6e} {rise:.6e} {rise:.6e} {width:.6e} {period:.6e})
"""


def waveforms(path):
    """A wrdata table with the repeated time points that ngspice writes at breakpoints dropped."""
    table = read_table(path, ordered=False)
    keep = np.concatenate(([True], np.diff(table["time"]) > 0))
    return {name: values[keep] for name, values in table.items()}


def chain_deck(ctx, frequency):
    period = 1.0 / frequency
    stop = (SETTLE_CYCLES + COUNT_CYCLES + 2.37) * period
    # Cap the step, because the HBT model stalls at the slow corner with 20 ps steps. Keep the
    # step from dividing the period exactly: a step that lands on the clock's breakpoint within
    # rounding leaves a 1e-24 s remainder, and the run stops with 'timestep too small'.
    step = min(period / STEPS_PER_PERIOD, LONGEST_STEP)
    body = f"""
vdda vdda 0 {{vdd}}
vddl vddl 0 {{vddl}}
vss vss 0 0
{BIAS}
{cml_clock(frequency, "inp", "inn")}
* chain under test
xtap vdda vss inp inn ckp ckn vbn tapbuf
xdiv1 vdda vss ckp ckn q1p q1n vbn div2
xdiv2 vdda vss q1p q1n q2p q2n vbn div2
xconv vdda vddl vss q2p q2n out vbn cml2cmos

* counter clock input stand-in, two kit inverters
xload1 load1 out vddl vss sg13g2_inv_1
xload2 load2 out vddl vss sg13g2_inv_1

.options method=trap
.control
set wr_singlescale
set wr_vecnames
tran {step:.6e} {stop:.6e} 0 {step:.6e}
wrdata chain.dat v(out) v(q1p) v(q1n) v(q2p) v(q2n) v(inp) v(inn)
.endc
"""
    return ctx.deck("Divider chain", body)


def check_point(ctx, frequency):
    """Run one input frequency; return (divides correctly, measured ratio, edges counted)."""
    name = f"chain_{frequency / 1e9:.2f}g".replace(".", "p")
    ctx.run(name, chain_deck(ctx, frequency))
    (ctx.folder / "chain.dat").replace(ctx.folder / f"{name}.dat")
    table = waveforms(ctx.folder / f"{name}.dat")
    time = table["time"]
    period = 1.0 / frequency
    start = SETTLE_CYCLES * period
    stop = start + COUNT_CYCLES * period
    clock = crossings(time, table["v(inp)"] - table["v(inn)"], 0.0)
    try:
        edges = crossings(time, table["v(out)"], 0.5 * ctx.vddl)
    except MeasurementError:
        edges = np.array([])
    clock = clock[(clock >= start) & (clock < stop)]
    edges = edges[(edges >= start) & (edges < stop)]
    if len(clock) < COUNT_CYCLES - 1:
        raise SimulationError(f"{name}: only {len(clock)} clock edges in the window")
    expected = COUNT_CYCLES // 4
    if len(edges) < 2:
        return False, 0.0, len(edges)
    measured = (edges[-1] - edges[0]) / (len(edges) - 1)
    ratio = measured / period
    good = len(edges) == expected and abs(ratio / 4.0 - 1.0) <= TOLERANCE
    return good, ratio, len(edges)


def main():
    ctx = Context()
    print(f"divider chain at {ctx.corner}: {len(POINTS_GHZ)} input frequencies", file=sys.stderr, flush=True)
    passed = {}
    for ghz in POINTS_GHZ:
        good, ratio, count = check_point(ctx, ghz * 1e9)
        passed[ghz] = good
        print(f"  {ghz:.2f} GHz: output period {ratio:.5f} input periods, {count} edges, "
              f"{'divides by 4' if good else 'WRONG COUNT'}", file=sys.stderr, flush=True)

    lowest = min((ghz for ghz in POINTS_GHZ if passed[ghz]), default=None)
    highest = None
    if lowest is not None:
        for ghz in POINTS_GHZ:
            if ghz < lowest:
                continue
            if not passed[ghz]:
                break
            highest = ghz
    inside = [ghz for ghz in POINTS_GHZ if RANGE_GHZ[0] <= ghz <= RANGE_GHZ[1]]
    everything = all(passed[ghz] for ghz in inside)
    print(f"CPU {ctx.cpu_seconds:.1f} s", file=sys.stderr, flush=True)
    figure("divchain_ok", 1.0 if everything else 0.0)
    if lowest is None:
        raise SimulationError("no input frequency divided correctly")
    figure("fin_min_ok_ghz", lowest)
    figure("fin_max_ok_ghz", highest)
    figure("cpu_s", ctx.cpu_seconds)


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasurementError) as failure:
        print(f"divchain: {failure}", file=sys.stderr)
        sys.exit(1)
