# Finger merge of extracted netlists

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

from merge_fingers import NetlistError, merge_netlist, value  # noqa: E402

CASE = ROOT / "tests" / "cases" / "merge_fingers.spice"


def instances(text):
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("X") and "sg13_lv" in line:
            parameters = dict(word.split("=") for word in words[6:])
            found[words[0]] = (words[1:5], {key: text for key, text in parameters.items()})
    return found


def test_fingers_merge_with_areas_per_net():
    text, before, after = merge_netlist(CASE.read_text())
    assert (before, after) == (4, 2)
    devices = instances(text)
    nets, parameters = devices["X0"]
    assert nets == ["a", "g", "b", "vss"]
    assert value(parameters["w"]) == pytest.approx(15e-6)
    assert parameters["ng"] == "3"

    # X1 is turned round, so its source area belongs to net a
    assert value(parameters["ad"]) == pytest.approx(25e-12)
    assert value(parameters["as"]) == pytest.approx(38e-12)
    assert value(parameters["pd"]) == pytest.approx(50e-6)
    assert value(parameters["ps"]) == pytest.approx(76e-6)
    assert parameters["pre_layout"] == "0"


def test_other_gate_stays_apart():
    text, _, _ = merge_netlist(CASE.read_text())
    nets, parameters = instances(text)["X3"]
    assert nets == ["a", "h", "b", "vss"]
    assert parameters["ng"] == "1"
    assert value(parameters["w"]) == pytest.approx(5e-6)


def test_drain_order_does_not_matter():
    turned = CASE.read_text().replace("X0 a g b vss", "X0 b g a vss").replace(
        "ad=1p pd=2u as=2p ps=4u", "ad=2p pd=4u as=1p ps=2u")
    text, _, after = merge_netlist(turned)
    nets, parameters = instances(text)["X0"]
    assert after == 2
    assert nets == ["b", "g", "a", "vss"]
    assert value(parameters["ad"]) == pytest.approx(38e-12)
    assert value(parameters["as"]) == pytest.approx(25e-12)


def test_capacitors_and_resistors_pass_through():
    text, _, _ = merge_netlist(CASE.read_text())
    for line in ("C0 a vss 2.5e-15", "Cw1 a b 1.1f", "Rfloat0 net_1 0 1e15", "X4 a b vss rppd l=18u w=1u b=0"):
        assert line in text.splitlines()


def test_shorted_device_keeps_its_area():
    shorted = ".subckt x a vss\nX0 a a a vss sg13_lv_pmos ad=3p pd=6u as=0 ps=0 w=8u l=0.13u\n.ends x\n"
    text, _, _ = merge_netlist(shorted)
    _, parameters = instances(text)["X0"]
    assert value(parameters["ad"]) == pytest.approx(1.5e-12)
    assert value(parameters["as"]) == pytest.approx(1.5e-12)


@pytest.mark.parametrize("line", [
    "X9 a g b sg13_lv_nmos ad=1p pd=2u as=1p ps=2u w=5u l=0.5u",
    "X9 a g b vss sg13_lv_nmos ad=1p pd=2u as=1p ps=2u w=5q l=0.5u",
    "X9 a g b vss sg13_lv_nmos pd=2u as=1p ps=2u w=5u l=0.5u",
    "Q9 a b c npn",
    "C9 a vss",
])
def test_garbled_line_fails(line):
    text = CASE.read_text().replace(".ends cell", line + "\n.ends cell")
    with pytest.raises(NetlistError):
        merge_netlist(text)


def test_missing_file_fails(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "merge_fingers.py"),
                             str(tmp_path / "none.spice"), str(tmp_path / "out.spice")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert not (tmp_path / "out.spice").exists()
