#!/usr/bin/env python3
"""Buffer duty tracking bench"""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from buf import FREQUENCY, buffer_lines, code_drive  # noqa: E402
from divchain import BIAS, waveforms  # noqa: E402
from ring import seed  # noqa: E402
from pllmeasure import (MeasurementError, crossings, duty_cycle, null_crossing, period_mean,  # noqa: E402
                        rise_time)
from spicerun import Context, SimulationError, figure  # noqa: E402

SOURCES = (48.0, 52.0)
CYCLES = 10
SETTLE = 4
PERIODS = 5
DECKS = 6
TOP = 15

# Start each source at the code where a step of about 0.46% puts the null, and guess the next code from a
# step of 2.8 mV until two codes are read; both only choose which codes to read.
FIRST = {48.0: 4, 52.0: -5}
GUESS_STEP = 2.8e-3

# The buffer's base current loads the source and moves its crossings a little
SOURCE_TOLERANCE = 0.5


def deck(ctx, codes, name):
    """One buffer with its selector copy for each source, every deck with the same instances in the same order.

    Under mismatch each instance then draws the same values in every deck, so the codes of one source are
    read on one buffer.
    """
    period = 1.0 / FREQUENCY
    step = period / 200
    parts = ["vdda vdda 0 {vdd}", "vddl vddl 0 {vddl}", "vss vss 0 0", BIAS, seed(ctx)]
    vectors = []
    for index, duty in enumerate(SOURCES):
        parts.append(code_drive(index, codes[duty]))
        parts.append(buffer_lines(index, duty / 100))
        vectors.append(f"v(in{index}p) v(in{index}n) v(out{index}p) v(out{index}n)")
    parts.append(f"""
.options method=trap
.control
set wr_singlescale
set wr_vecnames
tran {step:.6e} {CYCLES * period:.6e} 0 {step:.6e}
wrdata {name}.dat {' '.join(vectors)}
.endc
""")
    return ctx.deck("Buffer duty tracking", "\n".join(parts), includes=["benches/selector.spice"])


def whole_periods(t, positive, negative, start, stop):
    """Raise unless positive - negative has PERIODS whole periods inside the window."""
    rises = crossings(t, positive - negative, 0.0, "rise")
    count = int(np.count_nonzero((rises >= start) & (rises <= stop))) - 1
    if count < PERIODS:
        raise MeasurementError(f"{count} whole periods between {start * 1e9:.3f} and {stop * 1e9:.3f} ns, "
                               f"{PERIODS} needed")


def read(ctx, codes, name):
    """Each source's buffer duty (%), mean of outp - outn (V), source duty (%) and source edge (s)."""
    ctx.run(name, deck(ctx, codes, name))
    table = waveforms(ctx.folder / f"{name}.dat")
    time = table["time"]
    period = 1.0 / FREQUENCY
    start, stop = SETTLE * period, CYCLES * period
    if time[-1] < stop * (1 - 1e-6):
        raise SimulationError(f"{name} stopped at {time[-1] * 1e9:.4f} ns, before {stop * 1e9:.4f} ns")
    readings = {}
    for index, duty in enumerate(SOURCES):
        positive, negative = table[f"v(out{index}p)"], table[f"v(out{index}n)"]
        source_p, source_n = table[f"v(in{index}p)"], table[f"v(in{index}n)"]
        whole_periods(time, positive, negative, start, stop)
        whole_periods(time, source_p, source_n, start, stop)
        source = duty_cycle(time, source_p, source_n, start, stop)
        if abs(source - duty) > SOURCE_TOLERANCE:
            raise MeasurementError(f"the {duty:g}% source reads {source:.3f}% at its crossings")
        readings[duty] = (duty_cycle(time, positive, negative, start, stop),
                          period_mean(time, positive, negative, start, stop),
                          source, rise_time(time, source_p, start, stop))
    return readings


def next_code(duty, read_so_far):
    """The next code to read for one source, or None once two neighbouring codes bracket the null."""
    codes = np.array(sorted(read_so_far), dtype=float)
    means = np.array([read_so_far[code][1] for code in sorted(read_so_far)])
    for lower, upper, low, high in zip(codes, codes[1:], means, means[1:]):
        if upper - lower == 1 and low < 0 <= high:
            return None

    # Aim at the two codes around the null of a line through the readings
    if codes.size == 1:
        slope = GUESS_STEP
    else:
        slope = float(np.polyfit(codes, means, 1)[0])
        if slope <= 0:
            raise MeasurementError(f"source {duty:g}%: the mean does not rise over codes "
                                   f"{', '.join(f'{code:+.0f}' for code in codes)}")
    null = codes[-1] - means[-1] / slope
    if not -TOP <= null <= TOP:
        raise MeasurementError(f"source {duty:g}%: the null lies near code {null:+.1f}, outside the trim range")
    below = min(max(int(np.floor(null)), -TOP), TOP - 1)
    unread = [code for code in (below, below + 1) if code not in read_so_far]
    if not unread:
        raise MeasurementError(f"source {duty:g}%: codes {below:+d} and {below + 1:+d} are read but do not "
                               f"bracket the null")
    return min(unread, key=lambda code: abs(code - null))


def main():
    ctx = Context()
    print(f"buffer duty tracking at {ctx.corner}: sources of {', '.join(f'{d:g}%' for d in SOURCES)} duty at "
          f"{FREQUENCY / 1e9:g} GHz, one buffer a source", file=sys.stderr, flush=True)
    codes = dict(FIRST)
    found = {duty: {} for duty in SOURCES}
    sources = {}

    # Read a code of each source a deck until two neighbouring codes bracket each null
    for attempt in range(DECKS):
        readings = read(ctx, codes, f"track_{attempt + 1}")
        for duty in SOURCES:
            found[duty][codes[duty]] = readings[duty][:2]
            sources[duty] = readings[duty][2:]
            print(f"  source {duty:g}%, code {codes[duty]:+3d}: duty {readings[duty][0]:.3f} %, "
                  f"mean of outp - outn {1e3 * readings[duty][1]:+.3f} mV", file=sys.stderr, flush=True)
        following = {duty: next_code(duty, found[duty]) for duty in SOURCES}
        if all(code is None for code in following.values()):
            break
        codes = {duty: codes[duty] if code is None else code for duty, code in following.items()}
    else:
        raise MeasurementError(f"no bracket of every null after {DECKS} decks")

    # Interpolate each null between its bracket
    results, errors = {}, []
    for duty in SOURCES:
        read_codes = sorted(found[duty])
        null, value, step = null_crossing(read_codes, [found[duty][code][1] for code in read_codes],
                                          [found[duty][code][0] for code in read_codes])
        results[duty] = (null, value, step)
        errors.append(value - 50.0)
        source, edge = sources[duty]
        print(f"  source {duty:g}% (read {source:.3f}%, edge {edge * 1e12:.1f} ps): null at code {null:+.3f}, "
              f"duty there {value:.4f} %, {1e3 * step:.3f} mV a code", file=sys.stderr, flush=True)
    figure("null_err_pct", float(np.max(np.abs(errors))))
    figure("null_err_48_pct", errors[0])
    figure("null_err_52_pct", errors[1])
    figure("null_code_48", results[48.0][0])
    figure("null_code_52", results[52.0][0])
    figure("mean_step_mv", 1e3 * min(results[duty][2] for duty in SOURCES))
    figure("source_edge_ps", 1e12 * max(sources[duty][1] for duty in SOURCES))
    figure("cpu_s", ctx.cpu_seconds)


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasurementError) as failure:
        print(f"buftrack: {failure}", file=sys.stderr)
        sys.exit(1)
