# Tests of the finger merge of extracted netlists

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import merge_fingers  # noqa: E402

NETLIST = """* test cell
.subckt cell A B G VSS
X0 A G B VSS sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=2u l=1u pre_layout=0
X1 B G A VSS sg13_lv_nmos ad=3p pd=8u as=5p ps=10u w=2u l=1u pre_layout=0
X2 A B A VSS sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=1u pre_layout=0
X3 VSS VSS VSS VSS sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=1u pre_layout=0
C0 A B 1.5e-15
.ends cell
""".splitlines()


def devices(lines):
    return [line for line in lines if line.startswith("X")]


def test_fingers_merge_with_their_areas_on_the_right_side():
    merged, count = merge_fingers.merge(NETLIST)
    first = [line for line in devices(merged) if line.startswith("X0 ")][0]
    params = dict(field.split("=") for field in first.split()[6:])
    # X1 is drawn the other way round, so its source area lands on the drain side
    assert merge_fingers.number(params["ad"]) == pytest.approx(1e-12 + 5e-12)
    assert merge_fingers.number(params["as"]) == pytest.approx(2e-12 + 3e-12)
    assert merge_fingers.number(params["w"]) == pytest.approx(4e-6)
    assert params["ng"] == "2"
    assert count == 2


def test_a_different_gate_stays_and_a_shorted_dummy_goes():
    merged, _ = merge_fingers.merge(NETLIST)
    names = [line.split()[0] for line in devices(merged)]
    assert names == ["X0", "X2"]
    assert any(line.startswith("C0 A B") for line in merged)


def test_garbled_parameters_fail():
    with pytest.raises(merge_fingers.MergeError):
        merge_fingers.merge(["X0 A G B VSS sg13_lv_nmos ad=1p w=2u l=1u junk"])
    with pytest.raises(merge_fingers.MergeError):
        merge_fingers.merge(["X0 A G B VSS sg13_lv_nmos ad=1q w=2u l=1u"])


def test_a_netlist_without_devices_fails(tmp_path):
    source = tmp_path / "empty.spice"
    source.write_text("* nothing\n.subckt empty A\n.ends\n")
    assert merge_fingers.main([str(source), str(tmp_path / "out.spice")]) == 1
