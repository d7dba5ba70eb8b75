"""Ring frequency and swing at chosen control points"""
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
for folder in (ROOT / "model", ROOT / "benches", ROOT):
    if str(folder) not in sys.path:
        sys.path.append(str(folder))

import ring  # noqa: E402
from spicerun import SimulationError  # noqa: E402
from pllmeasure import MeasurementError, crossings, read_table  # noqa: E402

# Schedule of a deck, in periods of the frequency expected at each point
START_PERIODS = 1.5
SETTLE_PERIODS = 1.5
MEASURE_PERIODS = 9.0
TAIL_PERIODS = 0.3
LEAST_PERIODS = 8
STEPS_PER_PERIOD = 50
EDGE = 30e-12
RETRIES = 3

# Band step, and the spread allowed about a first guess or a prediction from measured bands
BAND_STEP = 1.062
GUESS_SPREAD = (0.88, 1.15)
PREDICTION_SPREAD = (0.95, 1.05)


def guess(ctx, range_bit, band):
    """First guess of (lowest, highest) frequency of one setting over the window, for the schedule only."""
    scale = ring.CORNER_SCALE.get(ctx.corner, 1.0) * BAND_STEP ** band
    low, high = ring.GUESS[range_bit]
    return low * scale, high * scale


def schedule(controls, expected):
    """Control PWL and measurement windows: settle, then at least eight periods at each point.

    expected holds the lowest frequency expected at each point.
    """
    time = START_PERIODS / expected[0]
    points, windows = [f"0 {controls[0]:.4f}"], []
    for index, (value, freq) in enumerate(zip(controls, expected)):
        if index:
            points += [f"{time:.5g} {controls[index - 1]:.4f}", f"{time + EDGE:.5g} {value:.4f}"]
            time += SETTLE_PERIODS / freq
        windows.append((value, time, time + MEASURE_PERIODS / freq))
        time += MEASURE_PERIODS / freq
    return "pwl(" + " ".join(points) + ")", windows, time + TAIL_PERIODS / expected[-1]


def expect(ctx, controls, flow, fhigh):
    """Frequencies expected at each control point from those at the window's ends, vcm -+ 0.4 V."""
    low, high = ctx.vdd / 2 - 0.4, ctx.vdd / 2 + 0.4
    return [flow + (fhigh - flow) * (v - low) / (high - low) for v in controls]


def deck(ctx, name, range_bit, band, controls, expected, fhigh, nodeset, temp=None):
    """The ring bench's deck for one setting: replica, ring with its loads, selector loads, divider on tap 0."""
    control, windows, stop = schedule(controls, expected)
    step = 1 / fhigh / STEPS_PER_PERIOD
    table = ctx.folder / f"{name}.txt"
    body = "\n".join([
        "" if temp is None else f".temp {temp:g}",
        ring.supplies(control),
        ring.codes(range_bit, band),
        ring.loads(),
        nodeset,
        "",
        "* Start from a running state",
        ring.start_state(False),
        "",
        ".options method=trap",
        ".control",
        "set num_threads=1",
        f"tran {step:.4g} {stop:.5g} 0 {step:.4g}",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {table} v(xosc.op0) v(xosc.on0)",
        ".endc"])
    title = f"Ring points, range bit {range_bit}, band {band}"
    return ctx.deck(title, body, includes=ring.includes(ctx)), table, windows, step


def frequency(t, v, start, stop):
    """Frequency from the rising zero crossings inside a window, at least eight whole periods."""
    edges = crossings(t, v, 0.0, "rise")
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < LEAST_PERIODS + 1:
        raise MeasurementError(f"{edges.size} rising edges between {start:g} and {stop:g} s, "
                               f"{LEAST_PERIODS + 1} needed")
    return (edges.size - 1) / (edges[-1] - edges[0])


def measure(table, windows):
    data = read_table(table)
    t = data["time"]
    difference = data["v(xosc.op0)"] - data["v(xosc.on0)"]
    points = []
    for control, start, stop in windows:
        inside = (t >= start) & (t <= stop)
        points.append({"vctrl": float(control), "freq": frequency(t, difference, start, stop),
                       "swing": float(np.ptp(data["v(xosc.op0)"][inside]))})
    return points


def measure_ring(ctx, requests, temp=None, nodeset=None):
    """Frequency and single-ended swing of the ring with its real loads at each requested point.

    requests is a list of (range_bit, band, [vctrl, ...], (flow, fhigh) or None); the last item
    holds the frequencies expected at the window's ends (vcm -+ 0.4 V), which schedule the deck,
    and None takes a first guess at the corner. temp overrides the corner's temperature. Returns
    one dict a request, with range, band and points (vctrl, freq in Hz, swing in V), in request
    order. A deck that holds fewer than eight periods at a point, or runs faster than its time
    step allows, is run again.
    """
    if nodeset is None:
        nodeset = ring.seed(ctx, cold=temp is not None and temp < 0)
    results = []
    for range_bit, band, controls, span in requests:
        low, high = PREDICTION_SPREAD if span else GUESS_SPREAD
        centre = expect(ctx, controls, *(span or guess(ctx, range_bit, band)))
        expected = [f * low for f in centre]
        fhigh = max(centre) * high
        name = f"ringpoints_r{range_bit}_b{band}_" + "_".join(f"{int(round(v * 1000))}" for v in controls)
        name += "" if temp is None else f"_t{temp:+.0f}"
        for _ in range(RETRIES):
            text, table, windows, step = deck(ctx, name, range_bit, band, controls, expected, fhigh, nodeset, temp)
            ctx.run(name, text)
            try:
                points = measure(table, windows)
            except MeasurementError as problem:
                print(f"# {name}: {problem}; scheduling again for lower frequencies", flush=True)
                expected = [f * 0.75 for f in expected]
                continue
            top = max(point["freq"] for point in points)
            if top * step * STEPS_PER_PERIOD > 1.0:
                print(f"# {name}: {top / 1e9:.3f} GHz is above the time step's reach; running again", flush=True)
                fhigh = top * 1.05
                continue
            break
        else:
            raise SimulationError(f"range bit {range_bit} band {band} gave no valid measurement in {RETRIES} runs")
        results.append({"range": range_bit, "band": band, "points": points})
    return results
