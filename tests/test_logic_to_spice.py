# Gate-level logic to SPICE

import json

import logic_to_spice
import pytest

LIBRARY = """
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
.ends
.subckt sky130_fd_sc_hd__nand2_1 A B VGND VNB VPB VPWR Y
.ends
.subckt sky130_fd_sc_hd__conb_1 HI LO VGND VNB VPB VPWR
.ends
"""


def netlist(cells, ports=None):
    ports = ports or {
        "a": {"direction": "input", "bits": [2]},
        "b": {"direction": "input", "bits": [3]},
        "y": {"direction": "output", "bits": [5]},
    }
    return {"modules": {"top": {"ports": ports, "cells": cells, "netnames": {"mid": {"bits": [4]}}},
                        "sky130_fd_sc_hd__conb_1": {"ports": {"HI": {"direction": "output"},
                                                               "LO": {"direction": "output"}}}}}


NAND_INV = {
    "g1": {"type": "sky130_fd_sc_hd__nand2_1", "connections": {"A": [2], "B": [3], "Y": [4]}},
    "g2": {"type": "sky130_fd_sc_hd__inv_1", "connections": {"A": [4], "Y": [5]}},
}


def test_known_netlist():
    text = logic_to_spice.convert(netlist(NAND_INV), logic_to_spice.read_cell_pins(LIBRARY), "top")
    lines = text.splitlines()
    assert lines[0] == ".subckt top a b y vdd vss"
    assert "xg1 a b vss vss vdd vdd mid sky130_fd_sc_hd__nand2_1" in lines
    assert "xg2 mid vss vss vdd vdd y sky130_fd_sc_hd__inv_1" in lines
    assert lines[-1] == ".ends top"


def test_pins_follow_the_library_not_the_netlist():
    library = LIBRARY.replace("nand2_1 A B VGND", "nand2_1 B A VGND")
    text = logic_to_spice.convert(netlist(NAND_INV), logic_to_spice.read_cell_pins(library), "top")
    assert "xg1 b a vss vss vdd vdd mid sky130_fd_sc_hd__nand2_1" in text.splitlines()


def test_constants_and_unused_outputs():
    cells = {"tie": {"type": "sky130_fd_sc_hd__conb_1", "connections": {"HI": [6]}},
             "g1": {"type": "sky130_fd_sc_hd__nand2_1", "connections": {"A": [6], "B": ["0"], "Y": [5]}}}
    text = logic_to_spice.convert(netlist(cells), logic_to_spice.read_cell_pins(LIBRARY), "top")
    assert "xg1 n6 vss vss vss vdd vdd y sky130_fd_sc_hd__nand2_1" in text.splitlines()
    assert "xtie n6 unused_tie_LO vss vss vdd vdd sky130_fd_sc_hd__conb_1" in text.splitlines()


def test_unknown_cell_fails():
    cells = {"g1": {"type": "sky130_fd_sc_hd__nor2_1", "connections": {"A": [2], "B": [3], "Y": [5]}}}
    with pytest.raises(logic_to_spice.NetlistError):
        logic_to_spice.convert(netlist(cells), logic_to_spice.read_cell_pins(LIBRARY), "top")


def test_open_input_fails():
    cells = {"g1": {"type": "sky130_fd_sc_hd__nand2_1", "connections": {"A": [2], "Y": [5]}}}
    with pytest.raises(logic_to_spice.NetlistError):
        logic_to_spice.convert(netlist(cells), logic_to_spice.read_cell_pins(LIBRARY), "top")


def test_output_tied_to_an_input_fails():
    ports = {"a": {"direction": "input", "bits": [2]}, "y": {"direction": "output", "bits": [2]}}
    with pytest.raises(logic_to_spice.NetlistError):
        logic_to_spice.convert(netlist({}, ports), logic_to_spice.read_cell_pins(LIBRARY), "top")


def test_garbled_json_fails(tmp_path):
    source = tmp_path / "bad.json"
    source.write_text('{"modules": {"top": ')
    library = tmp_path / "cells.spice"
    library.write_text(LIBRARY)
    assert logic_to_spice.main([str(source), str(library), str(tmp_path / "out.spice"), "--top", "top"]) == 1


def test_whole_file(tmp_path):
    source = tmp_path / "top.json"
    source.write_text(json.dumps(netlist(NAND_INV)))
    library = tmp_path / "cells.spice"
    library.write_text(LIBRARY)
    output = tmp_path / "out.spice"
    assert logic_to_spice.main([str(source), str(library), str(output), "--top", "top"]) == 0
    assert output.read_text().startswith("* top, written by scripts/logic_to_spice.py")
