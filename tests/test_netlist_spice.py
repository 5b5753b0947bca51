"""Tests of the standard-cell SPICE writer"""

import copy
import json
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import netlist_spice as ns  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
LIBRARY = """
.subckt sg13g2_inv_1 Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends
.SUBCKT sg13g2_nand2_1 Y A B VDD VSS
XN0 N1 A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XN1 Y B N1 VSS sg13_lv_nmos w=0.74u l=0.13u
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XP1 Y B VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends
"""


def small():
    with open(os.path.join(CASES, "netlist_small.json")) as handle:
        return json.load(handle)


def test_pins_follow_the_library_order():
    print("writer: instance nodes in the cells' SPICE pin order, supplies by name")
    text = ns.write_spice(small(), "kt_small", "VDD VSS A B Y".split(), ns.cell_pins(LIBRARY))
    lines = text.splitlines()
    assert lines[0] == ".subckt kt_small VDD VSS A B Y"
    nand = next(line for line in lines if line.endswith("sg13g2_nand2_1")).split()
    inv = next(line for line in lines if line.endswith("sg13g2_inv_1")).split()
    assert nand[1:6] == [nand[1], "A", "B", "VDD", "VSS"]
    assert inv[1:5] == ["Y", nand[1], "VDD", "VSS"]
    assert any(line.startswith("Cw_") for line in lines)


def test_unknown_cell_and_open_pin_fail():
    print("writer: a cell missing from the library or an open pin fails")
    netlist = small()
    netlist["modules"]["kt_small"]["cells"]["u_inv"]["type"] = "sg13g2_inv_9"
    with pytest.raises(ValueError):
        ns.write_spice(netlist, "kt_small", "VDD VSS A B Y".split(), ns.cell_pins(LIBRARY))
    netlist = small()
    del netlist["modules"]["kt_small"]["cells"]["u_nand"]["connections"]["B"]
    with pytest.raises(ValueError):
        ns.write_spice(netlist, "kt_small", "VDD VSS A B Y".split(), ns.cell_pins(LIBRARY))


def test_port_lists_must_agree():
    print("writer: a port missing from either side fails")
    with pytest.raises(ValueError):
        ns.write_spice(small(), "kt_small", "VDD VSS A Y".split(), ns.cell_pins(LIBRARY))
    with pytest.raises(ValueError):
        ns.write_spice(small(), "kt_small", "VDD VSS A B Y Z".split(), ns.cell_pins(LIBRARY))


def test_garbled_json_fails(tmp_path):
    print("writer: a garbled netlist file fails")
    bad = tmp_path / "bad.json"
    bad.write_text("{ not json")
    library = tmp_path / "cells.spice"
    library.write_text(LIBRARY)
    with pytest.raises(json.JSONDecodeError):
        ns.main([str(bad), str(library), "--top", "kt_small", "--ports", "VDD VSS A B Y", "--output", str(tmp_path / "out.sp")])


def test_transistor_count():
    print("writer: two transistors of the inverter and four of the nand gate make six")
    counts = ns.cell_transistors(LIBRARY)
    assert counts == {"sg13g2_inv_1": 2, "sg13g2_nand2_1": 4}
    assert ns.transistor_count(small(), "kt_small", counts) == 6
    netlist = small()
    netlist["modules"]["kt_small"]["cells"]["u_inv"]["type"] = "sg13g2_inv_9"
    with pytest.raises(ValueError):
        ns.transistor_count(netlist, "kt_small", counts)


def test_transistor_bound(tmp_path):
    print("writer: a bound below the count fails and writes nothing, one at the count passes")
    library = tmp_path / "cells.spice"
    library.write_text(LIBRARY)
    source = os.path.join(CASES, "netlist_small.json")
    output = tmp_path / "out.sp"
    common = [source, str(library), "--top", "kt_small", "--ports", "VDD VSS A B Y", "--output", str(output)]
    assert ns.main(common + ["--max-transistors", "5"]) == 1
    assert not output.exists()
    assert ns.main(common + ["--max-transistors", "6"]) == 0
    assert "* 2 cells, 6 transistors" in output.read_text()
