"""Tuning curves from the ring bench"""
import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

HEADER = re.compile(r"^# b3 band\s+f \(GHz\) at vctrl ((?:\s*[0-9.]+)+)")
ROW = re.compile(r"^# ([01])\s+([0-7])\s+((?:\s*[0-9.]+)+)")


def read_log(path):
    """Control points and the frequency rows of each (range, band)."""
    controls, rows = None, {}
    for line in Path(path).read_text(errors="replace").splitlines():
        header = HEADER.match(line)
        if header:
            controls = [float(word) for word in header.group(1).split()]
            continue
        row = ROW.match(line)
        if row and controls:
            values = [float(word) for word in row.group(3).split()]
            if len(values) < len(controls):
                raise SystemExit(f"plot_tuning: {path} has a short row for b3 {row.group(1)} band {row.group(2)}")
            rows[(int(row.group(1)), int(row.group(2)))] = values[:len(controls)]
    if not controls or len(rows) != 16:
        raise SystemExit(f"plot_tuning: {path} holds {len(rows)} of 16 settings")
    return controls, rows


def main(log, output, corner, run):
    controls, rows = read_log(log)

    # Plot both ranges
    figure, axes = plt.subplots(figsize=(6.4, 4.2), dpi=100)
    for (range_bit, band), values in sorted(rows.items()):
        style = "-" if range_bit == 0 else "--"
        color = plt.cm.viridis(band / 7)
        label = f"band {band}" if range_bit == 0 else None
        axes.plot(controls, values, style, color=color, marker=".", label=label)
    axes.axhspan(2.3, 3.3, color="0.9", zorder=0, label="2.3 to 3.3 GHz")
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("ring frequency (GHz)")
    axes.plot([], [], "k-", label="b3 = 0")
    axes.plot([], [], "k--", label="b3 = 1")
    axes.set_title(f"Tuning curves at {corner}, extracted ring and replica\n{run}", fontsize=10)
    axes.legend(fontsize=7, ncol=3)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output, metadata={"Title": axes.get_title()})
    print(f"plot_tuning: wrote {output}")


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("log", help="ring bench output holding the frequency table")
    parser.add_argument("output", help="PNG to write")
    parser.add_argument("corner", nargs="?", default="tt")
    parser.add_argument("--run", default="ring bench", help="the run that made the table, for the title")
    options = parser.parse_args()
    main(options.log, options.output, options.corner, options.run)
