"""Free-running ring bench"""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import ring  # noqa: E402
from pllmeasure import MeasurementError, crossings, read_table  # noqa: E402
from pllmeasure.checks import regular  # noqa: E402
from spicerun import Context, SimulationError, figure  # noqa: E402

RANGE_BIT = 0
BAND = 2
SETTLE_PERIODS = 6
MEASURE_PERIODS = 8

# The run lasts long enough for a ring this much slower than the schematic's first guess
SLOWEST = 0.7
RETRIES = 2


def deck(ctx, nodeset, step, stop, table):
    """The ring with its loads at one setting, started from a running state."""
    body = "\n".join([
        ring.supplies("{vdd/2}"),
        ring.loads(),
        ring.codes(RANGE_BIT, BAND),
        nodeset,
        "",
        "* Start from a running state",
        ring.start_state(False),
        "",
        ".options method=trap",
        ".save v(xosc.op0) v(xosc.on0)",
        ".control",
        "set num_threads=1",
        f"tran {step:.4g} {stop:.6e} 0 {step:.4g}",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
        f"wrdata {table} v(xosc.op0) v(xosc.on0)",
        ".endc"])
    title = f"Free-running ring, range bit {RANGE_BIT}, band {BAND}, vctrl at vcm"
    return ctx.deck(title, body, includes=ring.includes(ctx))


def frequency(table, release):
    """Frequency and single-ended swing over the last whole periods, once the ring has settled."""
    data = read_table(table)
    t = data["time"]
    difference = data["v(xosc.op0)"] - data["v(xosc.on0)"]
    edges = crossings(t, difference, 0.0, "rise")
    if edges.size < MEASURE_PERIODS + 1:
        raise MeasurementError(f"{max(edges.size - 1, 0)} whole periods in the run, {MEASURE_PERIODS} needed")
    edges = edges[-(MEASURE_PERIODS + 1):]
    regular("ring crossing", edges)
    period = (edges[-1] - edges[0]) / MEASURE_PERIODS
    settled = edges[0] - release >= SETTLE_PERIODS * period
    inside = (t >= edges[0]) & (t <= edges[-1])
    return 1 / period, float(np.ptp(data["v(xosc.op0)"][inside])), settled


def main():
    ctx = Context()
    control = ctx.vdd / 2
    guess = ring.expected(ctx, RANGE_BIT, BAND, control)
    print(f"# free-running ring bench, corner {ctx.corner}, {ctx.temp:g} C, vdda {ctx.vdd:g} V, b3 {RANGE_BIT}, "
          f"band {BAND}, vctrl {control:.4f} V", flush=True)
    nodeset = ring.seed(ctx)

    # Run, and again with the measured frequency if the ring ran too fast for the step or too slow to settle
    release = ring.START_HOLD + ring.EDGE
    fastest, slowest = guess, SLOWEST * guess
    for attempt in range(RETRIES):
        step = 1 / (fastest * ring.STEPS_PER_PERIOD)
        stop = release + (SETTLE_PERIODS + MEASURE_PERIODS + 1) / slowest
        table = ctx.folder / f"freerun_{attempt + 1}.txt"
        ctx.run(f"freerun_{attempt + 1}", deck(ctx, nodeset, step, stop, table))
        value, swing, settled = frequency(table, release)
        print(f"# run {attempt + 1}: step {step * 1e12:.2f} ps to {stop * 1e9:.2f} ns, {value / 1e9:.4f} GHz, "
              f"swing {swing * 1e3:.0f} mV", flush=True)
        if value <= fastest * 1.001 and settled:
            break
        fastest, slowest = max(value, fastest), value * 0.97
    else:
        raise SimulationError(f"the ring did not settle under {ring.STEPS_PER_PERIOD} steps a period "
                              f"in {RETRIES} runs")

    figure("freq_ghz", value / 1e9)
    figure("swing_mv", swing * 1e3)
    figure("cpu_s", ctx.cpu_seconds)


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasurementError) as problem:
        print(f"free-running ring bench failed: {problem}", file=sys.stderr)
        sys.exit(1)
