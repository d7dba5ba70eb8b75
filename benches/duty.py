"""Duty-cycle trim bench"""
import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
for folder in (ROOT / "benches", ROOT / "model", ROOT):
    if str(folder) not in sys.path:
        sys.path.insert(0, str(folder))

import dutydet  # noqa: E402
import dutytrim  # noqa: E402
import ring  # noqa: E402
import ringpoints  # noqa: E402
import spacing  # noqa: E402
from spicerun import Context, SimulationError, figure  # noqa: E402
from pllmeasure import MeasurementError, crossings, duty_cycle, frequency, worst_duty_error  # noqa: E402

TARGET = spacing.TARGET
PERIOD = 1 / TARGET
BUFFERS = 10
BITS = 5

# Code runs: every code held from the start, read after the ring has settled
# A code change moves each buffer's DAC node with a time constant near 1 ns, and a step from -8 to
# -7 still read 0.46% low one period later, so every read comes from a run that starts at its codes.
STEPS_PER_PERIOD = 50
START_PERIODS = 4
READ_PERIODS = 1.65
CHECK_READ_PERIODS = 3.1

# Code drivers at vddl levels
# Each trim input sits behind a logic output's resistance and its wire, as in the chip.
CODE_OHMS = 2e3
CODE_FARADS = 20e-15

# A read's periods must lie this close to the target period
PERIOD_TOLERANCE = 0.02

# Detector deck: a shorter trip search than the detector bench's
# Keep three clock cycles between offset steps, as the detector bench does. With two, the 17 ns
# input filters lagged the search and one mismatch sample at tt had not settled by its last step.
TRIP_STEPS = 8
TRIP_REPEATS = 6
TRIP_CYCLES = 3

NAMES = [f"t{k}{bit}" for k in range(BUFFERS) for bit in range(BITS)]
OUTPUTS = [f"v(bp{k})" for k in range(BUFFERS)] + [f"v(bn{k})" for k in range(BUFFERS)]
RING_NODES = ["v(xosc.op0)", "v(xosc.on0)"]


# Detector trip points

def trip_points(ctx):
    """The detector's trip point in each swap state (mV of line p - n) from a short search deck."""
    deck, states = dutydet.search_deck(ctx, count=TRIP_STEPS, repeats=TRIP_REPEATS, cycles=TRIP_CYCLES)
    (ctx.folder / "search.txt").unlink(missing_ok=True)
    ctx.run("duty_trip", deck)
    wave = dutydet.table(ctx.folder / "search.txt")
    trips = []
    for state in states:
        if wave["time"][-1] < state["end"] - 1e-9:
            raise SimulationError(f"the trip search ended before swap state {state['swap']} was read")
        offsets = 1000 * np.interp(state["updates"], wave["time"], wave["v(offset)"])
        moves = np.diff(offsets)
        if not (np.any(moves > 0) and np.any(moves < 0)):
            raise SimulationError(f"trip search did not settle in swap state {state['swap']} "
                                  f"(offsets {np.round(offsets, 3).tolist()} mV)")
        trips.append(float(np.mean(offsets)))
        print(f"# detector swap {state['swap']}: trip {trips[-1]:+.3f} mV "
              f"(last offsets {np.round(offsets, 2).tolist()} mV)", flush=True)
    return trips


# Code runs

def code_drivers(values, vddl):
    """Each buffer's bits held at its own signed value from the start, behind a logic output's resistance."""
    lines = ["* Trim codes", f"vcodehigh codehigh 0 {vddl:g}"]
    for k, value in enumerate(values):
        for bit, level in enumerate(dutytrim.buffer_bits(value)):
            lines.append(f"rt{k}{bit} {'codehigh' if level else '0'} t{k}{bit} {CODE_OHMS:g}")
            lines.append(f"ct{k}{bit} t{k}{bit} 0 {CODE_FARADS:g}")
    return "\n".join(lines)


def ring_deck(ctx, name, start, setting, control, drivers, nodeset, steps, stop, title, write=None):
    """The ring with its loads and ten buffers, run at a fixed time step to stop, saving the outputs.

    With write, the deck first writes its operating point with every node to that file.
    """
    step = PERIOD / steps
    table = ctx.folder / f"{name}.txt"
    table.unlink(missing_ok=True)
    vectors = " ".join(OUTPUTS + RING_NODES)
    first = ["save all", "op", "set filetype=ascii", f"write {write} all", "delete all", f"save {vectors}"]
    body = "\n".join([
        ring.supplies(f"{control:.5f}"),
        ring.loads(NAMES),
        ring.codes(setting["range"], setting["band"]),
        drivers,
        nodeset,
        "",
        "* Start from a running state",
        ring.start_state(False),
        "",
        ".options method=trap",
        f".save {vectors}",
        ".control",
        "set num_threads=1",
        *start.lines(write=False),
        *(first if write else []),
        f"tran {step:.4g} {stop + step / 2:.6e} 0 {step:.4g}",
        "rusage totiter traniter tranpoints",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
        f"wrdata {table} {vectors}",
        ".endc"])
    code = spacing.code_name(setting["range"], setting["band"])
    deck = ctx.deck(f"{title}, setting {code}, vctrl {control:.4f} V", body, includes=ring.includes(ctx))
    ctx.run(name, deck)
    data = dutydet.table(table)
    if data["time"][-1] < stop:
        raise SimulationError(f"{name} stopped at {data['time'][-1] * 1e9:.4f} ns, before {stop * 1e9:.4f} ns")
    return data


class Nodes:
    """Node voltages for the code runs' operating points, each buffer's inner nodes in its sign state.

    The fit's operating point holds every buffer at code -16 (sign bit low). From it, a run with some
    sign bits high needed true gmin stepping, so the first run leaves the buffers out and writes its
    own operating point at code zero (sign bits high). Each later run takes a buffer's inner nodes
    from the operating point of the same sign, less the DAC node and the switch drains of the bits
    that are on, whose levels both points hold at magnitude zero, and no trim input's level.
    """

    def __init__(self, ctx, start):
        self.ctx, self.start, self.positive = ctx, start, None
        self.raw = ctx.folder / "duty_code_op.raw"

    def nodeset(self, values):
        if self.positive is None:
            return self.start.nodeset(leave=("xosc.xbuf",))
        guess = dict(self.start.guess)
        for k, value in enumerate(values):
            prefix = f"xosc.xbuf{k}."
            if value >= 0:
                guess.update({name: level for name, level in self.positive.items() if name.startswith(prefix)})
            bits = dutytrim.buffer_bits(value)
            if any(bits[:BITS - 1]):
                guess.pop(prefix + "dac", None)
            for bit in range(BITS - 1):
                if bits[bit]:
                    guess.pop(f"{prefix}s{bit}", None)
        return ringpoints.nodeset_line({name: level for name, level in guess.items() if name not in NAMES})

    def written(self):
        self.positive = ringpoints.Start(self.ctx, self.raw).guess


# Reads

def period_duty(t, positive, negative, begin, end):
    """Duty in % of positive - negative over its first whole period from begin, which must end by end.

    The period runs from the first crossing after begin to the next crossing in the same direction,
    so it needs no period from elsewhere. It must lie within PERIOD_TOLERANCE of the target.
    """
    difference = positive - negative
    rises = crossings(t, difference, 0.0, "rise")
    falls = crossings(t, difference, 0.0, "fall")
    edges = sorted([(time, 1) for time in rises[rises >= begin]] + [(time, 0) for time in falls[falls >= begin]])[:3]
    if len(edges) < 3 or edges[2][0] > end:
        raise MeasurementError(f"no whole period between {begin * 1e9:.4f} and {end * 1e9:.4f} ns")
    (first, rising), (middle, other), (last, again) = edges
    if other == rising or again != rising:
        raise MeasurementError(f"the crossings after {begin * 1e9:.4f} ns do not alternate")
    period = last - first
    if abs(period / PERIOD - 1) > PERIOD_TOLERANCE:
        raise MeasurementError(f"a period from {first * 1e9:.4f} ns is {period * 1e12:.2f} ps, more than "
                               f"{PERIOD_TOLERANCE:.0%} off {PERIOD * 1e12:.2f} ps")
    high = middle - first if rising else last - middle
    return 100.0 * high / period


def read_buffers(data, begin, end):
    """Every buffer's duty (%) over its first whole period from begin, and its single-ended swing (V)."""
    t = data["time"]
    inside = (t >= begin) & (t <= end)
    duties, swings = [], []
    for k in range(BUFFERS):
        positive, negative = data[f"v(bp{k})"], data[f"v(bn{k})"]
        duties.append(period_duty(t, positive, negative, begin, end))
        swings.append(float(np.ptp(positive[inside]) + np.ptp(negative[inside])) / 2)
    return np.array(duties), np.array(swings)


def ring_frequency(data, begin, name):
    """The ring's frequency from begin to the end of a run; it must lie within the fit's tolerance."""
    t = data["time"]
    freq = frequency(t, data["v(xosc.op0)"] - data["v(xosc.on0)"], 0.0, begin, t[-1])
    if abs(freq / TARGET - 1) > spacing.FIT_TOLERANCE:
        raise MeasurementError(f"the {name} run ran at {freq / 1e9:.4f} GHz, more than "
                               f"{spacing.FIT_TOLERANCE:.0%} from {TARGET / 1e9:.1f} GHz")
    return freq


# Trim

def code_run(ctx, name, start, nodes, setting, control, values, steps, read):
    """Every buffer's duty (%) and swing (V) with each buffer held at its own value, and the ring's frequency."""
    begin = ring.START_HOLD + ring.EDGE + START_PERIODS * PERIOD
    end = begin + read * PERIOD
    write = nodes.raw if nodes.positive is None else None
    if write and any(value < 0 for value in values):
        raise SimulationError("the first code run must hold no negative value")
    data = ring_deck(ctx, name, start, setting, control, code_drivers(values, ctx.vddl), nodes.nodeset(values),
                     steps, end + PERIOD / 4, "Duty of the ten buffers at held codes", write)
    if write:
        nodes.written()
    if read >= 3:
        t = data["time"]
        inside = (t >= begin) & (t <= end)
        duties = [duty_cycle(t, data[f"v(bp{k})"], data[f"v(bn{k})"], begin, end) for k in range(BUFFERS)]
        swings = [float(np.ptp(data[f"v(bp{k})"][inside]) + np.ptp(data[f"v(bn{k})"][inside])) / 2
                  for k in range(BUFFERS)]
        duties, swings = np.array(duties), np.array(swings)
    else:
        duties, swings = read_buffers(data, begin, end)
    # Count the ring's frequency from two periods before the read, as the read alone is too short
    return duties, swings, ring_frequency(data, begin - 2 * PERIOD, name)


class Reads:
    """One code run a read, numbered, each checked for the ring's frequency."""

    def __init__(self, ctx, start, setting, control, steps):
        self.ctx, self.start, self.setting, self.control, self.steps = ctx, start, setting, control, steps
        self.nodes = Nodes(ctx, start)
        self.frequencies = []

    def __call__(self, values, name=None, read=READ_PERIODS):
        name = name or f"duty_read{len(self.frequencies)}"
        duties, swings, freq = code_run(self.ctx, name, self.start, self.nodes, self.setting, self.control, values,
                                        self.steps, read)
        self.frequencies.append(freq)
        print(f"# {name}: " + " ".join(f"{v:+d}:{d:.2f}" for v, d in zip(values, duties)), flush=True)
        return duties, swings


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--steps", type=int, default=STEPS_PER_PERIOD, help="time steps a period in the code runs")
    options = parser.parse_args()
    ctx = Context()
    seed = ctx.seed or "none"
    print(f"# duty bench, corner {ctx.corner}, {ctx.temp:g} C, vdda {ctx.vdd:g} V, mismatch seed {seed}", flush=True)
    costs = {}

    # Measure the detector's trip points of this sample
    trips = trip_points(ctx)
    costs["trip"] = ctx.cpu_seconds

    # Find the setting and vctrl for 3.2 GHz
    start = ringpoints.start_point(ctx, ring.seed(ctx))
    setting, control = spacing.fit(ctx, start)
    code = spacing.code_name(setting["range"], setting["band"])
    print(f"# setting {code}, vctrl {control:.4f} V (vcm {control - ctx.vdd / 2:+.4f} V)", flush=True)
    costs["fit"] = ctx.cpu_seconds - sum(costs.values())

    # Run both searches of every buffer, one code run a step
    reads = Reads(ctx, start, setting, control, options.steps)
    result = dutytrim.trim_all(reads, trips, BUFFERS)
    costs["searches"] = ctx.cpu_seconds - sum(costs.values())

    # Check the stored values in a run of their own
    trimmed, swings = reads(result["stored"], "duty_check", CHECK_READ_PERIODS)
    check_freq = reads.frequencies.pop()
    costs["check"] = ctx.cpu_seconds - sum(costs.values())

    # Report each phase
    print("# buffer  swap-0 code  swap-1 code  stored  duty at 0 (%)  trimmed (%)  swing (mV)", flush=True)
    for k, ((a, b), value) in enumerate(zip(result["codes"], result["stored"])):
        print(f"# {k:6d}  {dutytrim.value_of(a):+11d}  {dutytrim.value_of(b):+11d}  {value:+6d}  "
              f"{result['untrimmed'][k]:13.3f}  {trimmed[k]:11.3f}  {swings[k] * 1e3:10.1f}", flush=True)
    worst, trimmed_error = worst_duty_error(trimmed)
    untrimmed_worst, untrimmed_error = worst_duty_error(result["untrimmed"])
    print(f"# worst after trim: buffer {worst}, {trimmed_error:+.3f}%; at code zero: buffer {untrimmed_worst}, "
          f"{untrimmed_error:+.3f}%; {min(reads.frequencies) / 1e9:.4f} to {max(reads.frequencies) / 1e9:.4f} GHz "
          f"in the reads, {check_freq / 1e9:.4f} GHz in the check", flush=True)
    print("# cpu (s): " + ", ".join(f"{part} {seconds:.1f}" for part, seconds in costs.items()), flush=True)
    residual = (trips[0] + trips[1]) / 2

    figure("trim_err_pct", abs(trimmed_error))
    figure("untrim_err_pct", abs(untrimmed_error))
    figure("trip0_mv", trips[0])
    figure("trip1_mv", trips[1])
    figure("trip_residual_pct", residual / dutytrim.mv_per_pct(float(np.mean(swings))))
    figure("freq_ghz", check_freq / 1e9)
    figure("vctrl_v", control)
    figure("band_code", int(code, 2))
    figure("code_runs", len(reads.frequencies) + 1)
    figure("cpu_s", ctx.cpu_seconds)


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasurementError, dutytrim.TrimError) as problem:
        print(f"duty bench failed: {problem}", file=sys.stderr)
        sys.exit(1)
