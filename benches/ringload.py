"""Ring load of the buffers' trim codes"""
import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import dutytrim  # noqa: E402
import ring  # noqa: E402
from pllmeasure import MeasurementError, crossings, read_table  # noqa: E402
from pllmeasure.checks import regular  # noqa: E402
from spicerun import Context, SimulationError, figure  # noqa: E402

BUFFERS = 10
BITS = 5
CODES = (0, 8, -15)

# Settle and read as the free-running bench does, at a finer step
# A trim moves the period by a few tenths of a percent at most, so the crossings need more than 50 points a period.
STEPS_PER_PERIOD = 100
SETTLE_PERIODS = 6
MEASURE_PERIODS = 8
SLOWEST = 0.9

# Trim inputs behind a logic output's resistance and its wire, as in the duty bench
CODE_OHMS = 2e3
CODE_FARADS = 20e-15


def trim_nets():
    return [f"t{k}{bit}" for k in range(BUFFERS) for bit in range(BITS)]


def code_drivers(code, vddl):
    """Every buffer's bits at one signed code from the start."""
    lines = ["* Trim codes", f"vcodehigh codehigh 0 {vddl:g}"]
    for k in range(BUFFERS):
        for bit, level in enumerate(dutytrim.buffer_bits(code)):
            lines.append(f"rt{k}{bit} {'codehigh' if level else '0'} t{k}{bit} {CODE_OHMS:g}")
            lines.append(f"ct{k}{bit} t{k}{bit} 0 {CODE_FARADS:g}")
    return "\n".join(lines)


def deck(ctx, options, code, nodeset, step, stop, table):
    """The ring with its loads and every buffer at one code, started from a running state."""
    body = "\n".join([
        ring.supplies(options.control),
        ring.loads(trim_nets()),
        ring.codes(options.range, options.band),
        code_drivers(code, ctx.vddl),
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
    title = f"Ring load at code {code:+d}, range bit {options.range}, band {options.band}, vctrl {options.control}"
    return ctx.deck(title, body, includes=ring.includes(ctx))


def period(table, release):
    """Mean period over the last whole periods, which must start SETTLE_PERIODS after the release."""
    data = read_table(table)
    t = data["time"]
    edges = crossings(t, data["v(xosc.op0)"] - data["v(xosc.on0)"], 0.0, "rise")
    if edges.size < MEASURE_PERIODS + 1:
        raise MeasurementError(f"{max(edges.size - 1, 0)} whole periods in the run, {MEASURE_PERIODS} needed")
    edges = edges[-(MEASURE_PERIODS + 1):]
    regular("ring crossing", edges)
    value = (edges[-1] - edges[0]) / MEASURE_PERIODS
    if edges[0] - release < SETTLE_PERIODS * value:
        raise MeasurementError(f"the read starts {(edges[0] - release) / value:.1f} periods after the release, "
                               f"{SETTLE_PERIODS} needed")
    return value


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--range", type=int, default=0, help="range bit b3")
    parser.add_argument("--band", type=int, default=2, help="band b2..b0")
    parser.add_argument("--control", default="{vdd/2}", help="vctrl in V, vcm by default")
    parser.add_argument("--codes", default=",".join(str(code) for code in CODES),
                        help="trim codes, code zero first, every buffer at the same code")
    options = parser.parse_args()
    codes = [int(code) for code in options.codes.split(",")]
    if len(codes) < 2 or codes[0] != 0:
        raise SimulationError("give code zero first, the reference, and at least one other code")
    ctx = Context()
    control = ctx.vdd / 2 if options.control == "{vdd/2}" else float(options.control)
    guess = ring.expected(ctx, options.range, options.band, control)
    print(f"# ring load of the trim, corner {ctx.corner}, b3 {options.range}, band {options.band}, "
          f"vctrl {control:.4f} V, codes {', '.join(f'{code:+d}' for code in codes)}", flush=True)
    nodeset = ring.seed(ctx)

    # Run each code with the same schedule
    release = ring.START_HOLD + ring.EDGE
    step = 1 / (guess * STEPS_PER_PERIOD)
    stop = release + (SETTLE_PERIODS + MEASURE_PERIODS + 1) / (SLOWEST * guess)
    periods = {}
    for code in codes:
        name = f"ringload_{'m' if code < 0 else 'p'}{abs(code)}"
        table = ctx.folder / f"{name}.txt"
        table.unlink(missing_ok=True)
        ctx.run(name, deck(ctx, options, code, nodeset, step, stop, table))
        periods[code] = period(table, release)
        print(f"# code {code:+3d}: period {periods[code] * 1e12:.2f} ps, "
              f"{100 * (periods[code] / periods[0] - 1):+.3f}% against code zero", flush=True)

    # Compare every code with code zero
    for code in codes:
        label = f"{'m' if code < 0 else 'p'}{abs(code)}"
        figure(f"period_{label}_ps", periods[code] * 1e12)
    shifts = [100 * (periods[code] / periods[0] - 1) for code in codes[1:]]
    figure("period_shift_max_pct", float(np.max(np.abs(shifts))))
    figure("cpu_s", ctx.cpu_seconds)


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasurementError) as problem:
        print(f"ring load bench failed: {problem}", file=sys.stderr)
        sys.exit(1)
