# Tests of the mismatch groups

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import mismatch_groups  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def read(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def line_of(text, name):
    return next(line for line in text.splitlines() if line.split()[:1] == [name])


def test_the_kept_group_keeps_its_mismatch_and_the_others_lose_theirs():
    netlist = mismatch_groups.Netlist(read("mismatch_groups_mirror.spice"))
    groups = mismatch_groups.schematic_groups(netlist)
    assert groups["output_mirror"] == {"XMC": "output_mirror", "XMJB": "j_path", "XMJC": "j_path",
                                       "XMJP": "j_path", "XC1": "output_mirror"}
    text = netlist.silenced(groups, "j_path")
    assert "mm_ok" not in line_of(text, "XMJB")
    assert line_of(text, "XMC").endswith(" mm_ok=0")
    assert line_of(text, "XC1").endswith(" mm_ok=0")
    assert "mm_ok" not in netlist.silenced(groups, mismatch_groups.ALL)


def test_extracted_devices_take_the_group_of_their_schematic_device():
    schematic = mismatch_groups.Netlist(read("mismatch_groups_mirror.spice"))
    extracted = mismatch_groups.Netlist(read("mismatch_groups_mirror_extracted.spice"))
    groups = mismatch_groups.extracted_groups(extracted, schematic)["output_mirror"]
    assert groups == {"X0": "output_mirror", "X1": "j_path", "X2": "j_path", "X3": "j_path", "X4": "output_mirror"}
    text = extracted.silenced({"output_mirror": groups}, "output_mirror")
    assert line_of(text, "X1").endswith(" mm_ok=0")
    assert "mm_ok" not in line_of(text, "X0")


def test_a_device_in_no_group_fails():
    text = read("mismatch_groups_mirror.spice").replace(".ends", "XMNEW GC PB VDD VDD sg13_lv_pmos w=1u l=1u ng=1 m=1\n.ends")
    with pytest.raises(mismatch_groups.GroupError, match="XMNEW is in no group"):
        mismatch_groups.schematic_groups(mismatch_groups.Netlist(text))


def test_an_extracted_device_with_no_schematic_device_fails():
    extracted = read("mismatch_groups_mirror_extracted.spice").replace("w=6.4e-05 l=4u", "w=6.4e-05 l=2u")
    with pytest.raises(mismatch_groups.GroupError, match="X3 .* matches no schematic device"):
        mismatch_groups.extracted_groups(mismatch_groups.Netlist(extracted),
                                         mismatch_groups.Netlist(read("mismatch_groups_mirror.spice")))


def test_only_the_input_ota_moves_onto_its_copy():
    wiring = "xota_in VDD VSS INP_IN INN_IN GATE_IN PB PC NB NC PD ota\nxota_fb VDD VSS INP_FB INN_FB GATE_FB PB PC NB NC PD ota\n"
    split = mismatch_groups.split_wiring(wiring).splitlines()
    assert split[0].endswith(" ota_in") and split[1].endswith(" ota")


def test_a_netlist_outside_the_filter_is_left_out():
    netlist = mismatch_groups.Netlist(read("mismatch_groups_mirror.spice"))
    blocks = set(netlist.blocks)
    assert mismatch_groups.in_filter(netlist, blocks)
    assert mismatch_groups.in_filter(netlist, [])
    assert not mismatch_groups.in_filter(netlist, ["absent_block"])
