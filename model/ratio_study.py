"""Bandwidth spread over ratios"""
import argparse
import itertools
import json
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

# Take the loop equations first, because the transistor loop bench is also a module named loop
import loop  # noqa: E402
import fit  # noqa: E402

RATIOS = (24, 28, 32)
UNITS = 7
WHOLE_UNITS = range(1, 9)
HALF_UNITS = range(8, 18)
COUNT_STEP = 0.2
DESIGN_GAIN = 0.26
BANDWIDTH = (1.5, 6.0)


def spread(widths):
    return 100 * (max(widths) / min(widths) - 1)


def study(params):
    """Bandwidth at each ratio for the pump and band choices that the logic could make."""
    filt, delay = params["filter"], params["divider"]["delay"]
    unit = fit.pump_gain(params, params["pump"]["charge"]["vctrl"]) / UNITS
    holding = {n: [(fitted, v) for fitted in params["bands"].values()
                   if (v := fit.holds(fitted, n * fit.F_REF)) is not None] for n in RATIOS}
    searched = {n: fit.search_choice(holding[n], n * fit.F_REF) for n in RATIOS}

    def width(n, fitted, vctrl, current):
        scale = fit.pump_gain(params, vctrl) / fit.pump_gain(params, params["pump"]["charge"]["vctrl"])
        kvco = fit.slope(fitted["coefficients"], fitted["vref"], vctrl)
        return loop.bandwidth(loop.Loop(current * scale, kvco, n, filt["r1"], filt["c1"], filt["c2"],
                                        delay=delay)) / 1e6

    rows = {}

    # Seven units in the searched bands
    rows["7 units, searched bands"] = ([UNITS] * 3, [width(n, *searched[n], UNITS * unit) for n in RATIOS])

    # Whole units chosen for each ratio, best of every choice that keeps the bandwidth inside 1.5 to 6 MHz
    allowed = [u for u in itertools.product(WHOLE_UNITS, repeat=3)
               if all(BANDWIDTH[0] <= width(n, *searched[n], k * unit) <= BANDWIDTH[1] for n, k in zip(RATIOS, u))]
    best = min(allowed, key=lambda u: spread([width(n, *searched[n], k * unit) for n, k in zip(RATIOS, u)]))
    rows["best whole units, searched bands"] = (list(best), [width(n, *searched[n], k * unit)
                                                             for n, k in zip(RATIOS, best)])

    # Band chosen among those that hold each ratio, best of every choice
    choice = min(itertools.product(*[holding[n] for n in RATIOS]),
                 key=lambda c: spread([width(n, *b, UNITS * unit) for n, b in zip(RATIOS, c)]))
    rows["7 units, best band choice"] = ([fit.key(b[0]["range"], b[0]["band"]) for b in choice],
                                         [width(n, *b, UNITS * unit) for n, b in zip(RATIOS, choice)])

    # Half units set from the gain that two counts give, at vcm and 0.2 V above, in the searched band
    halves = []
    for n in RATIOS:
        fitted = searched[n][0]
        f0, f1 = fit.frequency(fitted["coefficients"], fitted["vref"], [params["vcm"], params["vcm"] + COUNT_STEP])
        gain = (f1 - f0) / f0 / COUNT_STEP
        halves.append(int(np.clip(round(2 * UNITS * DESIGN_GAIN / gain), HALF_UNITS[0], HALF_UNITS[-1])))
    rows["half units from a counted gain"] = ([h / 2 for h in halves],
                                              [width(n, *searched[n], h * unit / 2) for n, h in zip(RATIOS, halves)])
    return searched, rows


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folders", nargs="+", type=Path, help="model bench folders holding model_params.json")
    args = parser.parse_args()
    for folder in args.folders:
        params = json.loads((folder / "model_params.json").read_text())
        print(f"# {params['corner']} ({folder})")
        searched, rows = study(params)
        print("# searched bands: " + " ".join(f"N {n} {fit.key(f['range'], f['band'])} at {v:.3f} V"
                                                 for n, (f, v) in searched.items()))
        print(f"# {'case':36s} {'choice':24s} bandwidth at N = 24 28 32 (MHz)  spread (%)")
        for name, (choice, widths) in rows.items():
            print(f"  {name:36s} {' '.join(str(c) for c in choice):24s} "
                  f"{' '.join(f'{w:.3f}' for w in widths):30s} {spread(widths):.1f}", flush=True)


if __name__ == "__main__":
    main()
