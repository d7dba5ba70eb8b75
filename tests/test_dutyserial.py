"""Serial duty trim bench readings"""
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import dutyserial  # noqa: E402
import dutytrim  # noqa: E402
from pllmeasure import MeasurementError  # noqa: E402

VDDL = 1.2
DECISIONS = [1, 0, 0, 1, 1, 0, 0, 0, 1, 1]


def rtl_parameter(name):
    text = (ROOT / "rtl/duty_trim.sv").read_text()
    found = re.search(rf"parameter int {name}\s*=\s*(\d+)", text)
    assert found, f"rtl/duty_trim.sv has no parameter {name}"
    return int(found.group(1))


def trial_values(decisions):
    """The trial value of each decision and the stored value, as the logic alternates its two searches."""
    searches = [dutytrim.Search(swap) for swap in (0, 1)]
    values = []
    for index, dec in enumerate(decisions):
        search = searches[index % 2]
        values.append(dutytrim.value_of(search.trial()))
        search.decide(dec)
    return values, dutytrim.stored(searches[0].code, searches[1].code)


def logic_run(decisions, applied=None, dec_levels=None):
    """A record of the serial deck: buffer 0 at 50% duty, the logic's codes and dec at the detector."""
    plan = dutyserial.schedule()
    values, stored = trial_values(decisions)
    applied = applied or values
    dec_levels = dec_levels or [VDDL * dec for dec in decisions]
    time = np.arange(0, plan["stop"] + 2e-9, dutyserial.PERIOD / 16)
    positive = 0.15 * np.sin(2 * np.pi * time / dutyserial.PERIOD)
    data = {"time": time, "v(i0p)": 2.35 + positive, "v(i0n)": 2.35 - positive,
            "v(xdet.mean0p)": np.full_like(time, 2.35), "v(xdet.mean0n)": np.full_like(time, 2.35)}
    for name in ["v(dec)", "v(swap)", "v(busy)", "v(finished)"] + [f"v(s{bit})" for bit in range(4)]:
        data[name] = np.zeros_like(time)
    code = np.zeros(time.size, dtype=int)
    for index, change in enumerate(plan["changes"]):
        after = time >= change
        code[after] = applied[index]
        data["v(swap)"][after] = VDDL * (index % 2)
        data["v(dec)"][time >= change + 5e-9] = dec_levels[index]
    code[time >= plan["store"]] = stored
    data["v(swap)"][time >= plan["store"]] = 0
    data["v(busy)"][time >= plan["changes"][0] - 10e-9] = VDDL
    for bit in range(dutyserial.BITS):
        data[f"v(t{bit})"] = VDDL * np.array([dutytrim.buffer_bits(int(value))[bit] for value in code], dtype=float)
    return data, plan, stored


def test_schedule_follows_the_rtl():
    print("schedule against rtl/duty_trim.sv")
    assert dutyserial.SETTLE == rtl_parameter("SETTLE")
    assert dutyserial.PIPE == rtl_parameter("PIPE")
    plan = dutyserial.schedule()
    assert len(plan["changes"]) == len(plan["samples"]) == 2 * dutytrim.BITS
    # The comparator decides SETTLE + 1 edges after the change, and the synchroniser takes it at the next edge
    for change, sample in zip(plan["changes"], plan["samples"]):
        assert sample - change == pytest.approx((dutyserial.SETTLE + 2) * dutyserial.CYCLE)
    assert plan["store"] > plan["samples"][-1]


def test_serial_reads_a_consistent_run():
    print("serial run whose codes follow dec")
    data, plan, stored = logic_run(DECISIONS)
    steps, codes, final, duty, swing = dutyserial.serial(data, VDDL, plan)
    assert final == stored
    assert [step["dec"] for step in steps] == DECISIONS
    assert duty == pytest.approx(50.0, abs=0.01)
    assert swing == pytest.approx(0.3, abs=1e-6)


def test_serial_fails_when_the_codes_do_not_follow_dec():
    print("planted: the logic applies a code that the decisions do not lead to")
    values, _ = trial_values(DECISIONS)
    wrong = list(values)
    wrong[4] += 1
    data, plan, _ = logic_run(DECISIONS, applied=wrong)
    with pytest.raises(MeasurementError, match="decision 5"):
        dutyserial.serial(data, VDDL, plan)


def test_serial_fails_without_a_decision():
    print("planted: dec between the rails at one decision")
    levels = [VDDL * dec for dec in DECISIONS]
    levels[3] = VDDL / 2
    data, plan, _ = logic_run(DECISIONS, dec_levels=levels)
    with pytest.raises(MeasurementError, match="not a logic level"):
        dutyserial.serial(data, VDDL, plan)


def test_serial_fails_on_a_short_run():
    print("planted: the run ends before the stored code is read")
    data, plan, _ = logic_run(DECISIONS)
    keep = data["time"] < plan["store"]
    data = {name: values[keep] for name, values in data.items()}
    with pytest.raises(MeasurementError, match="ended"):
        dutyserial.serial(data, VDDL, plan)


def test_sweep_covers_every_code_once():
    print("code sweep of the parallel search")
    windows = dutyserial.sweep_windows()
    assert sorted(window["value"] for window in windows) == list(range(-15, 16))
    for before, after in zip(windows, windows[1:]):
        assert after["start"] == pytest.approx(before["end"])
        settle = after["begin"] - after["start"]
        signed = (before["value"] < 0) != (after["value"] < 0)
        assert settle == pytest.approx(dutyserial.SIGN_SETTLE if signed else dutyserial.SWEEP_SETTLE)
