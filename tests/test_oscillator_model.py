"""Verilog-A oscillator model in ngspice"""
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from pllmeasure import crossings, read_table

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "tests/cases/oscillator_check.sp"
OSDI = ROOT / "build/model/oscillator.osdi"
WINDOWS = ((5e-9, 19.5e-9, 1.0), (25e-9, 39.5e-9, 1.5), (45e-9, 59.5e-9, 1.8))
RATIO = 32


def fit(v, a0, a1, a2, vref=1.25, low=0.85, high=1.65):
    """The deck's quadratic, extended past the window by its end slope."""
    end = min(max(v, low), high)
    u = end - vref
    return a0 + a1 * u + a2 * u * u + (a1 + 2 * a2 * u) * (v - end)


def expected(v, celsius=27.0):
    weight = (celsius + 40) / 165
    return (1 - weight) * fit(v, 3e9, 0.8e9, -0.2e9) + weight * fit(v, 2.4e9, 0.6e9, -0.1e9)


@pytest.fixture(scope="module")
def waves(tmp_path_factory):
    print("compiling the oscillator and running the check deck")
    done = subprocess.run(["make", "model"], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    folder = tmp_path_factory.mktemp("oscillator")
    (folder / "check.sp").write_text(DECK.read_text().replace("@OSDI@", str(OSDI)))
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    done = subprocess.run(["ngspice", "-b", "check.sp"], cwd=folder, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return read_table(folder / "oscillator_check.txt")


def test_expected_frequencies_differ():
    # The three points and the temperature weighting must not collapse to one value
    values = [expected(v) for _, _, v in WINDOWS]
    assert len({round(x) for x in values}) == 3
    assert expected(1.8) == pytest.approx(0.594 * 3.384e9 + 0.406 * 2.702e9, rel=1e-3)


@pytest.mark.parametrize("start, stop, vctrl", WINDOWS)
def test_fitted_frequency(waves, start, stop, vctrl):
    edges = crossings(waves["time"], waves["v(outp)"] - waves["v(outn)"], 0.0, "rise")
    edges = edges[(edges >= start) & (edges <= stop)]
    assert edges.size > 30
    measured = (edges.size - 1) / (edges[-1] - edges[0])
    print(f"vctrl {vctrl} V: {measured / 1e9:.6f} GHz against {expected(vctrl) / 1e9:.6f} GHz")
    assert measured == pytest.approx(expected(vctrl), rel=1e-4)


def test_divided_clock_counts_the_ratio(waves):
    time = waves["time"]
    ring = crossings(time, waves["v(outp)"] - waves["v(outn)"], 0.0, "rise")
    divided = crossings(time, waves["v(div)"], 0.6, "rise")
    assert divided.size >= 5
    counts = [int(np.count_nonzero((ring >= a) & (ring < b))) for a, b in zip(divided, divided[1:])]
    print(f"ring cycles in each divided cycle: {counts}")
    assert all(count == RATIO for count in counts)

    # Rises on a ring rising edge, with a stated edge of 50 ps
    nearest = np.array([ring[np.argmin(np.abs(ring - t))] for t in divided])
    assert np.max(np.abs(nearest - divided)) < 2e-12
    low = crossings(time, waves["v(div)"], 0.12, "rise")
    high = crossings(time, waves["v(div)"], 1.08, "rise")
    assert np.mean(high[:4] - low[:4]) == pytest.approx(50e-12, rel=0.1)


def test_divided_clock_is_vddl_high(waves):
    assert np.max(waves["v(div)"]) == pytest.approx(1.2, abs=1e-3)
    assert np.min(waves["v(div)"]) == pytest.approx(0.0, abs=1e-3)
