"""Plot the output phase noise of the jitter budget by source"""
import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import jitter  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table", help="jitter_spectrum.txt that the model bench wrote")
    parser.add_argument("--run", required=True, help="the run that made the table, printed on the plot")
    parser.add_argument("--out", default=str(ROOT / "doc/plots/phase_noise.png"))
    options = parser.parse_args()

    # Read the densities at the output, one column a source
    print(f"reading {options.table}", flush=True)
    path = Path(options.table)
    header = path.read_text().splitlines()[0].lstrip("# ").split()
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != len(header) or header[0] != "frequency":
        raise SystemExit(f"{path} is not a jitter spectrum table")
    names = [name.replace("_", " ") for name in header[1:]]
    if sorted(names) != sorted(jitter.SOURCES):
        raise SystemExit(f"{path} names the sources {names}, not {list(jitter.SOURCES)}")
    f = data[:, 0]
    total = data[:, 1:].sum(axis=1)

    # Draw L(f) of each source and the sum over the integration band
    figure, axes = plt.subplots(figsize=(7, 4.2))
    for k, name in enumerate(names):
        rms = jitter.integrated_jitter(f, data[:, k + 1], 3.2e9) * 1e12
        axes.semilogx(f, jitter.single_sideband(data[:, k + 1]), label=f"{name} ({rms:.2f} ps)")
    rms = jitter.integrated_jitter(f, total, 3.2e9) * 1e12
    axes.semilogx(f, jitter.single_sideband(total), "k", linewidth=2, label=f"sum ({rms:.2f} ps)")
    axes.axvspan(*jitter.BAND, color="0.93", zorder=0)
    axes.set_xlim(f[0], f[-1])
    axes.set_ylim(-170, max(-60, float(np.max(jitter.single_sideband(total))) + 5))
    axes.set_xlabel("offset from 3.2 GHz (Hz)")
    axes.set_ylabel("L(f) at the output (dBc/Hz)")
    axes.set_title(f"Phase noise by source, estimate from .noise and the ISF\n{options.run}", fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, loc="lower left")
    figure.tight_layout()
    figure.savefig(options.out, dpi=90, metadata={"Title": axes.get_title().replace("\n", ", ")})
    print(f"wrote {options.out}, sum {rms:.3f} ps from {jitter.BAND[0]:g} to {jitter.BAND[1]:g} Hz", flush=True)


if __name__ == "__main__":
    main()
