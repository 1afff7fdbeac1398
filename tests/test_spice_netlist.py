# Tests of the controller's SPICE writer

import json

import pytest

from fractia import spice_netlist

CASES = "tests/cases/spice_netlist"


def test_pins_follow_the_kit_order():
    text = spice_netlist.write_subckt(f"{CASES}/netlist.json", f"{CASES}/cells.spice", "top")
    lines = [line for line in text.splitlines() if not line.startswith("*")]
    assert lines[0] == ".subckt top a0 a1 y vddc vssd"
    assert lines[1] == "x0 n4 a0 vddc vssd sg13g2_inv_1"
    assert lines[2] == "x1 y n4 a1 vddc vssd sg13g2_nand2_1"
    assert lines[3] == ".ends top"


def test_constant_on_a_pin_fails(tmp_path):
    design = json.loads(open(f"{CASES}/netlist.json").read())
    design["modules"]["top"]["cells"]["u2"]["connections"]["B"] = ["1"]
    path = tmp_path / "netlist.json"
    path.write_text(json.dumps(design))
    with pytest.raises(ValueError, match="constant"):
        spice_netlist.write_subckt(path, f"{CASES}/cells.spice", "top")


def test_unknown_cell_fails(tmp_path):
    design = json.loads(open(f"{CASES}/netlist.json").read())
    design["modules"]["top"]["cells"]["u1"]["type"] = "nokit_inv_1"
    path = tmp_path / "netlist.json"
    path.write_text(json.dumps(design))
    with pytest.raises(ValueError, match="not a kit cell"):
        spice_netlist.write_subckt(path, f"{CASES}/cells.spice", "top")


def test_garbled_json_fails(tmp_path, capsys):
    path = tmp_path / "netlist.json"
    path.write_text("{\"modules\": ")
    out = tmp_path / "out.spice"
    assert spice_netlist.main([str(path), f"{CASES}/cells.spice", "top", str(out)]) == 1
    assert not out.exists()
