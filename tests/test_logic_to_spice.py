# Routed logic to SPICE

import json

import logic_to_spice
import pytest

NETLIST = {"modules": {"top": {"ports": {
    "a": {"direction": "input", "bits": [2]},
    "b": {"direction": "input", "bits": [3, 4]},
    "y": {"direction": "output", "bits": [5]},
}}}}

LAYOUT = """* NGSPICE file created from top.ext - technology: sky130A

.subckt sky130_fd_sc_hd__nand2_1 VNB VPB VGND VPWR A B Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.15
.ends

.subckt top VDD y b[1] a
+ b[0] VSS
xsky130_fd_sc_hd__nand2_1_0 VSS VDD VSS VDD a b[0]
+ mid sky130_fd_sc_hd__nand2_1
xsky130_fd_sc_hd__nand2_1_1 VSS VDD VSS VDD mid b[1] y sky130_fd_sc_hd__nand2_1
C0 mid VSS 1.5f
.ends
"""


def bits():
    return logic_to_spice.port_bits(NETLIST, "top")


def test_ports_follow_the_netlist():
    assert bits() == [("a", "a"), ("b_0", "b[0]"), ("b_1", "b[1]"), ("y", "y")]
    lines = logic_to_spice.wrap(LAYOUT, bits(), "top").splitlines()
    assert lines[-3] == ".subckt top a b_0 b_1 y vdd vss"
    assert lines[-2] == "xlayout vdd y b_1 a b_0 vss extracted_top"
    assert lines[-1] == ".ends top"


def test_cells_are_renamed_where_defined_and_used():
    text = logic_to_spice.wrap(LAYOUT, bits(), "top")
    assert ".subckt extracted_sky130_fd_sc_hd__nand2_1 VNB VPB VGND VPWR A B Y" in text
    assert ".subckt extracted_top VDD y b[1] a" in text
    assert "+ mid extracted_sky130_fd_sc_hd__nand2_1" in text
    assert "mid b[1] y extracted_sky130_fd_sc_hd__nand2_1" in text
    assert "sky130_fd_pr__pfet_01v8_hvt ad=0.1" in text
    assert "C0 mid VSS 1.5f" in text


def test_missing_pin_fails():
    layout = LAYOUT.replace("+ b[0] VSS", "+ VSS")
    with pytest.raises(logic_to_spice.NetlistError, match=r"b\[0\]"):
        logic_to_spice.wrap(layout, bits(), "top")


def test_unknown_pin_fails():
    layout = LAYOUT.replace("+ b[0] VSS", "+ b[0] VSS stray")
    with pytest.raises(logic_to_spice.NetlistError, match="stray"):
        logic_to_spice.wrap(layout, bits(), "top")


def test_missing_supply_fails():
    layout = LAYOUT.replace(".subckt top VDD y", ".subckt top y")
    with pytest.raises(logic_to_spice.NetlistError, match="VDD"):
        logic_to_spice.wrap(layout, bits(), "top")


def test_missing_top_fails():
    with pytest.raises(logic_to_spice.NetlistError):
        logic_to_spice.wrap(LAYOUT.replace(".subckt top ", ".subckt other "), bits(), "top")
    with pytest.raises(logic_to_spice.NetlistError):
        logic_to_spice.port_bits(NETLIST, "other")


def test_garbled_json_fails(tmp_path):
    source = tmp_path / "bad.json"
    source.write_text('{"modules": {"top": ')
    layout = tmp_path / "layout.spice"
    layout.write_text(LAYOUT)
    assert logic_to_spice.main([str(source), str(layout), str(tmp_path / "out.spice"), "--top", "top"]) == 1


def test_missing_layout_fails(tmp_path):
    source = tmp_path / "top.json"
    source.write_text(json.dumps(NETLIST))
    assert logic_to_spice.main([str(source), str(tmp_path / "none.spice"), str(tmp_path / "out.spice"),
                                "--top", "top"]) == 1


def test_whole_file(tmp_path):
    source = tmp_path / "top.json"
    source.write_text(json.dumps(NETLIST))
    layout = tmp_path / "layout.spice"
    layout.write_text(LAYOUT)
    output = tmp_path / "out.spice"
    assert logic_to_spice.main([str(source), str(layout), str(output), "--top", "top"]) == 0
    assert output.read_text().startswith("* top, written by scripts/logic_to_spice.py")
