"""Verilog-A oscillator bank in ngspice"""
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from pllmeasure import crossings, read_table

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "tests/cases/oscillator_bank_check.sp"
OSDI = ROOT / "build/model/oscillator_bank.osdi"

# Segments of the deck: start, stop, frequency of the selected fit, ratio from m1 m0
SEGMENTS = ((4e-9, 19.5e-9, 3.5e9, 24), (24e-9, 39.5e-9, 2.0e9, 28),
            (44e-9, 59.5e-9, 2.0e9 + 0.5e9 * 0.4 + 0.1e9 * 0.16, 32))


@pytest.fixture(scope="module")
def waves(tmp_path_factory):
    print("compiling the oscillator bank and running the check deck")
    done = subprocess.run(["make", "model"], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    folder = tmp_path_factory.mktemp("bank")
    (folder / "check.sp").write_text(DECK.read_text().replace("@OSDI@", str(OSDI)))
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    done = subprocess.run(["ngspice", "-b", "check.sp"], cwd=folder, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return read_table(folder / "oscillator_bank_check.txt")


@pytest.mark.parametrize("start, stop, expected, ratio", SEGMENTS)
def test_codes_select_the_fit(waves, start, stop, expected, ratio):
    edges = crossings(waves["time"], waves["v(outp)"] - waves["v(outn)"], 0.0, "rise")
    edges = edges[(edges >= start) & (edges <= stop)]
    assert edges.size > 20
    measured = (edges.size - 1) / (edges[-1] - edges[0])
    print(f"{start * 1e9:.0f} to {stop * 1e9:.1f} ns: {measured / 1e9:.6f} GHz against {expected / 1e9:.6f} GHz")
    assert measured == pytest.approx(expected, rel=1e-4)


@pytest.mark.parametrize("start, stop, expected, ratio", SEGMENTS)
def test_ratio_follows_the_counter_code(waves, start, stop, expected, ratio):
    time = waves["time"]
    cycles = np.interp([start, stop], time, waves["v(cycles)"])
    divided = crossings(time, waves["v(div)"], 0.6, "rise")
    divided = divided[(divided >= start) & (divided <= stop)]
    count = divided.size
    ring = cycles[1] - cycles[0]
    print(f"{ring:.2f} ring cycles and {count} divided edges, ratio {ratio}")
    assert abs(ring / ratio - count) <= 1.0
    if count >= 2:
        between = np.interp(divided, time, waves["v(cycles)"])
        assert np.allclose(np.diff(between), ratio, atol=0.01)
