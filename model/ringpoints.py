"""Ring frequency and swing at chosen control points"""
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
for folder in (ROOT / "model", ROOT / "benches", ROOT):
    if str(folder) not in sys.path:
        sys.path.append(str(folder))

import ring  # noqa: E402

# Typical band step, for predictions only
BAND_STEP = 1.062

# Settles of the model's ring decks in periods: after the start, and after a control step
# Settle runs at tt, slow and fast read every point of a band within 0.003% of the ring bench's
# settles (six and two periods).
SETTLES = {"start": 3, "control": 1}


def guess(ctx, range_bit, band):
    """First guess of (lowest, highest) frequency of one setting over the window, for the schedule only."""
    low, high = ctx.vdd / 2 - ring.WINDOW, ctx.vdd / 2 + ring.WINDOW
    return ring.expected(ctx, range_bit, band, low), ring.expected(ctx, range_bit, band, high)


def measure_ring(ctx, requests, temp=None, nodeset=None):
    """Frequency and single-ended swing of the ring with its real loads at each requested point.

    requests is a list of (range_bit, band, [vctrl, ...], span); span is not used, because the ring
    bench's own sweep schedules its decks and reschedules a point that runs outside its guess. The
    decks settle for SETTLES, shorter than the ring bench's own.
    temp overrides the corner's temperature. Returns one dict a request, with range, band and
    points (vctrl, freq in Hz, swing in V), in request order.
    """
    if nodeset is None:
        nodeset = ring.seed(ctx, cold=temp is not None and temp < 0)
    name = "ringpoints" + ("" if temp is None else f"_t{temp:+.0f}".replace("+", "p").replace("-", "m"))
    name += f"_{measure_ring.count}"
    measure_ring.count += 1
    sweep = ring.measure(ctx, [(r, b, controls) for r, b, controls, _ in requests], name=name, nodeset=nodeset,
                         temp=temp, settles=SETTLES)
    return [{"range": s["range"], "band": s["band"],
             "points": [{"vctrl": p["vctrl"], "freq": p["freq"], "swing": p["swing"]} for p in s["points"]]}
            for s in sweep.settings]


measure_ring.count = 0
