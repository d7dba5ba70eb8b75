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
from pllmeasure import (MeasurementError, crossings, duty_cycle, frequency, period_mean,  # noqa: E402
                        worst_duty_error)

TARGET = spacing.TARGET
PERIOD = 1 / TARGET
BUFFERS = 10
BITS = 5

# Code runs: every code held from the start, read after the ring has settled
# A code change moves each buffer's DAC node with a time constant near 1 ns, and a step from -8 to
# -7 still read 0.46% low one period later, so every read comes from a run that starts at its codes.
STEPS_PER_PERIOD = 50
START_PERIODS = 4
CHECK_READ_PERIODS = 3.1

# Read one whole period from the first crossing, which ends within 1.62 periods for a duty between 40% and
# 60% at the period tolerance, and stop a few time steps after the read
# A 1.55-period read missed its period at slow, where the untrimmed duty reaches 46% and a trial moves it 5%.
READ_PERIODS = 1.65
STOP_PERIODS = 0.05

# Code drivers at vddl levels
# Each trim input sits behind a logic output's resistance and its wire, as in the chip.
CODE_OHMS = 2e3
CODE_FARADS = 20e-15

# A read's periods must lie this close to the target period, and its swing above MIN_SWING
PERIOD_TOLERANCE = 0.02
MIN_SWING = 0.05

# Filter check: the filters and the outputs read over FILTER_WINDOW periods at each end of the run
FILTER_WINDOW = 8
BIAS_TOLERANCE = 1e-6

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


def ring_deck(ctx, name, start, setting, control, drivers, nodeset, steps, stop, title, extra="", vectors=()):
    """The ring with its loads and ten buffers, run at a fixed time step to stop, saving the outputs.

    extra holds lines that go after every other instance, so that they leave the mismatch draw of
    the ring and the buffers as it is. Returns the saved vectors and the run's log.
    """
    step = PERIOD / steps
    table = ctx.folder / f"{name}.txt"
    table.unlink(missing_ok=True)
    vectors = " ".join(OUTPUTS + RING_NODES + list(vectors))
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
        extra,
        "",
        ".options method=trap",
        f".save {vectors}",
        ".control",
        "set num_threads=1",
        *start.lines(write=False),
        f"tran {step:.4g} {stop + step / 2:.6e} 0 {step:.4g}",
        "rusage totiter traniter tranpoints",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
        f"wrdata {table} {vectors}",
        ".endc"])
    code = spacing.code_name(setting["range"], setting["band"])
    deck = ctx.deck(f"{title}, setting {code}, vctrl {control:.4f} V", body, includes=ring.includes(ctx))
    log = ctx.run(name, deck)
    data = dutydet.table(table)
    if data["time"][-1] < stop:
        raise SimulationError(f"{name} stopped at {data['time'][-1] * 1e9:.4f} ns, before {stop * 1e9:.4f} ns")
    return data, log


def initial_solution(log, prefix):
    """Node voltages whose names begin with prefix from the initial transient solution that a run prints."""
    lines = log.splitlines()
    try:
        first = next(index for index, line in enumerate(lines) if line.strip() == "Initial Transient Solution")
    except StopIteration:
        raise SimulationError("the run printed no initial transient solution") from None
    levels = {}
    for line in lines[first + 1:]:
        fields = line.split()
        if len(fields) == 2 and fields[0].startswith(prefix):
            try:
                levels[fields[0]] = float(fields[1])
            except ValueError:
                raise SimulationError(f"unreadable line in the initial transient solution: {line!r}") from None
        elif fields and fields[0].endswith("#branch"):
            break
    return levels


class Nodes:
    """Node voltages for the code runs' operating points, each buffer's inner nodes in its sign state.

    The fit's operating point holds every buffer at code -16, magnitude zero with the sign bit low.
    From it, a run with some sign bits high needed true gmin stepping. The first run, at code zero,
    therefore takes each buffer's sign levels swapped and leaves out the node that the sign bit's
    switch pulls down, and its own initial transient solution then gives the buffers' inner nodes
    with the sign bit high. Each later run takes a buffer's inner nodes from the point of the same
    sign, less the DAC node and the sink and switch nodes of the
    bits that are on, whose levels both points hold at magnitude zero, and no trim input's level.
    """

    def __init__(self, start):
        self.start, self.positive = start, None

    def nodeset(self, values):
        guess = dict(self.start.guess)
        for k, value in enumerate(values):
            prefix = f"xosc.xbuf{k}."
            if value >= 0 and self.positive is None:
                if prefix + "signa" not in guess or prefix + "signb" not in guess:
                    raise SimulationError(f"the fit's operating point holds no sign levels of buffer {k}")
                guess[prefix + "signa"], guess[prefix + "signb"] = guess[prefix + "signb"], guess[prefix + "signa"]
                guess.pop(prefix + "is1", None)
            elif value >= 0:
                guess.update({name: level for name, level in self.positive.items() if name.startswith(prefix)})
            bits = dutytrim.buffer_bits(value)
            if any(bits[:BITS - 1]):
                guess.pop(prefix + "dac", None)
            for bit in range(BITS - 1):
                if bits[bit]:
                    guess.pop(f"{prefix}s{bit}", None)
                    guess.pop(f"{prefix}m{bit}", None)
        return ringpoints.nodeset_line({name: level for name, level in guess.items() if name not in NAMES})

    def take(self, log):
        """Keep the buffers' inner nodes of a run at code zero."""
        levels = initial_solution(log, "xosc.xbuf")
        missing = [k for k in range(BUFFERS) if not any(name.startswith(f"xosc.xbuf{k}.") for name in levels)]
        if missing:
            raise SimulationError(f"the initial transient solution holds no inner node of buffers {missing}")
        self.positive = levels


# Reads

def whole_period(t, positive, negative, first, last, rising):
    """Mean of positive - negative in mV and of each line in V over the whole period from first to last.

    first and last are crossings of positive - negative in the direction given by rising. The mean of
    the difference comes from pllmeasure.period_mean, read on the inverted pair for a falling start.
    """
    lower, upper = max(first - PERIOD / 10, t[0]), min(last + PERIOD / 10, t[-1])
    if rising:
        mean = period_mean(t, positive, negative, lower, upper)
    else:
        mean = -period_mean(t, negative, positive, lower, upper)
    inside = (t > first) & (t < last)
    times = np.concatenate(([first], t[inside], [last]))
    lines = []
    for trace in (positive, negative):
        values = np.concatenate(([np.interp(first, t, trace)], trace[inside], [np.interp(last, t, trace)]))
        lines.append(float(np.trapezoid(values, times) / (last - first)))
    return 1e3 * mean, lines


def period_read(t, positive, negative, begin, end):
    """Duty in %, mean of positive - negative in mV and line means in V over its first whole period from begin.

    The period runs from the first crossing after begin to the next crossing in the same direction,
    so it needs no period from elsewhere, and it must end by end. It must lie within PERIOD_TOLERANCE
    of the target.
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
    mean, lines = whole_period(t, positive, negative, first, last, rising)
    return 100.0 * high / period, mean, lines


def periods_read(t, positive, negative, begin, end):
    """Duty in %, mean in mV and line means in V over the whole periods between the rising crossings in a window."""
    duty = duty_cycle(t, positive, negative, begin, end)
    rises = crossings(t, positive - negative, 0.0, "rise")
    rises = rises[(rises >= begin) & (rises <= end)]
    mean, lines = whole_period(t, positive, negative, rises[0], rises[-1], True)
    return duty, mean, lines


def read_buffers(data, begin, end, whole):
    """Every buffer's duty, mean, line means and single-ended swing over one whole period or every one in a window."""
    t = data["time"]
    inside = (t >= begin) & (t <= end)
    reading = {"duty": [], "mean": [], "lines": [], "swing": []}
    for k in range(BUFFERS):
        positive, negative = data[f"v(bp{k})"], data[f"v(bn{k})"]
        duty, mean, lines = (periods_read if whole else period_read)(t, positive, negative, begin, end)
        swing = float(np.ptp(positive[inside]) + np.ptp(negative[inside])) / 2
        if not swing >= MIN_SWING:
            raise MeasurementError(f"buffer {k} swings {swing * 1e3:.1f} mV, below {MIN_SWING * 1e3:.0f} mV")
        for key, value in (("duty", duty), ("mean", mean), ("lines", lines), ("swing", swing)):
            reading[key].append(value)
    return {key: np.array(values) for key, values in reading.items()}


def ring_frequency(data, begin, name):
    """The ring's frequency from begin to the end of a run; it must lie within the fit's tolerance."""
    t = data["time"]
    freq = frequency(t, data["v(xosc.op0)"] - data["v(xosc.on0)"], 0.0, begin, t[-1])
    if abs(freq / TARGET - 1) > spacing.FIT_TOLERANCE:
        raise MeasurementError(f"the {name} run ran at {freq / 1e9:.4f} GHz, more than "
                               f"{spacing.FIT_TOLERANCE:.0%} from {TARGET / 1e9:.1f} GHz")
    return freq


# Trim

def read_window(read):
    begin = ring.START_HOLD + ring.EDGE + START_PERIODS * PERIOD
    return begin, begin + read * PERIOD


def code_run(ctx, name, start, nodes, setting, control, values, steps, read):
    """Every buffer's reading with each buffer held at its own value, and the ring's frequency."""
    begin, end = read_window(read)
    first = nodes.positive is None
    if first and any(value < 0 for value in values):
        raise SimulationError("the first code run must hold no negative value")
    data, log = ring_deck(ctx, name, start, setting, control, code_drivers(values, ctx.vddl), nodes.nodeset(values),
                          steps, end + STOP_PERIODS * PERIOD, "Duty of the ten buffers at held codes")
    if first:
        nodes.take(log)
    reading = read_buffers(data, begin, end, read >= 3)
    # Count the ring's frequency from two periods before the read, as the read alone is too short
    return reading, ring_frequency(data, begin - 2 * PERIOD, name)


class Reads:
    """One code run a read, numbered, each checked for the ring's frequency, with every reading kept."""

    def __init__(self, ctx, start, setting, control, steps):
        self.ctx, self.start, self.setting, self.control, self.steps = ctx, start, setting, control, steps
        self.nodes = Nodes(start)
        self.frequencies = []
        self.readings = {}

    def run(self, values, name, read):
        reading, freq = code_run(self.ctx, name, self.start, self.nodes, self.setting, self.control, values,
                                 self.steps, read)
        reading["values"] = list(values)
        self.readings[name] = reading
        print(f"# {name}: " + " ".join(f"{v:+d}:{d:.2f}%:{m:+.2f}mV"
                                       for v, d, m in zip(values, reading["duty"], reading["mean"])), flush=True)
        return reading, freq

    def __call__(self, values):
        reading, freq = self.run(values, f"duty_read{len(self.frequencies)}", READ_PERIODS)
        self.frequencies.append(freq)
        return reading["mean"], reading["duty"]


# Filter check

def detector_lines(vddl, lines):
    """The detector on the buffer outputs, parked and unclocked, its filters preset to the given line means."""
    levels = {"s0": 0, "s1": 0, "s2": 1, "s3": 1, "swap": 0, "clk": 0}
    inputs = " ".join(f"bp{k} bn{k}" for k in range(BUFFERS))
    text = ["* Detector with its filters on the buffer outputs, parked on code 12, clock held low",
            f"xdet vdda vddl vss {inputs} vctrl s0 s1 s2 s3 swap clk dec dutydet",
            "xdecload decbar dec vddl vss sg13g2_inv_1"]
    for port, level in levels.items():
        text.append(f"vdet{port} {port}in 0 {vddl * (1 - level):g}")
        text.append(f"xinvdet{port} {port} {port}in vddl vss sg13g2_inv_1")
    text.append("")
    text.append("* Filters preset to the code run's means")
    for k, (positive, negative) in enumerate(lines):
        text.append(f".ic v(xdet.mean{k}p)={positive:.6f} v(xdet.mean{k}n)={negative:.6f}")
    return "\n".join(text)


def filter_means(data, k, begin, end):
    """Mean of the filter output mean_k p - n in mV over the whole periods of buffer k's output in a window."""
    t = data["time"]
    rises = crossings(t, data[f"v(bp{k})"] - data[f"v(bn{k})"], 0.0, "rise")
    rises = rises[(rises >= begin) & (rises <= end)]
    if rises.size < 2:
        raise MeasurementError(f"buffer {k} has no whole period between {begin * 1e9:.3f} and {end * 1e9:.3f} ns")
    difference = data[f"v(xdet.mean{k}p)"] - data[f"v(xdet.mean{k}n)"]
    inside = (t > rises[0]) & (t < rises[-1])
    times = np.concatenate(([rises[0]], t[inside], [rises[-1]]))
    values = np.concatenate(([np.interp(rises[0], t, difference)], difference[inside],
                             [np.interp(rises[-1], t, difference)]))
    return 1e3 * float(np.trapezoid(values, times) / (rises[-1] - rises[0]))


def filter_check(ctx, reads, name, trip, swap, length):
    """Rerun one code run's codes with the detector's filters preset to its means, and read them after length.

    Returns one row a buffer: the code run's mean, the output's mean over the same period and over the
    last FILTER_WINDOW periods of this run, the filter's mean over its first and last FILTER_WINDOW
    periods, and the decisions on the code run's mean and on the filter's last mean. Also returns vbn.
    """
    reading = reads.readings[name]
    begin, end = read_window(READ_PERIODS)
    stop = begin + length
    vectors = [f"v(xdet.mean{k}{line})" for k in range(BUFFERS) for line in "pn"]
    data, log = ring_deck(ctx, f"filter_{name}", reads.start, reads.setting, reads.control,
                          code_drivers(reading["values"], ctx.vddl), reads.nodes.nodeset(reading["values"]),
                          reads.steps, stop + STOP_PERIODS * PERIOD, "Buffers at held codes with the detector's filters",
                          extra=detector_lines(ctx.vddl, reading["lines"]), vectors=vectors)
    late = stop - FILTER_WINDOW * PERIOD
    first = read_buffers(data, begin, end, False)
    rows = []
    for k in range(BUFFERS):
        t, positive, negative = data["time"], data[f"v(bp{k})"], data[f"v(bn{k})"]
        row = {"buffer": k, "value": reading["values"][k], "bench": float(reading["mean"][k]),
               "start": float(first["mean"][k]), "output": periods_read(t, positive, negative, late, stop)[1],
               "early": filter_means(data, k, begin, begin + FILTER_WINDOW * PERIOD),
               "settled": filter_means(data, k, late, stop)}
        row["bench_dec"] = dutytrim.decision(row["bench"], trip, swap)
        row["filter_dec"] = dutytrim.decision(row["settled"], trip, swap)
        rows.append(row)
    return rows, initial_solution(log, "vbn").get("vbn")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--steps", type=int, default=STEPS_PER_PERIOD, help="time steps a period in the code runs")
    parser.add_argument("--filters", type=float, metavar="NS",
                        help="after the trim, rerun the last step of each swap state and the stored codes with "
                             "the detector's filters preset to the read means, for NS ns")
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
    check, check_freq = reads.run(result["stored"], "duty_check", CHECK_READ_PERIODS)
    costs["check"] = ctx.cpu_seconds - sum(costs.values())

    # Report each phase
    print("# buffer  swap-0 code  swap-1 code  stored  duty at 0 (%)  mean at 0 (mV)  trimmed (%)  "
          "trimmed mean (mV)  swing (mV)", flush=True)
    for k, ((a, b), value) in enumerate(zip(result["codes"], result["stored"])):
        print(f"# {k:6d}  {dutytrim.value_of(a):+11d}  {dutytrim.value_of(b):+11d}  {value:+6d}  "
              f"{result['untrimmed'][k]:13.3f}  {result['untrimmed_means'][k]:+14.2f}  {check['duty'][k]:11.3f}  "
              f"{check['mean'][k]:+17.2f}  {check['swing'][k] * 1e3:10.1f}", flush=True)
    steps = dutytrim.one_code_steps(result["trials"])
    offset_steps = dutytrim.trip_steps(trips, steps)
    print("# one-code steps of the mean (mV), buffers 0 to 9: swap 0 "
          + " ".join(f"{step:.2f}" for step in steps[:BUFFERS]) + "; swap 1 "
          + " ".join(f"{step:.2f}" for step in steps[BUFFERS:]), flush=True)
    worst, trimmed_error = worst_duty_error(check["duty"])
    untrimmed_worst, untrimmed_error = worst_duty_error(result["untrimmed"])
    print(f"# worst after trim: buffer {worst}, {trimmed_error:+.3f}%; at code zero: buffer {untrimmed_worst}, "
          f"{untrimmed_error:+.3f}%; {min(reads.frequencies) / 1e9:.4f} to {max(reads.frequencies) / 1e9:.4f} GHz "
          f"in the reads, {check_freq / 1e9:.4f} GHz in the check", flush=True)
    print("# cpu (s): " + ", ".join(f"{part} {seconds:.1f}" for part, seconds in costs.items()), flush=True)

    figure("trim_err_pct", abs(trimmed_error))
    figure("untrim_err_pct", abs(untrimmed_error))
    figure("trip0_mv", trips[0])
    figure("trip1_mv", trips[1])
    figure("trip_residual_mv", (trips[0] + trips[1]) / 2)
    figure("trip_steps", offset_steps)
    figure("step_min_mv", min(steps))
    figure("step_max_mv", max(steps))
    figure("freq_ghz", check_freq / 1e9)
    figure("vctrl_v", control)
    figure("band_code", int(code, 2))
    figure("code_runs", len(reads.frequencies) + 1)
    figure("cpu_s", ctx.cpu_seconds)

    if options.filters:
        run_filter_checks(ctx, reads, trips, options.filters * 1e-9)


def run_filter_checks(ctx, reads, trips, length):
    """Compare the bench's reads and decisions with the detector's filters settled, outside CI."""
    before = ctx.cpu_seconds
    last = len(reads.frequencies) - 1
    checks = [(f"duty_read{last - BITS + 1}", 0), (f"duty_read{last}", 1), ("duty_check", None)]
    code_bias = initial_solution((ctx.folder / "duty_read0.log").read_text(), "vbn").get("vbn")
    rows = []
    for name, swap in checks:
        found, bias = filter_check(ctx, reads, name, trips[swap or 0], swap or 0, length)
        if bias is None or code_bias is None or abs(bias - code_bias) > BIAS_TOLERANCE:
            raise SimulationError(f"vbn is {bias} V in the filter run of {name} and {code_bias} V in the code "
                                  "runs: the mismatch draws differ")
        print(f"# filters on {name}" + (f", swap {swap}, trip {trips[swap]:+.3f} mV" if swap is not None else "")
              + f", {length * 1e9:.1f} ns, vbn {bias:.6f} V as in the code runs", flush=True)
        print("# buffer  code  bench (mV)  output first (mV)  output last (mV)  filter first (mV)  "
              "filter last (mV)  filter last - bench (mV)  dec bench / filter", flush=True)
        for row in found:
            decisions = f"{row['bench_dec']} / {row['filter_dec']}" if swap is not None else "-"
            print(f"# {row['buffer']:6d}  {row['value']:+4d}  {row['bench']:+10.3f}  {row['start']:+17.3f}  "
                  f"{row['output']:+16.3f}  {row['early']:+17.3f}  {row['settled']:+16.3f}  "
                  f"{row['settled'] - row['bench']:+24.3f}  {decisions}", flush=True)
            rows.append((swap, row))
    decided = [row for swap, row in rows if swap is not None]
    figure("filter_bench_diff_max_mv", max(abs(row["settled"] - row["bench"]) for _, row in rows))
    figure("filter_output_diff_max_mv", max(abs(row["settled"] - row["output"]) for _, row in rows))
    figure("filter_start_diff_max_mv", max(abs(row["start"] - row["bench"]) for _, row in rows))
    figure("output_drift_max_mv", max(abs(row["output"] - row["start"]) for _, row in rows))
    figure("filter_decisions", len(decided))
    figure("filter_decisions_differ", sum(row["bench_dec"] != row["filter_dec"] for row in decided))
    figure("filter_cpu_s", ctx.cpu_seconds - before)


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasurementError, dutytrim.TrimError) as problem:
        print(f"duty bench failed: {problem}", file=sys.stderr)
        sys.exit(1)
