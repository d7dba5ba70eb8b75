"""Duty detector bench"""
import argparse
import sys

import numpy as np

from spicerun import Context, SimulationError, figure, read_table
from pllmeasure import MeasurementError, crossings, duty_cycle, sampled_ripple

FREQUENCY = 2.4e9
PERIOD = 1 / FREQUENCY
CYCLE = 10e-9
EDGE = 30e-12
SOURCE_OHMS = 375.0
SWING = 0.3
MV_PER_PCT = 6.0
DUTIES = {0: 0.48, 1: 0.52, 2: 0.50}
LOW_EDGE, HIGH_EDGE = 0.38, 0.62
STEP_CLOCKED = PERIOD / 10
STEP_RIPPLE = PERIOD / 20
GAIN_PERIODS = 12
RIPPLE_PERIODS = 2
RIPPLE_STOP = 28e-9
RIPPLE_FROM = 10e-9
SELECT_WINDOW = 120e-9


def pwl(points):
    return "pwl(" + " ".join(f"{t:.4g} {v:.6g}" for t, v in points) + ")"


def steps(changes, start=0.0):
    """PWL with 100 ps transitions from a list of (time, value); a change at 0 sets the start."""
    start = next((value for time, value in changes if time == 0), start)
    changes = [(time, value) for time, value in changes if time > 0]
    points = [(0, start)]
    for time, value in changes:
        points += [(time, points[-1][1]), (time + 100e-12, value)]
    return pwl(points)


def logic_input(port, changes, vddl):
    """Drive a 0/1 code through a kit inverter, as the logic does."""
    levels = [(t, vddl * (1 - v)) for t, v in changes]
    return (f"v{port} {port}bar 0 {steps(levels, vddl)}\n"
            f"xinv{port} {port} {port}bar vddl 0 sg13g2_inv_1\n")


def code_changes(schedule):
    """Per-bit (time, value) lists from a list of (time, code)."""
    bits = {f"s{bit}": [] for bit in range(4)}
    for time, code in schedule:
        for bit in range(4):
            bits[f"s{bit}"].append((time, (code >> bit) & 1))
    return bits


def common(ctx):
    """Supplies, reference clock and the detector with its dec load."""
    vdd, vddl = ctx.vdd, ctx.vddl
    return f"""
.options method=trap
vdda vdda 0 {vdd}
vddl vddl 0 {vddl}

* Reference clock through two kit inverters with a wire between them
* A kit buffer here, with its bare internal node, stopped runs with too small a time step.
vclock clocksource 0 pulse(0 {vddl} 5n 100p 100p 4.9n {CYCLE})
rclock clocksource clockinput 100
xinvclock1 clockmiddle clockinput vddl 0 sg13g2_inv_2
cclockmiddle clockmiddle 0 5f
xinvclock2 clk clockmiddle vddl 0 sg13g2_inv_2

* Detector with the logic's input as load
xdet vdda vddl 0 i0p i0n i1p i1n i2p i2n i3p i3n i4p i4n i5p i5n i6p i6n i7p i7n i8p i8n i9p i9n
+ vctrl s0 s1 s2 s3 swap clk dec dutydet
xload decbar dec vddl 0 sg13g2_inv_1
cdec dec 0 5f
"""


def cml_input(index, duty, vdd, windows, offset=None):
    """Differential CML clock of a given duty inside the windows, held at its mean outside."""
    high, low = vdd, vdd - SWING
    mean = SWING * (duty - 0.5)
    text, square, running = "", [], []
    for number, (begin, end) in enumerate(windows):
        delay = begin + index * PERIOD / 10
        cycles = int((end - begin) / PERIOD)
        stop = delay + cycles * PERIOD
        width = duty * PERIOD - EDGE
        node = f"square{index}_{number}"
        text += f"vsq{index}_{number} {node} 0 pulse(0 1 {delay:.6g} {EDGE} {EDGE} {width:.6g} {PERIOD:.6g} {cycles})\n"
        square.append(f"v({node})")
        # Switch from the mean in the middle of a high phase, so the filters get no start kick
        running.append(f"(time > {delay + duty * PERIOD / 2:.6g} && time < {stop - (1 - duty) * PERIOD / 2:.6g})")
    wave = f"({' || '.join(running)} ? {SWING} * ({' + '.join(square)}) - {SWING / 2} : {mean})" if windows else f"{mean}"
    shift = f" + 0.5 * v({offset})" if offset else ""
    text += f"""bsrc{index}p source{index}p 0 v = {low + SWING / 2} + {wave}{shift}
bsrc{index}n source{index}n 0 v = {high - SWING / 2} - {wave}{shift.replace('+', '-')}
r{index}p source{index}p i{index}p {SOURCE_OHMS}
r{index}n source{index}n i{index}n {SOURCE_OHMS}
c{index}p i{index}p 0 40f
c{index}n i{index}n 0 40f
"""
    return text


def static_inputs(ctx, indices):
    text = f"vstaticp staticp 0 {ctx.vdd}\nvstaticn staticn 0 {ctx.vdd - SWING}\n"
    for k in indices:
        text += (f"r{k}p staticp i{k}p {SOURCE_OHMS}\nr{k}n staticn i{k}n {SOURCE_OHMS}\n"
                 f"c{k}p i{k}p 0 40f\nc{k}n i{k}n 0 40f\n")
    return text


def search_deck(ctx, count=8, repeats=6, cycles=3, ratio=0.65):
    """Search the trip point of input 2, held at the mean of a 50% clock, in each swap state.

    The offset takes count steps from 12 mV down, each ratio of the one before, then repeats more
    at the smallest, with cycles decisions between steps.
    """
    ns = 1e-9
    start = 20 * ns
    # Search like the logic: step, wait for the filters, step again
    search = [12.0 * ratio ** k for k in range(count)]
    search += [search[-1]] * repeats
    states, rate, reset = [], [(0, 0.0)], [(0, 0.0)]
    time = start
    for swap in (0, 1):
        if swap:
            # Start the second search from zero offset, as the logic starts each search afresh
            reset += [(time + 4 * ns, 0.0), (time + 4.1 * ns, 1.0), (time + 20 * ns, 1.0), (time + 20.1 * ns, 0.0)]
            time += 3 * CYCLE
        begin = time
        updates = []
        for step in search:
            time += cycles * CYCLE
            # Step 5 ns after the clock edge, as a decision near the trip point can take a few ns
            update = time - CYCLE + 10 * ns
            rate += [(update, 0.0), (update + 0.05 * ns, step), (update + 1 * ns, step), (update + 1.05 * ns, 0.0)]
            updates.append(update + 1.5 * ns)
        states.append({"swap": swap, "begin": begin, "end": time, "updates": updates[-5:]})
    swap_time = states[0]["end"]
    stop = states[1]["end"]

    body = common(ctx)
    body += cml_input(2, DUTIES[2], ctx.vdd, [], offset="offset")
    body += static_inputs(ctx, [0, 1] + list(range(3, 10)))
    body += f"vctrlsource vctrlsource 0 {ctx.vdd / 2}\nrctrl vctrlsource vctrl 1k\ncctrl vctrl 0 4p\n"
    for port, changes in code_changes([(0, 2)]).items():
        body += logic_input(port, changes, ctx.vddl)
    body += logic_input("swap", [(swap_time, 1)], ctx.vddl)
    body += f"""
* Offset search: a 1 ns pulse of rate moves the offset one step against dec, and reset clears it
vrate rate 0 {pwl(rate)}
vdirection direction 0 {steps([(swap_time, -1.0)], 1.0)}
vreset reset 0 {pwl(reset)}
boffset 0 offset i = 1e-3 * v(rate) * v(direction) * (v(dec) > {ctx.vddl / 2} ? -1 : 1) - v(offset) * v(reset)
coffset offset 0 1n
roffset offset 0 1e12

.control
set wr_singlescale
set wr_vecnames
tran 20p {stop:.6g} 0 100p
wrdata search.txt v(dec) v(offset)
.endc
"""
    return ctx.deck("Duty detector trip points", body), states


def steps_deck(ctx):
    """Read inputs 0 and 1, clocked at 48% and 52%, in both swap states.

    Input 0 starts settled and waits one decision. After a swap the input waits two decisions, and
    the newly selected input 1 waits eight, so that the compare nodes have settled for the gain read.
    """
    ns = 1e-9
    checks, codes, swaps = [], [], []
    time = 0.0
    for code, swap, wait in ((0, 0, 1), (0, 1, 2), (1, 1, 8), (1, 0, 2)):
        codes.append((time, code))
        swaps.append((time, swap))
        checks.append({"swap": swap, "code": code, "begin": time,
                       "samples": [time + (wait + k) * CYCLE + 4 * ns for k in range(2)],
                       "duty": (time + max(wait - 1, 0.2) * CYCLE, time + (wait + 1) * CYCLE)})
        time += (wait + 2) * CYCLE
    stop = time
    body = common(ctx)
    body += cml_input(0, DUTIES[0], ctx.vdd, [(0, checks[2]["begin"])])
    body += cml_input(1, DUTIES[1], ctx.vdd, [(checks[2]["begin"], stop)])
    body += static_inputs(ctx, range(2, 10))
    body += f"vctrlsource vctrlsource 0 {ctx.vdd / 2}\nrctrl vctrlsource vctrl 1k\ncctrl vctrl 0 4p\n"
    for port, changes in code_changes(codes).items():
        body += logic_input(port, changes, ctx.vddl)
    body += logic_input("swap", swaps, ctx.vddl)
    body += f"""
.control
set wr_singlescale
set wr_vecnames
tran 5p {stop:.6g} 0 {STEP_CLOCKED:.3g}
wrdata steps.txt v(dec) v(i0p) v(i0n) v(i1p) v(i1n) v(xdet.comparep) v(xdet.comparen) i(vdda)
.endc
"""
    return ctx.deck("Duty detector duty steps", body), checks


def window_deck(ctx, level, name):
    """Hold vctrl at one level, read code 10, then code 11."""
    ns = 1e-9
    codes = [(0, 10), (40 * ns, 11)]
    samples = [(10, [25 * ns + k * CYCLE + 8 * ns for k in range(2)]),
               (11, [85 * ns + k * CYCLE + 8 * ns for k in range(2)])]
    stop = 110 * ns
    body = common(ctx)
    body += static_inputs(ctx, range(10))
    body += f"vctrlsource vctrlsource 0 {level}\nrctrl vctrlsource vctrl 1k\ncctrl vctrl 0 4p\n"
    for port, changes in code_changes(codes).items():
        body += logic_input(port, changes, ctx.vddl)
    body += logic_input("swap", [], ctx.vddl)
    body += f"""
.control
set wr_singlescale
set wr_vecnames
tran 20p {stop:.6g} 0 100p
wrdata {name}.txt v(dec) v(vctrl) i(vdda)
.endc
"""
    return ctx.deck(f"Duty detector window inputs at {level} V", body), samples


def ripple_deck(ctx):
    """Input 0 clocked at 50% from its settled mean, read through code 0 over three decisions."""
    body = common(ctx)
    body += cml_input(0, 0.5, ctx.vdd, [(0, RIPPLE_STOP)])
    body += static_inputs(ctx, range(1, 10))
    body += f"vctrlsource vctrlsource 0 {ctx.vdd / 2}\nrctrl vctrlsource vctrl 1k\ncctrl vctrl 0 4p\n"
    for port, changes in code_changes([(0, 0)]).items():
        body += logic_input(port, changes, ctx.vddl)
    body += logic_input("swap", [], ctx.vddl)
    body += f"""
.control
set wr_singlescale
set wr_vecnames
tran 5p {RIPPLE_STOP:.6g} 0 {STEP_RIPPLE:.3g}
wrdata ripple.txt v(xdet.comparep) v(xdet.comparen) v(xdet.clockhigh)
.endc
"""
    return ctx.deck("Duty detector ripple at the sampling instants", body)


def kick_deck(ctx):
    """Park on code 12, select code 10 with vctrl on a loop filter, and watch its current."""
    ns = 1e-9
    stop = SELECT_WINDOW + 250 * ns
    body = common(ctx)
    body += static_inputs(ctx, range(10))
    body += f"""
* Loop filter with its pump idle, biased at the window centre through 1 GOhm
vcentre centre 0 {ctx.vdd / 2}
rcentre centre filter 1g
rfilter filter zero 3.3k
cfilter1 zero 0 90p
cfilter2 filter 0 4p
vmeter filter vctrl 0
"""
    for port, changes in code_changes([(0, 0), (10 * ns, 12), (SELECT_WINDOW, 10)]).items():
        body += logic_input(port, changes, ctx.vddl)
    body += logic_input("swap", [], ctx.vddl)
    body += f"""
.control
set wr_singlescale
set wr_vecnames
tran 20p {stop:.6g} 0 100p
wrdata kick.txt v(vctrl) i(vmeter)
.endc
"""
    return ctx.deck("Duty detector charge into vctrl", body)


def table(path):
    """A wrdata table with the repeated time points at breakpoints removed."""
    wave = read_table(path, ordered=False)
    keep = np.concatenate(([True], np.diff(wave["time"]) > 0))
    if np.any(np.diff(wave["time"]) < 0):
        raise SimulationError(f"{path} runs backwards in time")
    return {name: column[keep] for name, column in wave.items()}


def level_at(time, value, when):
    return float(np.interp(when, time, value))


def trip_points(ctx, count=8, repeats=6):
    """The trip point of each swap state in mV of line p - n, from the search deck."""
    deck, states = search_deck(ctx, count=count, repeats=repeats)
    (ctx.folder / "search.txt").unlink(missing_ok=True)
    ctx.run("dutydet_search", deck)
    wave = table(ctx.folder / "search.txt")
    trips = []
    for state in states:
        offsets = 1000 * np.interp(state["updates"], wave["time"], wave["v(offset)"])
        moves = np.diff(offsets)
        if not (np.any(moves > 0) and np.any(moves < 0)):
            raise SimulationError(f"offset search did not settle in swap state {state['swap']} "
                                  f"(offsets {np.round(offsets, 3).tolist()} mV)")
        trips.append(float(np.mean(offsets)))
        print(f"swap {state['swap']}: trip {trips[-1]:+.3f} mV from {np.round(offsets, 3).tolist()}",
              file=sys.stderr)
    return trips


def duty_steps(ctx):
    """Whether dec gives the sign of the 48% and 52% inputs in both swap states, the vdda current and the gain."""
    vddl = ctx.vddl
    deck, checks = steps_deck(ctx)
    (ctx.folder / "steps.txt").unlink(missing_ok=True)
    ctx.run("dutydet_steps", deck)
    wave = table(ctx.folder / "steps.txt")
    time = wave["time"]
    decisions_ok = True
    for check in checks:
        index = check["code"]
        sampled = [level_at(time, wave["v(dec)"], t) for t in check["samples"]]
        duty = duty_cycle(time, wave[f"v(i{index}p)"], wave[f"v(i{index}n)"], *check["duty"]) / 100
        want = (duty > 0.5) != bool(check["swap"])
        got = [level > vddl / 2 for level in sampled]
        if any(abs(level - vddl / 2) < 0.3 * vddl for level in sampled):
            raise SimulationError(f"dec is not a logic level at code {index}: {sampled}")
        ok = all(value == want for value in got)
        decisions_ok &= ok
        print(f"code {index} swap {check['swap']}: duty {100 * duty:.2f}%, dec {[int(v) for v in got]}, "
              f"{'ok' if ok else 'WRONG'}", file=sys.stderr)
    settled = time > 2 * CYCLE
    current = -np.trapezoid(wave["i(vdda)"][settled], time[settled]) / (time[settled][-1] - time[settled][0])

    # Read the gain at the compare nodes from the settled 48% and 52% inputs in swap states 0 and 1
    compared = wave["v(xdet.comparep)"] - wave["v(xdet.comparen)"]
    levels, duties = [], []
    for check in (checks[0], checks[2]):
        end = check["samples"][0]
        inside = (time > end - GAIN_PERIODS * PERIOD) & (time < end)
        times = np.concatenate(([end - GAIN_PERIODS * PERIOD], time[inside], [end]))
        values = np.interp(times, time, compared)
        sign = -1 if check["swap"] else 1
        levels.append(sign * float(np.trapezoid(values, times)) / (GAIN_PERIODS * PERIOD))
        index = check["code"]
        duties.append(duty_cycle(time, wave[f"v(i{index}p)"], wave[f"v(i{index}n)"], *check["duty"]))
        print(f"code {index}: duty {duties[-1]:.3f}%, compare nodes {1000 * levels[-1]:+.3f} mV", file=sys.stderr)
    gain = 1000 * (levels[1] - levels[0]) / (duties[1] - duties[0])
    print(f"gain at the compare nodes {gain:.3f} mV per % of duty", file=sys.stderr)
    if not gain > 0:
        raise SimulationError(f"the compare nodes do not follow the duty (gain {gain:.3f} mV per %)")
    return decisions_ok, current, gain


def window(ctx):
    """Whether codes 10 and 11 read vctrl right 0.35 V below, at and above the window centre."""
    vddl = ctx.vddl
    window_ok = True
    low_edge, high_edge = LOW_EDGE * ctx.vdd, HIGH_EDGE * ctx.vdd
    for number, level in enumerate(ctx.vdd / 2 + np.array([-0.35, 0.0, 0.35])):
        name = f"dutydet_window{number}"
        deck, samples = window_deck(ctx, round(level, 4), name)
        (ctx.folder / f"{name}.txt").unlink(missing_ok=True)
        ctx.run(name, deck)
        wave = table(ctx.folder / f"{name}.txt")
        for code, times in samples:
            edge = low_edge if code == 10 else high_edge
            want = level > edge
            sampled = [level_at(wave["time"], wave["v(dec)"], t) for t in times]
            if any(abs(value - vddl / 2) < 0.3 * vddl for value in sampled):
                raise SimulationError(f"dec is not a logic level at code {code}: {sampled}")
            ok = all((value > vddl / 2) == want for value in sampled)
            window_ok &= ok
            print(f"vctrl {level:.2f} V code {code}: dec {[int(v > vddl / 2) for v in sampled]}, "
                  f"{'ok' if ok else 'WRONG'}", file=sys.stderr)
    return window_ok


def ripple(ctx, gain):
    """Ripple of the compare nodes at the latch's sampling instants, in % of duty."""
    (ctx.folder / "ripple.txt").unlink(missing_ok=True)
    ctx.run("dutydet_ripple", ripple_deck(ctx))
    wave = table(ctx.folder / "ripple.txt")
    if wave["time"][-1] < RIPPLE_STOP - 1e-12:
        raise SimulationError("the ripple run ended early")
    clock = wave["v(xdet.clockhigh)"]
    instants = crossings(wave["time"], clock, ctx.vdd / 2, "rise")
    instants = instants[instants > RIPPLE_FROM]
    if instants.size < 2:
        raise SimulationError(f"{instants.size} latch clock edges after {RIPPLE_FROM * 1e9:.0f} ns, 2 needed")
    compared = wave["v(xdet.comparep)"] - wave["v(xdet.comparen)"]
    peak, at_instants = sampled_ripple(wave["time"], compared, instants, PERIOD, RIPPLE_PERIODS)
    print(f"ripple at the compare nodes over {RIPPLE_PERIODS} ring periods before each of {instants.size} "
          f"sampling instants: peak {1e6 * peak:.2f} uV, at the instants {1e6 * at_instants:.2f} uV", file=sys.stderr)
    return 1000 * peak / gain


def vctrl_charge(ctx):
    """Charge and peak current between vctrl and the block after code 10 follows the parking code."""
    (ctx.folder / "kick.txt").unlink(missing_ok=True)
    ctx.run("dutydet_kick", kick_deck(ctx))
    wave = table(ctx.folder / "kick.txt")
    if wave["time"][-1] < SELECT_WINDOW + 240e-9:
        raise SimulationError("the vctrl run ended early")
    after = wave["time"] >= SELECT_WINDOW
    into_vctrl = wave["i(vmeter)"][after]
    charge = 1e15 * float(np.trapezoid(into_vctrl, wave["time"][after]))
    peak = 1e9 * float(np.max(np.abs(into_vctrl)))
    print(f"vctrl gives {charge:+.1f} fC to the detector in 250 ns after code 10 is selected, "
          f"peak {peak:.0f} nA", file=sys.stderr)
    return charge, peak


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--search", action="store_true", help="run the trip-point search alone")
    parser.add_argument("--repeats", type=int, default=6, help="search steps at the smallest step")
    args = parser.parse_args()
    ctx = Context()

    # Search the trip points
    print("trip points", file=sys.stderr, flush=True)
    direct, swapped = trip_points(ctx, repeats=args.repeats)
    raw = max(abs(direct), abs(swapped))
    residual = (direct + swapped) / 2
    figure("trip_direct_mv", direct)
    figure("trip_swapped_mv", swapped)
    figure("raw_offset_mv", raw)
    figure("residual_offset_pct", abs(residual) / MV_PER_PCT)
    if args.search:
        figure("cpu_s", ctx.cpu_seconds)
        return

    # Read the duty steps
    print("duty steps", file=sys.stderr, flush=True)
    decisions_ok, current, gain = duty_steps(ctx)

    # Read the ripple at the sampling instants
    print("ripple", file=sys.stderr, flush=True)
    ripple_pct = ripple(ctx, gain)

    # Read the window inputs
    print("window inputs", file=sys.stderr, flush=True)
    window_ok = window(ctx)

    # Measure the charge taken from vctrl
    print("charge into vctrl", file=sys.stderr, flush=True)
    charge, peak = vctrl_charge(ctx)

    figure("dec_ok", 1.0 if decisions_ok else 0.0)
    figure("gain_mv_per_pct", gain)
    figure("ripple_pct", ripple_pct)
    figure("window_ok", 1.0 if window_ok else 0.0)
    figure("vctrl_charge_fc", abs(charge))
    figure("vctrl_peak_na", peak)
    figure("vdda_current_ma", 1000 * current)
    figure("cpu_s", ctx.cpu_seconds)


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasurementError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
