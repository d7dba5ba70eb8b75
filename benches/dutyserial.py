"""Serial duty trim through the transistor detector"""
import argparse
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
for folder in (ROOT / "benches", ROOT):
    if str(folder) not in sys.path:
        sys.path.insert(0, str(folder))

import dutydet  # noqa: E402
import dutytrim  # noqa: E402
import ring  # noqa: E402
from spicerun import Context, SimulationError, figure  # noqa: E402
from pllmeasure import MeasurementError, duty_cycle, period_mean  # noqa: E402

FREQUENCY = 3.2e9
PERIOD = 1 / FREQUENCY
STEPS_PER_PERIOD = 50
CYCLE = dutydet.CYCLE
BITS = dutytrim.BITS

# Ring stand-in: op0 and on0 of the free-running bench at tt (extracted ring, b3 = 0, band 2, vctrl at vcm,
# 3.119 GHz) swing between 2.187 and 2.452 V, and op0 - on0 rises from 10% to 90% in 93.5 ps
RING_LOW = 2.187
RING_HIGH = 2.452
RING_EDGE = 93.5e-12 / 0.8

# Logic timing of rtl/duty_trim.sv in reference cycles: the code reaches the buffer one edge after the
# start edge, a decision is sampled at the detector 18 edges after its code change, and each decision takes 21
SETTLE = 16
PIPE = 3
DECIDE = SETTLE + 1 + PIPE
STEP_CYCLES = DECIDE + 1
DECISIONS = 2 * BITS
STORE_EDGE = 1 + DECISIONS * STEP_CYCLES
RESET_END = 12e-9
START_EDGE = 4
READ_BEFORE = (40e-9, 5e-9)
STORED_READ = (10e-9, 30e-9)

SERIAL_VECTORS = ["v(i0p)", "v(i0n)", "v(dec)", "v(clk)", "v(swap)", "v(s0)", "v(s1)", "v(s2)", "v(s3)",
                  "v(t0)", "v(t1)", "v(t2)", "v(t3)", "v(t4)", "v(busy)", "v(finished)",
                  "v(xdet.mean0p)", "v(xdet.mean0n)"]
SWEEP_VECTORS = ["v(i0p)", "v(i0n)", "v(t0)", "v(t1)", "v(t2)", "v(t3)", "v(t4)", "v(xdet.mean0p)", "v(xdet.mean0n)"]

# Code sweep of the parallel search: zero and up from the start, then -1 and down
# The one sign change gets a longer settle, because in a first sweep the duty was still moving by 0.1%
# 6 ns after a sign change to magnitude zero.
SWEEP_START = 20e-9
SWEEP_HOLD = 6e-9
SWEEP_SETTLE = 3e-9
SIGN_HOLD = 16e-9
SIGN_SETTLE = 10e-9
SWEEP_CODES = list(range(dutytrim.TOP)) + list(range(-1, -dutytrim.TOP, -1))

# Detector divider nodes whose mismatch must match between the trip deck and the trim decks
DRAW_NODES = ["v(xdet.edgelow)", "v(xdet.edgemiddle)", "v(xdet.edgehigh)"]
DRAW_TOLERANCE = 1e-9

SOURCES = ["benches/duty_trim_cosim.sv", "rtl/duty_trim.sv", "rtl/registers.sv", "rtl/sync_bit.sv",
           "rtl/reset_sync.sv"]
VVP = "duty_trim_cosim.vvp"
INVERTED = ["s0d", "s1d", "s2d", "s3d", "swapd", "k0", "k1", "k2", "k3", "k4"]
LEVEL = 0.2

# Find the operating point by a 1 us transient at 1 ns steps alone. With the kit's mismatch, the
# operating point of the detector with a buffer on input 0 ended in NaN at every node through gmin
# and source stepping, and so did the nominal deck for a 6 mV change of vbn.
OPERATING_POINT = "optran 0 0 0 1n 1u 0"


def progress(text):
    print(text, file=sys.stderr, flush=True)


def pwl(points):
    return "pwl(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in points) + ")"


def edge_time(k):
    """Rising edge k of the bench clock, before the two inverters of the detector's clock path."""
    return 5e-9 + k * CYCLE


def schedule():
    """Code changes, decision samples and the store of phase 0 as the logic runs them."""
    start = START_EDGE
    changes = [edge_time(start + 1 + STEP_CYCLES * i) for i in range(DECISIONS)]
    samples = [edge_time(start + 1 + SETTLE + 2 + STEP_CYCLES * i) for i in range(DECISIONS)]
    store = edge_time(start + STORE_EDGE)
    return {"changes": changes, "samples": samples, "store": store, "stop": store + STORED_READ[1] + 2e-9}


# Deck parts

def ring_source():
    """The ring stand-in: an ideal differential trapezoid at 3.2 GHz, exactly 50% duty."""
    width = PERIOD / 2 - RING_EDGE
    shape = f"{RING_EDGE:.6e} {RING_EDGE:.6e} {width:.6e} {PERIOD:.6e}"
    return "\n".join([
        "* Ring stand-in with the ring's swing and edge rate",
        f"vringp ringp 0 pulse({RING_LOW} {RING_HIGH} 0 {shape})",
        f"vringn ringn 0 pulse({RING_HIGH} {RING_LOW} 0 {shape})"])


def bias(ctx):
    """vbn of the replica's own operating point at this corner and seed."""
    found = re.search(r"v\(vbn\)=([-+0-9.eE]+)", ring.seed(ctx))
    if not found:
        raise SimulationError("the replica's operating point gave no vbn")
    return float(found.group(1))


def buffer_lines(ctx):
    # Hold vbn at the replica's own operating point of this seed. With the replica in the deck, the
    # deck's operating point failed through gmin and source stepping even without mismatch.
    return "\n".join([
        "* Buffer 0 with its selector load, driving detector input 0",
        "xbuf vdda 0 ringp ringn i0p i0n vbn t0 t1 t2 t3 t4 buf",
        "xsel vdda 0 i0p i0n selector",
        "",
        "* Bias from the replica's operating point",
        f"vvbn vbn 0 {bias(ctx):.6f}"])


def drivers():
    """Kit inverters as the logic's output stages for select, swap and the trim code."""
    lines = ["* Logic outputs: select, swap and buffer 0's trim code, each through a kit inverter"]
    lines += [f"xinvs{bit} s{bit} s{bit}bar vddl 0 sg13g2_inv_1" for bit in range(4)]
    lines.append("xinvswap swap swapbar vddl 0 sg13g2_inv_1")
    lines += [f"xinvt{bit} t{bit} t{bit}bar vddl 0 sg13g2_inv_1" for bit in range(BITS)]
    return "\n".join(lines)


def common_parts(ctx):
    """Every part that both trim decks share, in the same order, so that both draw the same mismatch.

    The detector's lines come first and in the trip deck's order: ngspice draws each instance's
    mismatch in netlist order, so the detector here gets the same draw as in the trip deck.
    """
    return "\n".join([
        dutydet.common(ctx),
        dutydet.static_inputs(ctx, range(1, 10)),
        f"vctrlsource vctrlsource 0 {ctx.vdd / 2}\nrctrl vctrlsource vctrl 1k\ncctrl vctrl 0 4p",
        ring_source(),
        buffer_lines(ctx),
        drivers()])


def logic_lines(ctx, times):
    """rtl/duty_trim.sv with its synchronisers and register block through d_cosim, driving the inverters."""
    vddl = ctx.vddl
    start = edge_time(START_EDGE)
    return "\n".join([
        "* Reset and start of the trim",
        f"vreset reset 0 {pwl([(0, vddl), (RESET_END, vddl), (RESET_END + 0.1e-9, 0)])}",
        f"vstart start 0 {pwl([(0, 0), (start - 5e-9, 0), (start - 4.9e-9, vddl), (start + 5e-9, vddl), (start + 5.1e-9, 0)])}",
        "",
        "* Logic: the comparator clock is its reference",
        "aclock [start reset dec clk] [startd resetd decd referenced] tologic",
        f".model tologic adc_bridge in_low={vddl / 2:.4f} in_high={vddl / 2:.4f} rise_delay=1p fall_delay=1p",
        "atrim [startd resetd decd referenced] [finishedd busyd phase3 phase2 phase1 phase0 "
        "k4 k3 k2 k1 k0 swapd s3d s2d s1d s0d] trim_core",
        f'.model trim_core d_cosim simulation="ivlng" sim_args=["{VVP}"]',
        "",
        "* Outputs to the kit inverters, and the state for the record",
        *(f"ainvert{name} {name} {name}n invert" for name in INVERTED),
        ".model invert d_inverter rise_delay=1p fall_delay=1p",
        f"aanalog [{' '.join(name + 'n' for name in INVERTED)} busyd finishedd] "
        "[s0bar s1bar s2bar s3bar swapbar t0bar t1bar t2bar t3bar t4bar busy finished] toanalog",
        f".model toanalog dac_bridge out_low=0 out_high={vddl} out_undef={vddl / 2} t_rise=100p t_fall=100p",
        "",
        ".options method=trap",
        ".control",
        OPERATING_POINT,
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=9",
        f"tran {times['step']:.4g} {times['stop']:.6e} 0 {times['step']:.4g}",
        f"wrdata serial.txt {' '.join(SERIAL_VECTORS)}",
        ".endc",
        f".save {' '.join(SERIAL_VECTORS)}"])


def sweep_windows():
    """Each sweep code's start, read window and end."""
    windows, time = [], SWEEP_START
    for index, value in enumerate(SWEEP_CODES):
        signed = index > 0 and (value < 0) != (SWEEP_CODES[index - 1] < 0)
        hold, settle = (SIGN_HOLD, SIGN_SETTLE) if signed else (SWEEP_HOLD, SWEEP_SETTLE)
        windows.append({"value": value, "start": time, "begin": time + settle, "end": time + hold})
        time += hold
    return windows


def sweep_lines(ctx, times):
    """Each trial code in turn from bench sources, select 0 and swap 0, for the parallel search."""
    vddl = ctx.vddl
    lines = ["* Select 0, swap 0", *(f"vs{bit}bar s{bit}bar 0 {vddl}" for bit in range(4)), f"vswapbar swapbar 0 {vddl}",
             "", "* Trim codes, one every hold"]
    windows = sweep_windows()
    for bit in range(BITS):
        level = vddl * (1 - dutytrim.buffer_bits(windows[0]["value"])[bit])
        points = [(0, level)]
        for window in windows[1:]:
            new = vddl * (1 - dutytrim.buffer_bits(window["value"])[bit])
            if new != level:
                points += [(window["start"], level), (window["start"] + 0.1e-9, new)]
                level = new
        lines.append(f"vt{bit}bar t{bit}bar 0 {pwl(points)}")
    lines += ["",
              ".options method=trap",
              ".control",
              OPERATING_POINT,
              "set wr_singlescale",
              "set wr_vecnames",
              "option numdgt=9",
              f"tran {times['step']:.4g} {times['stop']:.6e} 0 {times['step']:.4g}",
              f"wrdata sweep.txt {' '.join(SWEEP_VECTORS)}",
              ".endc",
              f".save {' '.join(SWEEP_VECTORS)}"]
    return "\n".join(lines)


def deck(ctx, title, tail):
    return ctx.deck(title, common_parts(ctx) + "\n\n" + tail, includes=["benches/selector.spice"])


def replace_control(text, commands, name):
    """The deck with its control block replaced by the given commands."""
    control = "\n".join([".control", *commands, ".endc"])
    replaced, count = re.subn(r"(?ims)^\.control\b.*?^\.endc\b", lambda _: control, text)
    if count != 1:
        raise SimulationError(f"{name}: expected one control block, found {count}")
    return replaced


# Checks of the mismatch draw

def operating_point(ctx, name, text):
    """The detector's divider voltages at the operating point of a deck, its transient replaced by op."""
    text = re.sub(r"(?im)^\.save\b.*$", "", text)
    log = ctx.run(name, replace_control(text, [OPERATING_POINT, "op", "print " + " ".join(DRAW_NODES)], name))
    values = []
    for node in DRAW_NODES:
        found = re.search(rf"(?im)^{re.escape(node)}\s*=\s*([-+0-9.eE]+)", log)
        if not found:
            raise SimulationError(f"{name}: no value of {node} in its log")
        values.append(float(found.group(1)))
    return np.array(values)


# Trip points

def trip_points(ctx):
    """The detector's trip point in each swap state (mV), from the detector bench's search deck."""
    text, states = dutydet.search_deck(ctx)
    (ctx.folder / "search.txt").unlink(missing_ok=True)
    ctx.run("serial_trip", text)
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
        progress(f"detector swap {state['swap']}: trip {trips[-1]:+.3f} mV (last offsets "
                 f"{np.round(offsets, 3).tolist()} mV)")
    return text, trips


# Readings

def read_duty(data, begin, end, what):
    """Duty (%) and single-ended swing (V) of buffer 0 over a window."""
    t = data["time"]
    if t[-1] < end:
        raise MeasurementError(f"{what}: the run ended at {t[-1] * 1e9:.3f} ns, before its window to "
                               f"{end * 1e9:.3f} ns")
    duty = duty_cycle(t, data["v(i0p)"], data["v(i0n)"], begin, end)
    inside = (t >= begin) & (t <= end)
    swing = float(np.ptp(data["v(i0p)"][inside]) + np.ptp(data["v(i0n)"][inside])) / 2
    return duty, swing


def logic_level(data, name, when, vddl, what):
    """A node's logic value at a time; a level between the rails fails."""
    value = float(np.interp(when, data["time"], data[name]))
    if abs(value - vddl / 2) > (0.5 - LEVEL) * vddl:
        return int(value > vddl / 2)
    raise MeasurementError(f"{what}: {name} is {value:.3f} V at {when * 1e9:.3f} ns, not a logic level")


def code_at(data, when, vddl, what):
    """Buffer 0's signed trim value from its t0..t4 at a time."""
    bits = [logic_level(data, f"v(t{bit})", when, vddl, what) for bit in range(BITS)]
    magnitude = sum(bit << k for k, bit in enumerate(bits[:4]))
    return magnitude if bits[4] else -magnitude


def read_mean(data, begin, end, what):
    """Mean of i0p - i0n over the whole periods of a window in mV, the level that the detector's filter settles to."""
    if data["time"][-1] < end:
        raise MeasurementError(f"{what}: the run ended at {data['time'][-1] * 1e9:.3f} ns, before its window to "
                               f"{end * 1e9:.3f} ns")
    return 1e3 * period_mean(data["time"], data["v(i0p)"], data["v(i0n)"], begin, end)


def filter_level(data, begin, end):
    """Mean of the detector's filter output mean0p - mean0n over a window in mV."""
    inside = (data["time"] >= begin) & (data["time"] <= end)
    return 1e3 * float(np.mean(data["v(xdet.mean0p)"][inside] - data["v(xdet.mean0n)"][inside]))


# Parallel search

def parallel(data, vddl, trips):
    """Every trial code's reading from one sweep, then both swap states' searches by the duty bench's rule.

    Each decision compares the mean of i0p - i0n over the read window's whole periods with the trip point
    of its swap state, both in mV, as the comparator does on its settled filter.
    """
    readings = {}
    for window in sweep_windows():
        value, begin, end = window["value"], window["begin"], window["end"]
        what = f"sweep code {value:+d}"
        held = code_at(data, (begin + end) / 2, vddl, what)
        if held != value:
            raise MeasurementError(f"the sweep held code {held:+d} where {value:+d} was scheduled")
        duty, swing = read_duty(data, begin, end, what)
        readings[value] = {"duty": duty, "swing": swing, "mean": read_mean(data, begin, end, what),
                           "filter": filter_level(data, begin, end)}
    searches = [dutytrim.Search(swap) for swap in (0, 1)]
    for search in searches:
        while not search.done:
            value = dutytrim.value_of(search.trial())
            search.decide(dutytrim.decision(readings[value]["mean"], trips[search.swap], search.swap))
    return readings, [search.code for search in searches]


def agreement(serial_codes, parallel_codes):
    """Steps from the parallel search to the serial trim: swap-0 end, swap-1 end and stored value.

    Raises when any of the three lies more than one step away.
    """
    differences = [dutytrim.value_of(a) - dutytrim.value_of(b) for a, b in zip(serial_codes, parallel_codes)]
    differences.append(dutytrim.stored(*serial_codes) - dutytrim.stored(*parallel_codes))
    names = ("swap-0 search", "swap-1 search", "stored code")
    far = [f"{name} {difference:+d}" for name, difference in zip(names, differences) if abs(difference) > 1]
    if far:
        raise MeasurementError("the serial trim lies more than one step from the parallel search: " + ", ".join(far)
                               + " steps")
    return differences


# Serial search

def serial(data, vddl, plan):
    """Read the logic's decisions and codes, check them against dec at the detector, and read each duty."""
    if data["time"][-1] < plan["stop"] - 1e-9:
        raise MeasurementError(f"the serial run ended at {data['time'][-1] * 1e9:.3f} ns, before "
                               f"{plan['stop'] * 1e9:.3f} ns")
    searches = [dutytrim.Search(swap) for swap in (0, 1)]
    steps = []
    for index, (change, sample) in enumerate(zip(plan["changes"], plan["samples"])):
        what = f"decision {index + 1}"
        held = (change + sample) / 2
        search = searches[index % 2]
        swap = logic_level(data, "v(swap)", held, vddl, what)
        select = [logic_level(data, f"v(s{bit})", held, vddl, what) for bit in range(4)]
        if swap != search.swap or any(select):
            raise MeasurementError(f"{what}: the logic selected code {select} with swap {swap}, "
                                   f"not input 0 with swap {search.swap}")
        value = code_at(data, held, vddl, what)
        expected = dutytrim.value_of(search.trial())
        if value != expected:
            raise MeasurementError(f"{what}: the logic applied {value:+d}, but the decisions read at the detector "
                                   f"lead to {expected:+d}")
        # Take dec as the logic's synchroniser samples it, just before the clock edge
        dec = logic_level(data, "v(dec)", sample - 0.5e-9, vddl, f"{what} (dec)")
        duty, swing = read_duty(data, sample - READ_BEFORE[0], sample - READ_BEFORE[1], what)
        inside = (data["time"] >= sample - READ_BEFORE[0]) & (data["time"] <= sample - READ_BEFORE[1])
        mean_mv = 1000 * float(np.mean(data["v(xdet.mean0p)"][inside] - data["v(xdet.mean0n)"][inside]))
        search.decide(dec)
        steps.append({"swap": search.swap, "value": value, "dec": dec, "duty": duty, "swing": swing,
                      "mean_mv": mean_mv})
    stored = dutytrim.stored(searches[0].code, searches[1].code)
    final = code_at(data, plan["store"] + STORED_READ[0], vddl, "stored code")
    if final != stored:
        raise MeasurementError(f"the logic stored {final:+d}, but its two searches ended on "
                               f"{dutytrim.value_of(searches[0].code):+d} and {dutytrim.value_of(searches[1].code):+d}, "
                               f"which store {stored:+d}")
    if not logic_level(data, "v(busy)", plan["store"] + STORED_READ[0], vddl, "busy after the store"):
        raise MeasurementError("the logic is not busy with phase 1 after storing phase 0")
    duty, swing = read_duty(data, plan["store"] + STORED_READ[0], plan["store"] + STORED_READ[1], "stored code")
    return steps, [search.code for search in searches], final, duty, swing


def build_logic(ctx):
    """Compile the trim engine for d_cosim into the run folder."""
    command = ["iverilog", "-g2012", "-o", str(ctx.folder / VVP), "-s", "duty_trim_cosim",
               *(str(ROOT / name) for name in SOURCES)]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode != 0:
        raise SimulationError(f"iverilog failed:\n{done.stdout}{done.stderr}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--steps", type=int, default=STEPS_PER_PERIOD, help="time steps a period")
    parser.add_argument("--cost", type=float, help="run only the first COST ns of the serial deck and print its "
                        "CPU seconds a nanosecond")
    options = parser.parse_args()
    ctx = Context()
    step = PERIOD / options.steps
    plan = schedule()
    progress(f"serial duty trim, corner {ctx.corner}, {ctx.temp:g} C, mismatch seed {ctx.seed or 'none'}")
    build_logic(ctx)

    # Measure the serial deck's cost a nanosecond
    if options.cost:
        stop = options.cost * 1e-9
        text = deck(ctx, "Serial duty trim, cost probe", logic_lines(ctx, {"step": step, "stop": stop}))
        before = ctx.cpu_seconds
        ctx.run("serial_cost", text, minutes=60)
        figure("cpu_s_per_ns", (ctx.cpu_seconds - before) / options.cost)
        return

    # Find the detector's trip points
    trip_text, trips = trip_points(ctx)

    # Run the parallel sweep and the serial trim on one netlist
    sweep_times = {"step": step, "stop": sweep_windows()[-1]["end"] + 1e-9}
    serial_times = {"step": step, "stop": plan["stop"]}
    sweep_deck = deck(ctx, "Trim code sweep of buffer 0", sweep_lines(ctx, sweep_times))
    serial_deck = deck(ctx, "Serial duty trim of buffer 0 through the detector", logic_lines(ctx, serial_times))

    # Check that the detector draws the same mismatch in the three decks
    draws = {name: operating_point(ctx, f"draw_{name}", text)
             for name, text in (("trip", trip_text), ("sweep", sweep_deck), ("serial", serial_deck))}
    for name in ("sweep", "serial"):
        if np.max(np.abs(draws[name] - draws["trip"])) > DRAW_TOLERANCE:
            raise SimulationError(f"the detector's divider in the {name} deck sits at "
                                  f"{np.round(draws[name], 6).tolist()} V, in the trip deck at "
                                  f"{np.round(draws['trip'], 6).tolist()} V: the mismatch draws differ")
    progress(f"detector divider {np.round(draws['trip'], 6).tolist()} V in all three decks")

    before = ctx.cpu_seconds
    (ctx.folder / "sweep.txt").unlink(missing_ok=True)
    ctx.run("serial_sweep", sweep_deck)
    readings, parallel_codes = parallel(dutydet.table(ctx.folder / "sweep.txt"), ctx.vddl, trips)
    sweep_cpu = ctx.cpu_seconds - before
    parallel_value = dutytrim.stored(*parallel_codes)
    for value in sorted(SWEEP_CODES):
        reading = readings[value]
        print(f"# code {value:+3d}: duty {reading['duty']:.3f}%, mean {reading['mean']:+.2f} mV, filter "
              f"{reading['filter']:+.2f} mV, swing {reading['swing'] * 1e3:.1f} mV", flush=True)
    print(f"# parallel: swap 0 ends on {dutytrim.value_of(parallel_codes[0]):+d}, swap 1 on "
          f"{dutytrim.value_of(parallel_codes[1]):+d}, stored {parallel_value:+d}", flush=True)

    before = ctx.cpu_seconds
    (ctx.folder / "serial.txt").unlink(missing_ok=True)
    ctx.run("serial_trim", serial_deck, minutes=120)
    steps, serial_codes, serial_value, serial_duty, serial_swing = serial(dutydet.table(ctx.folder / "serial.txt"),
                                                                          ctx.vddl, plan)
    serial_cpu = ctx.cpu_seconds - before
    print("# decision  swap  trial  duty (%)  detector input (mV)  sweep mean (mV)  dec", flush=True)
    for index, row in enumerate(steps):
        print(f"# {index + 1:8d}  {row['swap']:4d}  {row['value']:+5d}  {row['duty']:8.3f}  {row['mean_mv']:+19.2f}  "
              f"{readings[row['value']]['mean']:+15.2f}  {row['dec']:3d}", flush=True)
    print(f"# serial: swap 0 ends on {dutytrim.value_of(serial_codes[0]):+d}, swap 1 on "
          f"{dutytrim.value_of(serial_codes[1]):+d}, stored {serial_value:+d}", flush=True)

    figure("trip0_mv", trips[0])
    figure("trip1_mv", trips[1])
    figure("untrim_duty_pct", readings[0]["duty"])
    figure("serial_swap0_code", dutytrim.value_of(serial_codes[0]))
    figure("serial_swap1_code", dutytrim.value_of(serial_codes[1]))
    figure("parallel_swap0_code", dutytrim.value_of(parallel_codes[0]))
    figure("parallel_swap1_code", dutytrim.value_of(parallel_codes[1]))
    figure("serial_code", serial_value)
    figure("parallel_code", parallel_value)
    figure("code_difference", serial_value - parallel_value)
    figure("serial_duty_pct", serial_duty)
    figure("parallel_duty_pct", readings[parallel_value]["duty"])
    figure("serial_swing_mv", serial_swing * 1e3)
    figure("sweep_cpu_s", sweep_cpu)
    figure("serial_cpu_s", serial_cpu)
    figure("serial_cpu_s_per_ns", serial_cpu / (plan["stop"] * 1e9))
    figure("cpu_s", ctx.cpu_seconds)
    differences = agreement(serial_codes, parallel_codes)
    progress("serial trim within one step of the parallel search: swap 0 {:+d}, swap 1 {:+d}, stored {:+d}"
             .format(*differences))


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasurementError, dutytrim.TrimError) as problem:
        print(f"serial duty trim failed: {problem}", file=sys.stderr)
        sys.exit(1)
