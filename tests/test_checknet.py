"""Block netlist rules"""
import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import checknet  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "netlists"


def as_block(tmp_path, case):
    target = tmp_path / "lf.spice"
    shutil.copy(CASES / f"{case}.spice", target)
    return target


def test_clean_block_passes(tmp_path):
    assert checknet.check(as_block(tmp_path, "lf")) == []


@pytest.mark.parametrize("case, words", [
    ("own_multiplier", "m= on an own subcircuit"),
    ("ideal_cap", "plain capacitor"),
    ("ideal_source", "ideal element"),
    ("swapped_ports", "ports"),
    ("foreign_device", "unknown device rnokit"),
])
def test_faults_are_found(tmp_path, case, words):
    faults = checknet.check(as_block(tmp_path, case))
    assert len(faults) == 1 and words in faults[0]


def test_no_files_fails():
    assert checknet.main([]) == 1
