#!/usr/bin/env python3
"""Buffer duty tracking bench"""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from buf import FREQUENCY, buffer_lines, code_drive  # noqa: E402
from divchain import BIAS, waveforms  # noqa: E402
from ring import seed  # noqa: E402
from pllmeasure import (MeasurementError, NoBracket, crossings, duty_cycle, null_crossing, period_mean,  # noqa: E402
                        rise_time)
from spicerun import Context, SimulationError, figure  # noqa: E402

SOURCES = (48.0, 52.0)
CYCLES = 10
SETTLE = 4
PERIODS = 5
WIDTH = 5
MOVES = 2
TOP = 15

# The buffer's base current loads the source and moves its crossings a little
SOURCE_TOLERANCE = 0.5

# Start each window where a step of about 0.46% puts the null
FIRST = {48.0: 2, 52.0: -6}


def deck(ctx, windows, name):
    """One buffer with its selector copy for each code of each source's window, every source its own."""
    period = 1.0 / FREQUENCY
    step = period / 200
    parts = ["vdda vdda 0 {vdd}", "vddl vddl 0 {vddl}", "vss vss 0 0", BIAS, seed(ctx)]
    index = 0
    vectors = []
    for duty, first in windows.items():
        for code in range(first, first + WIDTH):
            parts.append(code_drive(index, code))
            parts.append(buffer_lines(index, duty / 100))
            vectors.append(f"v(in{index}p) v(in{index}n) v(out{index}p) v(out{index}n)")
            index += 1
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


def read(ctx, windows, name):
    """Each buffer's duty (%) and mean of outp - outn (V) over whole periods, and each source's duty and edge."""
    ctx.run(name, deck(ctx, windows, name))
    table = waveforms(ctx.folder / f"{name}.dat")
    time = table["time"]
    period = 1.0 / FREQUENCY
    start, stop = SETTLE * period, CYCLES * period
    if time[-1] < stop * (1 - 1e-6):
        raise SimulationError(f"{name} stopped at {time[-1] * 1e9:.4f} ns, before {stop * 1e9:.4f} ns")
    readings, index = {}, 0
    for duty, first in windows.items():
        codes = list(range(first, first + WIDTH))
        duties, means = [], []
        for _ in codes:
            positive, negative = table[f"v(out{index}p)"], table[f"v(out{index}n)"]
            whole_periods(time, positive, negative, start, stop)
            duties.append(duty_cycle(time, positive, negative, start, stop))
            means.append(period_mean(time, positive, negative, start, stop))
            index += 1
        source_p, source_n = table[f"v(in{index - 1}p)"], table[f"v(in{index - 1}n)"]
        whole_periods(time, source_p, source_n, start, stop)
        source = duty_cycle(time, source_p, source_n, start, stop)
        if abs(source - duty) > SOURCE_TOLERANCE:
            raise MeasurementError(f"the {duty:g}% source reads {source:.3f}% at its crossings")
        edge = rise_time(time, source_p, start, stop)
        readings[duty] = (codes, duties, means, source, edge)
    return readings


def main():
    ctx = Context()
    print(f"buffer duty tracking at {ctx.corner}: sources of {', '.join(f'{d:g}%' for d in SOURCES)} duty at "
          f"{FREQUENCY / 1e9:g} GHz, {WIDTH} codes a source", file=sys.stderr, flush=True)
    windows = dict(FIRST)
    results = {}

    # Read each window, and move a window that holds no null
    for attempt in range(MOVES + 1):
        readings = read(ctx, windows, f"track_{attempt + 1}")
        moved = {}
        for duty, (codes, duties, means, source, edge) in readings.items():
            for code, value, level in zip(codes, duties, means):
                print(f"  source {duty:g}%, code {code:+3d}: duty {value:.3f} %, mean of outp - outn "
                      f"{1e3 * level:+.3f} mV", file=sys.stderr, flush=True)
            try:
                results[duty] = (*null_crossing(codes, means, duties), source, edge)
            except NoBracket as missing:
                first = windows[duty] + missing.direction * (WIDTH - 1)
                first = min(max(first, -TOP), TOP - WIDTH + 1)
                if attempt == MOVES or first == windows[duty]:
                    raise MeasurementError(f"source {duty:g}%: {missing}; no window left") from None
                print(f"  source {duty:g}%: {missing}; next window from code {first:+d}", file=sys.stderr,
                      flush=True)
                moved[duty] = first
        if not moved:
            break
        windows = moved

    # Report the null of each source
    errors = []
    for duty in SOURCES:
        null, value, step, source, edge = results[duty]
        errors.append(value - 50.0)
        print(f"  source {duty:g}% (read {source:.3f}%, edge {edge * 1e12:.1f} ps): null at code {null:+.3f}, "
              f"duty there {value:.4f} %, {1e3 * step:.3f} mV a code", file=sys.stderr, flush=True)
    figure("null_err_pct", float(np.max(np.abs(errors))))
    figure("null_err_48_pct", errors[0])
    figure("null_err_52_pct", errors[1])
    figure("null_code_48", results[48.0][0])
    figure("null_code_52", results[52.0][0])
    figure("mean_step_mv", 1e3 * min(results[duty][2] for duty in SOURCES))
    figure("source_edge_ps", 1e12 * max(results[duty][4] for duty in SOURCES))
    figure("cpu_s", ctx.cpu_seconds)


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasurementError) as failure:
        print(f"buftrack: {failure}", file=sys.stderr)
        sys.exit(1)
