"""Plot the phase error and control voltage of a loop run"""
import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import pllmeasure  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table", help="wrdata table of the loop run (time, v(ref), v(fb), v(xpll.vctrl))")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--run", default="schematic, transistor loop run", help="what made the table")
    parser.add_argument("--out", default=str(ROOT / "doc/plots/lock_transient.png"))
    parser.add_argument("--vctrl", default="v(xpll.vctrl)", help="column of the control voltage")
    options = parser.parse_args()

    # Read the run
    print(f"reading {options.table}", flush=True)
    data = pllmeasure.read_table(options.table)
    time = data["time"]
    high = float(np.max(data["v(ref)"]))
    ref_edges = pllmeasure.crossings(time, data["v(ref)"], high / 2, "rise")
    fb_edges = pllmeasure.crossings(time, data["v(fb)"], high / 2, "rise")

    # Drop the clearing edge that the bench sends before the reference starts
    period = float(np.median(np.diff(ref_edges)))
    while ref_edges.size > 2 and ref_edges[1] - ref_edges[0] < 0.75 * period:
        ref_edges = ref_edges[1:]
    # Pair each reference edge with its nearest feedback edge, so a slipped cycle shows as a wrap
    nearest = fb_edges[np.abs(fb_edges[None, :] - ref_edges[:, None]).argmin(axis=1)]
    edges, errors = ref_edges, nearest - ref_edges

    # Thin the control voltage to about 2000 points, from the release of the loop on
    running = time >= ref_edges[0] - 2e-9
    stride = max(1, int(np.count_nonzero(running)) // 2000)
    control_time = time[running][::stride]
    control = data[options.vctrl][running][::stride]

    # Draw both against time
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(7, 5))
    top.plot(edges * 1e6, errors * 1e12, ".-", markersize=3)
    top.axhline(0, color="grey", linewidth=0.5)
    top.set_ylabel("phase error at PFD (ps)")
    bottom.plot(control_time * 1e6, control, linewidth=0.8)
    bottom.set_ylabel("vctrl (V)")
    bottom.set_xlabel("time (us)")
    top.set_title(f"Lock transient, {options.corner}: {options.run}")
    for axis in (top, bottom):
        axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    out = Path(options.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(out, dpi=100, metadata={"Title": top.get_title()})
    print(f"wrote {out}", flush=True)


if __name__ == "__main__":
    try:
        main()
    except pllmeasure.MeasurementError as problem:
        print(f"plot_lock: {problem}", file=sys.stderr)
        sys.exit(1)
