"""Phase spacing bench"""
import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
for folder in (ROOT / "benches", ROOT / "model", ROOT):
    if str(folder) not in sys.path:
        sys.path.insert(0, str(folder))

import ring  # noqa: E402
import ringpoints  # noqa: E402
from spicerun import Context, SimulationError, figure  # noqa: E402
from pllmeasure import (MeasurementError, crossings, duty_cycle, pair_spacing_errors,  # noqa: E402
                        phase_spacing_error, read_table)

TARGET = 3.2e9
PHASES = 10

# Fit decks: three window points of one setting, short reads at the ring bench's 50 steps a period
FIT_PERIODS = 3
FIT_SETTLES = {"start": 3, "control": 1}

# Spacing deck
# Settle runs of 30 periods (tt with and without mismatch, slow with seed 9) put every pair within
# 0.05 ps of its error at the run's end from the fourth period after the release on, on the high side.
STEPS_PER_PERIOD = 200
SETTLE_PERIODS = 4
READ_PERIODS = 8

# The spacing deck must run within this of the fit's 3.2 GHz
FIT_TOLERANCE = 0.01

NODES = [f"xosc.op{k}" for k in range(5)] + [f"xosc.on{k}" for k in range(5)]


def code_name(range_bit, band):
    return f"{range_bit}{band:03b}"


# Fit

def first_setting(ctx):
    """The setting whose first-guess frequency at vcm is nearest the target."""
    centre = ctx.vdd / 2
    settings = [(r, b) for r in ring.RANGES for b in ring.BANDS]
    return min(settings, key=lambda s: abs(np.log(ring.expected(ctx, s[0], s[1], centre) / TARGET)))


def measure_setting(ctx, start, range_bit, band):
    """Frequency and swing of one setting at the window ends and centre, in one short deck."""
    points = [{"range": range_bit, "band": band, "vctrl": control,
               "expect": ring.expected(ctx, range_bit, band, control), "measure": FIT_PERIODS}
              for control in ring.window_controls(ctx)]
    ordered = ring.order(points, **FIT_SETTLES)
    name = f"spacing_fit_{code_name(range_bit, band)}"
    results, info = ring.run_deck(ctx, name, ordered, start.nodeset(), starts=start.lines())
    start.passed()
    found = sorted(results, key=lambda p: p["vctrl"])
    print(f"# fit {code_name(range_bit, band)}: " + ", ".join(f"{p['freq'] / 1e9:.4f} GHz at {p['vctrl']:.3f} V"
                                                            for p in found) +
          f" ({info['points']} time points)", flush=True)
    return {"range": range_bit, "band": band, "points": found}


def fit(ctx, start):
    """Band and vctrl for the target at this sample, read from the ring with its loads.

    The first setting is the one that the first guesses put nearest the target at vcm. When the
    target lies more than half a band step from its measured centre, the neighbouring band on
    that side is measured too, and the setting whose centre is nearer is kept, as for the ring
    bench's presets.
    """
    centre = ctx.vdd / 2
    range_bit, band = first_setting(ctx)
    settings = [measure_setting(ctx, start, range_bit, band)]
    offset = np.log(TARGET / ring.at_centre(settings[0], centre))
    neighbour = band + int(np.sign(offset))
    if abs(offset) > np.log(ringpoints.BAND_STEP) / 2 and neighbour in ring.BANDS:
        settings.append(measure_setting(ctx, start, range_bit, neighbour))
    best, control = ring.preset(settings, TARGET, centre)
    if not np.isfinite(control):
        raise SimulationError(f"setting {code_name(best['range'], best['band'])} does not reach "
                              f"{TARGET / 1e9:.1f} GHz inside the window")
    return best, control


# Spacing deck

def spacing_deck(ctx, start, setting, control, settle=SETTLE_PERIODS, read=READ_PERIODS):
    """The ring with its loads at one setting and vctrl, run at STEPS_PER_PERIOD of the target."""
    step = 1 / (TARGET * STEPS_PER_PERIOD)
    begin = ring.START_HOLD + ring.EDGE + settle / TARGET
    stop = begin + (read + 1) / (TARGET * (1 - FIT_TOLERANCE))
    table = ctx.folder / "spacing.txt"
    vectors = " ".join(f"v({node})" for node in NODES)
    body = "\n".join([
        ring.supplies(f"{control:.5f}"),
        ring.loads(),
        ring.codes(setting["range"], setting["band"]),
        start.nodeset(),
        "",
        "* Start from a running state",
        ring.start_state(False),
        "",
        ".options method=trap",
        f".save {vectors}",
        ".control",
        "set num_threads=1",
        *start.lines(write=False),
        f"tran {step:.4g} {stop + step / 2:.6e} 0 {step:.4g}",
        "rusage tranpoints traniter trantime",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
        f"wrdata {table} {vectors}",
        ".endc"])
    title = f"Ring phase spacing, setting {code_name(setting['range'], setting['band'])}, vctrl {control:.4f} V"
    return ctx.deck(title, body, includes=ring.includes(ctx)), table, begin


def phase_edges(data, begin):
    """Rising edges of the ten phases from begin on: op_k - on_k rising, then falling."""
    t = data["time"]
    lists = []
    for direction in ("rise", "fall"):
        for k in range(5):
            edges = crossings(t, data[f"v(xosc.op{k})"] - data[f"v(xosc.on{k})"], 0.0, direction)
            lists.append(edges[edges >= begin])
    return lists


def measure_spacing(data, begin):
    """Spacing errors, frequency and swings over the read window."""
    lists = phase_edges(data, begin)
    short = [k for k, edges in enumerate(lists) if edges.size < READ_PERIODS + 1]
    if short:
        raise MeasurementError(f"phases {short} hold fewer than {READ_PERIODS} whole periods after "
                               f"{begin * 1e9:.3f} ns")
    worst = phase_spacing_error(lists)
    pairs = pair_spacing_errors(lists)
    freq = float(np.mean([(e.size - 1) / (e[-1] - e[0]) for e in lists]))
    t = data["time"]
    inside = (t >= begin) & (t <= max(e[-1] for e in lists))
    swings = np.array([np.ptp(data[f"v({node})"][inside]) for node in NODES])
    duties = [duty_cycle(t, data[f"v(xosc.op{k})"], data[f"v(xosc.on{k})"], start=begin) for k in range(5)]
    return {"worst": worst, "pairs": pairs, "freq": freq, "swings": swings, "duties": duties,
            "periods": min(e.size for e in lists) - 1}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--settle", type=int, default=SETTLE_PERIODS, help="periods before the read")
    parser.add_argument("--read", type=int, default=READ_PERIODS, help="periods simulated for the read")
    options = parser.parse_args()
    ctx = Context()
    seed = ctx.seed or "none"
    print(f"# spacing bench, corner {ctx.corner}, {ctx.temp:g} C, vdda {ctx.vdd:g} V, mismatch seed {seed}",
          flush=True)

    # Start the ring decks from one operating point
    start = ringpoints.start_point(ctx, ring.seed(ctx))

    # Fit the band and vctrl for 3.2 GHz
    setting, control = fit(ctx, start)
    code = code_name(setting["range"], setting["band"])
    print(f"# setting {code}, vctrl {control:.4f} V (vcm {control - ctx.vdd / 2:+.4f} V)", flush=True)

    # Run the spacing deck
    deck, table, begin = spacing_deck(ctx, start, setting, control, options.settle, options.read)
    ctx.run("spacing", deck)
    result = measure_spacing(read_table(table), begin)
    if abs(result["freq"] / TARGET - 1) > FIT_TOLERANCE:
        raise MeasurementError(f"the spacing deck ran at {result['freq'] / 1e9:.4f} GHz, more than "
                               f"{FIT_TOLERANCE:.0%} from the fit's {TARGET / 1e9:.1f} GHz")

    # Report each pair and the worst
    period = 1 / result["freq"]
    names = [f"op{k}" for k in range(5)] + [f"on{k}" for k in range(5)]
    for k, error in enumerate(result["pairs"]):
        after = (k + 1) % PHASES
        print(f"# {names[k]} -> {names[after]}: spacing error {error * 1e12:+.3f} ps", flush=True)
    worst = int(np.nanargmax(np.abs(result["pairs"])))
    print(f"# worst pair {names[worst]} -> {names[(worst + 1) % PHASES]}, over {result['periods']} periods "
          f"of {period * 1e12:.2f} ps from {begin * 1e9:.3f} ns", flush=True)
    print("# swing (mV): " + " ".join(f"{name} {swing * 1e3:.0f}" for name, swing in zip(names, result["swings"])),
          flush=True)

    # Show each stage's duty, which moves its rising and falling crossings apart
    print("# duty of opk - onk (%): " + " ".join(f"stage {k} {duty:.3f}" for k, duty in enumerate(result["duties"])),
          flush=True)

    # Print the figures
    figure("spacing_err_ps", result["worst"] * 1e12)
    figure("freq_ghz", result["freq"] / 1e9)
    figure("swing_mv", float(np.mean(result["swings"])) * 1e3)
    figure("swing_min_mv", float(np.min(result["swings"])) * 1e3)
    figure("vctrl_v", control)
    figure("band_code", int(code, 2))
    figure("cpu_s", ctx.cpu_seconds)


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasurementError) as problem:
        print(f"spacing bench failed: {problem}", file=sys.stderr)
        sys.exit(1)
