"""Tests of the reduction of extracted netlists"""
import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "layout" / "reduce.py"
spec = importlib.util.spec_from_file_location("reduce", SCRIPT)
reduce = importlib.util.module_from_spec(spec)
spec.loader.exec_module(reduce)

# Three fingers of one tail device, the middle one turned, and a device of other nets between them
TAIL = """.subckt stage a b vss
X0 vss g t vss sg13_hv_nmos ad=0.34p pd=2.68u as=0.19p ps=1.38u w=1u l=1u pre_layout=0
X1 t g vss vss sg13_hv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=1u pre_layout=0
Cw0 a b 1e-16
X2 a b vss vss sg13_lv_nmos ad=0.3p pd=2.6u as=0.3p ps=2.6u w=1u l=0.13u pre_layout=0
X3 vss g t vss sg13_hv_nmos ad=0.34p pd=2.68u as=0.19p ps=1.38u w=1u l=1u pre_layout=0
.ends stage
"""


def devices(text):
    return {line.split()[0]: line.split() for line in text.splitlines() if reduce.is_mos(line)}


def params(words):
    return dict(word.split("=") for word in words[6:])


# Merge fingers
def test_three_fingers_become_one_device_with_their_areas():
    merged = devices(reduce.merge(TAIL))
    assert sorted(merged) == ["X0", "X2"]
    tail = params(merged["X0"])
    assert merged["X0"][1:5] == ["vss", "g", "t", "vss"]
    assert tail["ng"] == "3" and float(tail["w"]) == pytest.approx(3e-6)
    # X1 is turned: its drain (0.19p on t) adds to the merged source t
    assert float(tail["ad"]) == pytest.approx(0.34e-12 + 0.19e-12 + 0.34e-12)
    assert float(tail["as"]) == pytest.approx(0.19e-12 + 0.19e-12 + 0.19e-12)
    assert float(tail["pd"]) == pytest.approx(2.68e-6 + 1.38e-6 + 2.68e-6)
    assert float(tail["ps"]) == pytest.approx(1.38e-6 + 1.38e-6 + 1.38e-6)
    assert tail["pre_layout"] == "0"


def test_other_lines_stay_in_place():
    lines = reduce.merge(TAIL).splitlines()
    assert lines[0] == ".subckt stage a b vss" and lines[-1] == ".ends stage"
    assert "Cw0 a b 1e-16" in lines
    assert params(devices(reduce.merge(TAIL))["X2"])["ng"] == "1"


def test_fingers_of_other_length_or_width_stay_apart():
    text = TAIL.replace("X3 vss g t vss sg13_hv_nmos ad=0.34p pd=2.68u as=0.19p ps=1.38u w=1u l=1u",
                        "X3 vss g t vss sg13_hv_nmos ad=0.34p pd=2.68u as=0.19p ps=1.38u w=2u l=1u")
    merged = devices(reduce.merge(text))
    assert params(merged["X0"])["ng"] == "2" and params(merged["X3"])["ng"] == "1"


# Refuse what it cannot read
@pytest.mark.parametrize("broken", [
    "X0 vss g t vss sg13_hv_nmos ad=0.34p pd=2.68u ps=1.38u w=1u l=1u",
    "X0 vss g t vss sg13_hv_nmos ad=0.34q pd=2.68u as=0.19p ps=1.38u w=1u l=1u",
    "X0 vss g t vss sg13_hv_nmos ad=0.34p pd=2.68u as=0.19p ps=1.38u w=2u l=1u ng=2",
    "X0 vss g t vss sg13_hv_nmos ad=0.34p pd=2.68u as ps=1.38u w=1u l=1u",
])
def test_garbled_device_fails(broken):
    with pytest.raises(reduce.NetlistError):
        reduce.merge(TAIL.replace(TAIL.splitlines()[1], broken))


# Ground small coupling
def test_small_coupling_goes_to_ground_at_both_ends():
    text = "Cw0 a b 5e-17\nCw1 a b 2e-16\nCw2 a vdda 1e-17\nCw3 b vss 3e-17\n"
    reduced, moved = reduce.ground_coupling(text)
    assert moved == 1
    assert reduced.splitlines() == ["Cw0a a vss 5e-17", "Cw0b b vss 5e-17", "Cw1 a b 2e-16", "Cw2 a vdda 1e-17",
                                    "Cw3 b vss 3e-17"]


def test_garbled_capacitor_fails():
    with pytest.raises(reduce.NetlistError):
        reduce.ground_coupling("Cw0 a b 5x-17\n")
