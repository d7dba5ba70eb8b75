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


def sweep_run(mean_mv, swing=0.28, held=None):
    """A record of the sweep deck: buffer 0 as a sine whose mean follows mean_mv(value), each code in its window.

    A sine's mean is its offset, so the duty at its crossings follows the mean but is never read by the search.
    """
    windows = dutyserial.sweep_windows()
    time = np.arange(0, windows[-1]["end"] + 1e-9, dutyserial.PERIOD / 40)
    offset = np.zeros_like(time)
    code = np.zeros(time.size, dtype=int)
    for window in windows:
        inside = time >= window["start"]
        offset[inside] = mean_mv(window["value"]) / 1e3
        code[inside] = window["value"]
    if held:
        code[time >= held[0]] = held[1]
    difference = 2 * swing * np.sin(2 * np.pi * time / dutyserial.PERIOD + 0.3) + offset
    data = {"time": time, "v(i0p)": 2.3 + difference / 2, "v(i0n)": 2.3 - difference / 2,
            "v(xdet.mean0p)": np.full_like(time, 2.31), "v(xdet.mean0n)": np.full_like(time, 2.30)}
    for bit in range(dutyserial.BITS):
        data[f"v(t{bit})"] = VDDL * np.array([dutytrim.buffer_bits(int(value))[bit] for value in code], dtype=float)
    return data


def test_parallel_decides_on_the_mean_in_mv():
    print("parallel search on a sweep whose mean moves 7.3 mV a code, trip points of make duty-serial")
    plant = lambda value: 3.09 + 7.3 * value  # noqa: E731
    readings, codes = dutyserial.parallel(sweep_run(plant), VDDL, (16.43, -16.93))
    for value in (-15, -3, 0, 1, 15):
        assert readings[value]["mean"] == pytest.approx(plant(value), abs=0.05)
    assert readings[0]["filter"] == pytest.approx(10.0, abs=1e-6)
    # The mean crosses +16.43 mV between +1 and +2, and -16.93 mV between -3 and -2
    assert [dutytrim.value_of(code) for code in codes] == [1, -3]
    assert dutytrim.stored(*codes) == 0


def test_parallel_follows_the_trip_points():
    print("parallel search with the trip points moved by two steps")
    plant = lambda value: 3.09 + 7.3 * value  # noqa: E731
    _, codes = dutyserial.parallel(sweep_run(plant), VDDL, (16.43 + 14.6, -16.93 - 14.6))
    assert [dutytrim.value_of(code) for code in codes] == [3, -5]


def test_parallel_fails_on_a_wrong_code():
    print("planted: the sweep holds a code that its schedule does not")
    window = dutyserial.sweep_windows()[5]
    data = sweep_run(lambda value: 7.3 * value, held=(window["start"] + 1e-9, 9))
    with pytest.raises(MeasurementError, match="held code"):
        dutyserial.parallel(data, VDDL, (16.43, -16.93))


@pytest.mark.parametrize("serial_codes, parallel_codes, differences", [
    ((17, 13), (17, 13), [0, 0, 0]), ((17, 13), (18, 12), [-1, 1, 0]), ((16, 14), (17, 13), [-1, 1, 0])])
def test_agreement_within_one_step(serial_codes, parallel_codes, differences):
    print(f"serial {serial_codes} against parallel {parallel_codes}")
    assert dutyserial.agreement(serial_codes, parallel_codes) == differences


@pytest.mark.parametrize("serial_codes, parallel_codes, named", [
    ((17, 13), (21, 8), "swap-0 search -4, swap-1 search \\+5"),
    ((17, 13), (17, 11), "swap-1 search \\+2"),
    ((17, 13), (19, 12), "swap-0 search -2")])
def test_agreement_fails_beyond_one_step(serial_codes, parallel_codes, named):
    print(f"planted: serial {serial_codes} against parallel {parallel_codes}")
    with pytest.raises(MeasurementError, match=named):
        dutyserial.agreement(serial_codes, parallel_codes)


def test_agreement_names_the_stored_code():
    print("planted: both searches four steps off the same way")
    with pytest.raises(MeasurementError, match="swap-0 search -4, swap-1 search -4, stored code -3"):
        dutyserial.agreement((17, 13), (21, 17))
