"""Tests of the wrdata reader"""
from pathlib import Path

import numpy as np
import pytest

from pllmeasure import MeasurementError, duty_cycle, frequency, power_mw, read_table

CASES = Path(__file__).resolve().parent / "cases"
HEADER = " time            v(a)            v(b)\n"


def write(folder, text, name="table.txt"):
    path = folder / name
    path.write_text(text)
    return path


# Read a table that ngspice wrote
def test_ngspice_pulse_table():
    table = read_table(CASES / "pulse_table.txt")
    assert list(table) == ["time", "v(p)", "v(n)", "i(vdd)"]
    time = table["time"]
    assert time.size == 341
    assert time[0] == 0 and time[-1] == pytest.approx(50e-9, rel=1e-12)
    assert np.all(table["i(vdd)"] == pytest.approx(-2.5e-3))
    # The deck beside the table: 100 MHz, 45 % duty, 2.5 V over 1 kOhm
    assert frequency(time, table["v(p)"] - table["v(n)"]) == pytest.approx(100e6, rel=1e-9)
    assert duty_cycle(time, table["v(p)"], table["v(n)"]) == pytest.approx(45.0, abs=1e-6)
    assert power_mw(time, [table["i(vdd)"]], [2.5], 0, 50e-9) == pytest.approx(6.25, rel=1e-9)


def test_round_trip(tmp_path):
    path = write(tmp_path, HEADER + " 0.0 1.0 -2.0\n 1.0e-9 1.5 -2.5\n\n 2.0e-9 2.0 -3.0 \n")
    table = read_table(path)
    assert list(table) == ["time", "v(a)", "v(b)"]
    assert np.array_equal(table["time"], [0.0, 1e-9, 2e-9])
    assert np.array_equal(table["v(a)"], [1.0, 1.5, 2.0])
    assert np.array_equal(table["v(b)"], [-2.0, -2.5, -3.0])


def test_unordered_sweep_allowed_when_asked(tmp_path):
    path = write(tmp_path, " v-sweep v(a)\n 1.0 3.0\n 0.5 2.0\n 0.0 1.0\n")
    assert np.array_equal(read_table(path, ordered=False)["v-sweep"], [1.0, 0.5, 0.0])
    with pytest.raises(MeasurementError, match="not strictly increasing"):
        read_table(path)


# Reject missing and garbled tables
@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    ("\n\n", "empty"),
    (HEADER, "0 data rows"),
    (HEADER + " 0.0 1.0 2.0\n", "1 data rows"),
    (HEADER + " 0.0 1.0 2.0\n 1e-9 1.0\n", "2 columns for 3 names"),
    (HEADER + " 0.0 1.0 2.0\n 1e-9 1.0 2.0 3.0\n", "4 columns for 3 names"),
    (HEADER + " 0.0 1.0 2.0\n 1e-9 1.0 abc\n", "garbled"),
    (HEADER + " 0.0 1.0 2.0\n 1e-9 1.0 2.0\nError: timestep too small\n", "garbled|columns"),
    (HEADER + " 0.0 1.0 2.0\n 1e-9 nan 2.0\n", "non-finite"),
    (HEADER + " 0.0 1.0 2.0\n 1e-9 inf 2.0\n", "non-finite"),
    (HEADER + " 0.0 1.0 2.0\n 2e-9 1.0 2.0\n 1e-9 1.0 2.0\n", "not strictly increasing"),
    (HEADER + " 0.0 1.0 2.0\n 0.0 1.0 2.0\n", "not strictly increasing"),
    (" 0.0 1.0 2.0\n 1e-9 1.0 2.0\n 2e-9 1.0 2.0\n", "not a header"),
    (" time v(a) v(a)\n 0.0 1.0 2.0\n 1e-9 1.0 2.0\n", "repeats"),
    (" time\n 0.0\n 1e-9\n", "at least 2"),
    (HEADER + " 0.0 1.0 2.0\n 1e-9 1.0 2.0\n time v(a) v(b)\n 0.0 1.0 2.0\n", "garbled"),
])
def test_garbled_table_fails(tmp_path, text, message):
    with pytest.raises(MeasurementError, match=message):
        read_table(write(tmp_path, text))


def test_missing_table_fails(tmp_path):
    with pytest.raises(MeasurementError, match="missing"):
        read_table(tmp_path / "absent.txt")
    with pytest.raises(MeasurementError, match="missing"):
        read_table(tmp_path)
    with pytest.raises(MeasurementError, match="missing"):
        read_table(None)


def test_binary_table_fails(tmp_path):
    path = tmp_path / "table.raw"
    path.write_bytes(b"\xff\xfe\x00binary")
    with pytest.raises(MeasurementError):
        read_table(path)


# Summarise tables from the command line
def test_command_line(capsys, tmp_path):
    from pllmeasure.__main__ import main
    assert main([str(CASES / "pulse_table.txt"), "--diff", "v(p)", "v(n)"]) == 0
    output = capsys.readouterr().out
    assert "v(p) - v(n): 1e+08 Hz, duty 45.000 %" in output
    assert main([str(tmp_path / "absent.txt")]) == 1
    assert "missing" in capsys.readouterr().err
    assert main([str(CASES / "pulse_table.txt"), "--diff", "v(p)", "v(q)"]) == 1
