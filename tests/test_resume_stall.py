"""Stalled resume in an interactive run"""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
from spicerun import FATAL, STALL, SimulationError, check_log  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


# Read the stall time from a real session log
def test_stall_time_from_log():
    text = (CASES / "resume_stall.log").read_text()
    print("reading the stalled resume of the duty trim session")
    found = STALL.search(text)
    assert found is not None
    assert float(found.group(1)) == pytest.approx(6.35613e-9, abs=1e-14)
    assert FATAL.search(text) is not None


# Keep every stall an error for the plain log check
def test_stall_still_fails_the_log_check():
    with pytest.raises(SimulationError):
        check_log("duty_trim", (CASES / "resume_stall.log").read_text(), 0)


# Match no other failure
@pytest.mark.parametrize("line", ["singular matrix: check node xosc.op0",
                                  "doAnalyses: TRAN:  Timestep too small; time = , timestep = 1e-24",
                                  "Timestep too large; time = 6.35613e-09"])
def test_other_failures_are_not_stalls(line):
    assert STALL.search(line) is None
