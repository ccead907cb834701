import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import netlist_to_spice  # noqa: E402

CELL_PINS = {"sg13g2_inv_1": ["Y", "A", "VDD", "VSS"],
             "sg13g2_nand2_1": ["Y", "A", "B", "VDD", "VSS"]}


def netlist(cells):
    return {"modules": {"top": {
        "ports": {"a": {"bits": [2]}, "b": {"bits": [3]}, "y": {"bits": [4]}},
        "netnames": {"a": {"bits": [2]}, "b": {"bits": [3]}, "y": {"bits": [4]},
                     "$abc$1": {"bits": [5], "hide_name": 1}},
        "cells": cells}}}


def test_pins_follow_the_kit_order():
    cells = {"g1": {"type": "sg13g2_nand2_1", "connections": {"A": [2], "B": [3], "Y": [5]}},
             "g2": {"type": "sg13g2_inv_1", "connections": {"Y": [4], "A": [5]}}}
    lines = netlist_to_spice.convert(netlist(cells), CELL_PINS, "top", ["vdd", "vss"])
    assert lines[0] == ".subckt top a b y vdd vss"
    assert lines[1] == "xu1 _abc_1 a b vdd vss sg13g2_nand2_1"
    assert lines[2] == "xu2 y _abc_1 vdd vss sg13g2_inv_1"
    assert lines[-1] == ".ends top"


def test_a_cell_that_the_kit_lacks():
    cells = {"g1": {"type": "sg13g2_xor9_1", "connections": {"A": [2]}}}
    with pytest.raises(ValueError, match="not a kit cell"):
        netlist_to_spice.convert(netlist(cells), CELL_PINS, "top", ["vdd", "vss"])


def test_an_unconnected_pin():
    cells = {"g1": {"type": "sg13g2_inv_1", "connections": {"Y": [4]}}}
    with pytest.raises(ValueError, match="pin A of sg13g2_inv_1 is unconnected"):
        netlist_to_spice.convert(netlist(cells), CELL_PINS, "top", ["vdd", "vss"])


def test_a_constant_on_a_pin():
    cells = {"g1": {"type": "sg13g2_inv_1", "connections": {"Y": [4], "A": ["1"]}}}
    with pytest.raises(ValueError, match="tied to constant"):
        netlist_to_spice.convert(netlist(cells), CELL_PINS, "top", ["vdd", "vss"])
