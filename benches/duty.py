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
from pllmeasure import MeasurementError, duty_cycle, frequency, worst_duty_error  # noqa: E402

TARGET = spacing.TARGET
BUFFERS = 10
BITS = 5

# Trim transient
STEPS_PER_PERIOD = 100
START_PERIODS = 4
CODE_SETTLE_PERIODS = 1
SIGN_SETTLE = 3e-9
READ_PERIODS = 3.1

# Code drivers at vddl levels
# Each trim input is pulled to vddl or to ground through a logic output's resistance, and a bit is
# changed by altering the two resistors, so every code edge is an RC edge of about 90 ps.
CODE_OHMS = 2e3
OFF_OHMS = 1e9
CODE_FARADS = 20e-15
CODE_EDGE = 2.2 * CODE_OHMS * CODE_FARADS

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


# Trim deck

def drivers():
    """A bench source with real edges behind a source resistance on every trim input, all at zero."""
    lines = ["* Trim codes, each input pulled low or to vddl like a logic output",
             "vcodehigh codehigh 0 {vddl}"]
    for name in NAMES:
        lines.append(f"ru{name} codehigh {name} {OFF_OHMS:g}")
        lines.append(f"rd{name} {name} 0 {CODE_OHMS:g}")
        lines.append(f"c{name} {name} 0 {CODE_FARADS:g}")
    return "\n".join(lines)


def trim_deck(ctx, start, setting, control, stop, step):
    body = "\n".join([
        ring.supplies(f"{control:.5f}"),
        ring.loads(NAMES),
        ring.codes(setting["range"], setting["band"]),
        drivers(),
        start.nodeset(),
        "",
        "* Start from a running state",
        ring.start_state(False),
        "",
        ".options method=trap",
        f".tran {step:.4g} {stop:.6e} 0 {step:.4g}",
        f".save {' '.join(OUTPUTS + RING_NODES)}"])
    title = f"Duty trim of the ten buffers, setting {spacing.code_name(setting['range'], setting['band'])}, " \
            f"vctrl {control:.4f} V"
    return ctx.deck(title, body, includes=ring.includes(ctx))


class Trim:
    """The trim transient, paused after every code change to read the buffers' duty cycles."""

    def __init__(self, ctx, session, period):
        self.ctx, self.session, self.period = ctx, session, period
        self.bits = [[0] * BITS for _ in range(BUFFERS)]
        self.now = 0.0
        self.reads = []
        self.data = None

    def apply(self, values):
        """Set each buffer's signed trim value; return the time of the change and whether any sign moved."""
        change = self.now
        commands, sign_moved = [], False
        for k, value in enumerate(values):
            bits = dutytrim.buffer_bits(value)
            for bit, (old, new) in enumerate(zip(self.bits[k], bits)):
                if old != new:
                    up, down = (CODE_OHMS, OFF_OHMS) if new else (OFF_OHMS, CODE_OHMS)
                    commands += [f"alter rut{k}{bit} = {up:g}", f"alter rdt{k}{bit} = {down:g}"]
                    sign_moved |= bit == BITS - 1
            self.bits[k] = bits
        if commands:
            self.session.command(*commands)
        return change, sign_moved

    def read(self, values, first=False):
        """Set the values, wait for them to settle and read every buffer's duty cycle over a few periods."""
        if first:
            if any(values):
                raise SimulationError("the trim deck starts at code zero")
            begin = ring.START_HOLD + ring.EDGE + START_PERIODS * self.period
        else:
            change, sign_moved = self.apply(values)
            begin = change + CODE_EDGE + (SIGN_SETTLE if sign_moved else CODE_SETTLE_PERIODS * self.period)
        end = begin + READ_PERIODS * self.period
        self.session.advance(end, retry_stall=True)
        self.data = self.session.table(OUTPUTS + RING_NODES, "trim.txt")
        t = self.data["time"]
        if t[-1] < end:
            raise SimulationError(f"the trim transient stopped at {t[-1] * 1e9:.4f} ns, before {end * 1e9:.4f} ns")
        self.now = float(t[-1])
        duties, swings = [], []
        for k in range(BUFFERS):
            positive, negative = self.data[f"v(bp{k})"], self.data[f"v(bn{k})"]
            duties.append(duty_cycle(t, positive, negative, begin, end))
            inside = (t >= begin) & (t <= end)
            swings.append(float(np.ptp(positive[inside]) + np.ptp(negative[inside])) / 2)
        self.reads.append({"values": list(values), "begin": begin, "end": end})
        return np.array(duties), np.array(swings)


def search(trim, trips):
    """Both swap states' searches on every buffer at once, then the stored codes.

    The two searches of one phase are independent in the logic, so the bench runs the swap-0 search
    to its end before the swap-1 search. The sign bit then moves at most three times, not at every
    step, and each sign change needs a few nanoseconds to settle.
    """
    searches = {swap: [dutytrim.Search(swap) for _ in range(BUFFERS)] for swap in (0, 1)}

    # Read code zero, the first trial of both searches
    duties, swings = trim.read([0] * BUFFERS, first=True)
    untrimmed, untrimmed_swings = duties, swings
    print("# code 0: " + " ".join(f"{d:.2f}" for d in duties), flush=True)
    for swap in (0, 1):
        decide(searches[swap], duties, swings, trips[swap], swap)

    # Run the rest of each search
    for swap in (0, 1):
        while not searches[swap][0].done:
            trials = [s.trial() for s in searches[swap]]
            values = [dutytrim.value_of(code) for code in trials]
            duties, swings = trim.read(values)
            print(f"# swap {swap} trial " + " ".join(f"{v:+d}:{d:.2f}" for v, d in zip(values, duties)), flush=True)
            decide(searches[swap], duties, swings, trips[swap], swap)

    # Store the mean of the two codes and read the result
    codes = [(a.code, b.code) for a, b in zip(searches[0], searches[1])]
    final = [dutytrim.stored(a, b) for a, b in codes]
    duties, swings = trim.read(final)
    return {"codes": codes, "final": final, "untrimmed": untrimmed, "untrimmed_swings": untrimmed_swings,
            "trimmed": duties, "swings": swings}


def decide(searches, duties, swings, trip_mv, swap):
    """One decision a buffer: the trip point becomes a duty offset through the buffer's own swing."""
    for run, duty, swing in zip(searches, duties, swings):
        trip = trip_mv / mv_per_pct(swing)
        run.decide(dutytrim.decision(duty - 50.0, trip, swap))


def mv_per_pct(swing):
    """Detector input in mV for 1% of duty: the filtered difference is 2 x swing x (D - 0.5)."""
    if not np.isfinite(swing) or swing < 0.05:
        raise MeasurementError(f"buffer swing {swing * 1e3:.1f} mV is too small to relate the trip point to duty")
    return 2 * swing * 1e3 / 100


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--steps", type=int, default=STEPS_PER_PERIOD, help="time steps a period")
    options = parser.parse_args()
    ctx = Context()
    seed = ctx.seed or "none"
    print(f"# duty bench, corner {ctx.corner}, {ctx.temp:g} C, vdda {ctx.vdd:g} V, mismatch seed {seed}", flush=True)

    # Measure the detector's trip points of this sample
    trips = trip_points(ctx)

    # Find the setting and vctrl for 3.2 GHz
    start = ringpoints.start_point(ctx, ring.seed(ctx))
    setting, control = spacing.fit(ctx, start)
    code = spacing.code_name(setting["range"], setting["band"])
    print(f"# setting {code}, vctrl {control:.4f} V (vcm {control - ctx.vdd / 2:+.4f} V)", flush=True)

    # Run the searches in one transient
    period = 1 / TARGET
    step = period / options.steps
    windows = 2 + 2 * (BITS - 1)
    stop = START_PERIODS * period + windows * (SIGN_SETTLE + 2 * CODE_EDGE + (READ_PERIODS + 1) * period)
    session = ctx.session("duty_trim", trim_deck(ctx, start, setting, control, stop, step), minutes=20)
    try:
        session.command(*start.lines(write=False))
        trim = Trim(ctx, session, period)
        result = search(trim, trips)
    finally:
        session.close()

    # Check the ring ran at the target
    t = trim.data["time"]
    freq = frequency(t, trim.data["v(xosc.op0)"] - trim.data["v(xosc.on0)"], 0.0, trim.reads[0]["begin"], t[-1])
    if abs(freq / TARGET - 1) > spacing.FIT_TOLERANCE:
        raise MeasurementError(f"the trim deck ran at {freq / 1e9:.4f} GHz, more than "
                               f"{spacing.FIT_TOLERANCE:.0%} from {TARGET / 1e9:.1f} GHz")

    # Report each phase
    print("# buffer  swap-0 code  swap-1 code  stored  duty at 0 (%)  trimmed (%)  swing (mV)", flush=True)
    for k in range(BUFFERS):
        a, b = result["codes"][k]
        print(f"# {k:6d}  {dutytrim.value_of(a):+11d}  {dutytrim.value_of(b):+11d}  {result['final'][k]:+6d}  "
              f"{result['untrimmed'][k]:13.3f}  {result['trimmed'][k]:11.3f}  {result['swings'][k] * 1e3:10.1f}",
              flush=True)
    worst, trimmed = worst_duty_error(result["trimmed"])
    untrimmed_worst, untrimmed = worst_duty_error(result["untrimmed"])
    print(f"# worst after trim: buffer {worst}, {trimmed:+.3f}%; at code zero: buffer {untrimmed_worst}, "
          f"{untrimmed:+.3f}%; {freq / 1e9:.4f} GHz", flush=True)
    residual = (trips[0] + trips[1]) / 2

    figure("trim_err_pct", abs(trimmed))
    figure("untrim_err_pct", abs(untrimmed))
    figure("trip0_mv", trips[0])
    figure("trip1_mv", trips[1])
    figure("trip_residual_pct", residual / mv_per_pct(float(np.mean(result["swings"]))))
    figure("freq_ghz", freq / 1e9)
    figure("vctrl_v", control)
    figure("band_code", int(code, 2))
    figure("stalled_resumes", session.stalls)
    figure("cpu_s", ctx.cpu_seconds)


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasurementError, dutytrim.TrimError) as problem:
        print(f"duty bench failed: {problem}", file=sys.stderr)
        sys.exit(1)
