# Phase glitch check

import json

import glitch_check
import pytest

IN, OUT = "input", "output"
FLOP = {"CLK": IN, "D": IN, "RESET_B": IN, "Q": OUT}


def cell(kind, directions, **connections):
    return {"type": f"sky130_fd_sc_hd__{kind}", "port_directions": directions,
            "connections": {pin: [bit] for pin, bit in connections.items()}}


def netlist(extra):
    # clk (2) clocks r0 directly and r1 through a buffer; g sits behind the clock gate
    cells = {
        "r0": cell("dfrtp_1", FLOP, CLK=2, D=20, RESET_B=21, Q=10),
        "clock_buffer": cell("clkbuf_1", {"A": IN, "X": OUT}, A=2, X=3),
        "r1": cell("dfrtn_1", {"CLK_N": IN, "D": IN, "RESET_B": IN, "Q": OUT}, CLK_N=3, D=20, RESET_B=21, Q=11),
        "gate": cell("dlclkp_1", {"CLK": IN, "GATE": IN, "GCLK": OUT}, CLK=2, GATE=20, GCLK=4),
        "g": cell("dfrtp_1", FLOP, CLK=4, D=20, RESET_B=21, Q=12),
    }
    cells.update(extra)
    return {"modules": {"top": {"ports": {
        "clk": {"direction": IN, "bits": [2]},
        "d": {"direction": IN, "bits": [20]},
        "rst_n": {"direction": IN, "bits": [21]},
        "y": {"direction": OUT, "bits": [30]},
        "z": {"direction": OUT, "bits": [31]},
    }, "cells": cells}}}


NAND = {"A": IN, "B": IN, "Y": OUT}
INV = {"A": IN, "Y": OUT}


def run(extra, outputs=("y",)):
    return glitch_check.check(netlist(extra), "top", "clk", list(outputs))


def test_tree_passes():
    checked, registers, faults = run({"n1": cell("nand2_1", NAND, A=10, B=11, Y=30)})
    assert (checked, registers, faults) == (1, 2, [])


def test_reconvergent_register_fails():
    extra = {"i1": cell("clkinv_1", INV, A=10, Y=40),
             "n1": cell("nand2_1", NAND, A=40, B=10, Y=30)}
    assert run(extra)[2] == ["y reads register r0 along 2 paths"]


def test_each_output_is_judged_alone():
    # r0 reaches y once and z once, which is no fault; z also reads r1 twice
    extra = {"n1": cell("nand2_1", NAND, A=10, B=11, Y=30),
             "i1": cell("clkinv_1", INV, A=11, Y=41),
             "n2": cell("nand2_1", NAND, A=10, B=41, Y=42),
             "n3": cell("nand2_1", NAND, A=42, B=11, Y=31)}
    assert run(extra, ("y", "z"))[2] == ["z reads register r1 along 2 paths"]
    assert run(extra, ("z", "y"))[2] == ["z reads register r1 along 2 paths"]


def test_xor_fails():
    extra = {"x1": cell("xor2_1", {"A": IN, "B": IN, "X": OUT}, A=10, B=11, X=30)}
    assert run(extra)[2] == ["x1 (sky130_fd_sc_hd__xor2_1) reads an input more than once"]


def test_gated_register_is_not_counted():
    extra = {"i1": cell("clkinv_1", INV, A=12, Y=40),
             "n1": cell("nand2_1", NAND, A=40, B=12, Y=30)}
    assert run(extra)[2] == []


def test_missing_port_fails():
    with pytest.raises(glitch_check.NetlistError):
        run({}, ("w",))
    with pytest.raises(glitch_check.NetlistError):
        glitch_check.check(netlist({}), "top", "clock", ["y"])


def test_no_register_on_the_clock_fails():
    design = netlist({})
    for name in ("r0", "r1", "clock_buffer"):
        del design["modules"]["top"]["cells"][name]
    with pytest.raises(glitch_check.NetlistError):
        glitch_check.check(design, "top", "clk", ["y"])


def test_main(tmp_path):
    good = tmp_path / "good.json"
    good.write_text(json.dumps(netlist({"n1": cell("nand2_1", NAND, A=10, B=11, Y=30)})))
    assert glitch_check.main([str(good), "--top", "top", "--clock", "clk", "--outputs", "y"]) == 0
    bad = tmp_path / "bad.json"
    bad.write_text(json.dumps(netlist({"x1": cell("xor2_1", {"A": IN, "B": IN, "X": OUT}, A=10, B=11, X=30)})))
    assert glitch_check.main([str(bad), "--top", "top", "--clock", "clk", "--outputs", "y"]) == 1


def test_garbled_or_missing_input_fails(tmp_path):
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"modules": {"top": ')
    assert glitch_check.main([str(garbled), "--top", "top", "--clock", "clk", "--outputs", "y"]) == 1
    missing = tmp_path / "none.json"
    assert glitch_check.main([str(missing), "--top", "top", "--clock", "clk", "--outputs", "y"]) == 1
