# ------------------------------------------------------------------------------
# test_fingers.py  Finger merge of extracted netlists
# ------------------------------------------------------------------------------
import re

import pytest

from bucina import ngspice
from tools import fingers
from tools.fingers import NetlistError
from conftest import CASES

CASE = (CASES / "fingers.spice").read_text()


def instances(text):
    return [line.split() for line in text.split("\n") if line[:1] in ("x", "X")]


def parameters(words):
    return {key: ngspice.spice_number(text) for key, text in (word.split("=") for word in words[6:])}


def test_switch_fingers_become_one_device_with_their_junctions():
    merged = instances(fingers.merge(CASE))
    assert len(merged) == 3
    switch = next(words for words in merged if words[2] == "g")
    values = parameters(switch)
    assert switch[1:5] == ["a", "g", "b", "vss"]
    assert values["m"] == 4
    assert values["w"] == pytest.approx(2e-6)

    # a holds 0.38 + 0.38 + 0.38 + 0.68 pF um^2, b the other four ends
    assert values["ad"] * 4 == pytest.approx((0.38 + 0.38 + 0.38 + 0.68) * 1e-12)
    assert values["as"] * 4 == pytest.approx((0.68 + 0.38 + 0.38 + 0.38) * 1e-12)
    assert values["pd"] * 4 == pytest.approx((2.38 + 2.38 + 2.38 + 4.68) * 1e-6)


def test_unequal_devices_and_other_lines_stay():
    merged = fingers.merge(CASE)
    assert "Cw0 a vss 1.5e-15" in merged
    assert ".ends fingers" in merged
    inverter = [words for words in instances(merged) if words[1] == "y"]
    assert sorted(words[5] for words in inverter) == ["sg13_lv_nmos", "sg13_lv_pmos"]
    assert all(parameters(words)["m"] == 1 for words in inverter)


def test_merged_switch_has_the_fingers_capacitance(simulate):
    folder = simulate("fingers_ac", header=ngspice.typical_header(), devices=CASE,
                      merged=fingers.merge(CASE).replace(".subckt fingers", ".subckt merged"))
    found = dict(re.findall(r"^(\w+)\s*=\s*(\S+)", (folder / "fingers_ac.log").read_text(), re.M))
    assert float(found["fingers_ff"]) > 5
    assert float(found["merged_ff"]) == pytest.approx(float(found["fingers_ff"]), rel=1e-6)


def test_fingers_of_two_subcircuits_stay_apart():
    second = CASE.replace(".subckt fingers", ".subckt other").replace(".ends fingers", ".ends other")
    merged = fingers.merge(CASE + "\n" + second)
    switches = [words for words in instances(merged) if words[2] == "g"]
    assert len(switches) == 2
    assert all(parameters(words)["m"] == 4 for words in switches)


@pytest.mark.parametrize("line", [
    "X0 a g b vss sg13_lv_nmos ad=0.38p w=2u l=0.13u m=2",
    "X0 a g b vss sg13_lv_nmos ad=0.38x w=2u l=0.13u",
    "X0 a g b vss sg13_lv_nmos 2u l=0.13u",
])
def test_garbled_devices_fail(line):
    with pytest.raises(NetlistError):
        fingers.merge(line)
