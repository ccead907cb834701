import json
import os
import subprocess
import sys

import pytest

SCRIPTS = os.path.join(os.path.dirname(__file__), "..", "scripts")
sys.path.insert(0, SCRIPTS)
import netlist_to_xspice  # noqa: E402

BUFFER_PINS = ["X", "A", "VDD", "VSS"]


def netlist(cells, ports=None):
    ports = ports or {"clk": ("input", 2), "en": ("input", 3), "q": ("output", 4)}
    names = {name: {"bits": [bit]} for name, (_, bit) in ports.items()}
    names["$abc$7"] = {"bits": [5], "hide_name": 1}
    return {"modules": {"top": {
        "ports": {name: {"direction": way, "bits": [bit]} for name, (way, bit) in ports.items()},
        "netnames": names,
        "cells": cells}}}


def convert(cells, ports=None):
    return netlist_to_xspice.convert(netlist(cells, ports), "top", "sg13g2_buf_1", BUFFER_PINS,
                                     "scripts/netlist_to_xspice.py")


def test_flop_with_low_reset_on_the_rising_edge():
    cells = {"f": {"type": "$_DFF_PN0_", "connections": {"C": [2], "D": ["1"], "Q": [4], "R": [3]}}}
    lines = convert(cells)
    assert lines[1] == ".subckt top clk en q vdd vss"
    assert "ain [clk en] [d_clk d_en] in_bridge" in lines
    assert "aone d_one pullup" in lines
    assert "a1 d_one d_clk null ~d_en d_q null flop" in lines
    assert "aout [d_q] [q_drive] out_bridge" in lines
    assert "xq q q_drive vdd vss sg13g2_buf_1" in lines


def test_falling_edge_and_high_set():
    cells = {"f": {"type": "$_DFF_NP1_", "connections": {"C": [2], "D": [5], "Q": [4], "R": [3]}}}
    assert "a1 d__abc_7 ~d_clk d_en null d_q null flop" in convert(cells)


def test_gates_and_the_clock_gate():
    cells = {"g1": {"type": "$_NOR_", "connections": {"A": [2], "B": [3], "Y": [5]}},
             "g2": {"type": "$_NOT_", "connections": {"A": [5], "Y": [6]}},
             "gate": {"type": "sg13g2_lgcp_1", "connections": {"CLK": [2], "GATE": [3], "GCLK": [4]}}}
    ports = {"clk": ("input", 2), "en": ("input", 3), "q": ("output", 4), "r": ("output", 6)}
    lines = convert(cells, ports)
    assert "a1 [d_clk d_en] d__abc_7 nor_gate" in lines
    assert "a2 d__abc_7 d_r inverter_gate" in lines
    assert "a3 d_en ~d_clk null null d_gate_latch null latch" in lines
    assert "a3_and [d_clk d_gate_latch] d_q clock_and" in lines
    assert any(line.startswith(".model nor_gate d_nor rise_delay=5e-11") for line in lines)


def test_an_unknown_cell():
    cells = {"g": {"type": "$_MUX_", "connections": {"A": [2], "B": [3], "S": [3], "Y": [4]}}}
    with pytest.raises(ValueError, match="no XSPICE model"):
        convert(cells)


def test_an_unconnected_pin():
    cells = {"f": {"type": "$_DFF_P_", "connections": {"C": [2], "Q": [4]}}}
    with pytest.raises(ValueError, match="pin D of"):
        convert(cells)


def test_an_undefined_constant():
    cells = {"g": {"type": "$_NOT_", "connections": {"A": ["x"], "Y": [4]}}}
    with pytest.raises(ValueError, match="tied to 'x'"):
        convert(cells)


def run_script(tmp_path, text):
    source = tmp_path / "in.json"
    if text is not None:
        source.write_text(text)
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt sg13g2_buf_1 X A VDD VSS\n.ends\n")
    return subprocess.run([sys.executable, os.path.join(SCRIPTS, "netlist_to_xspice.py"),
                           str(source), str(cells), "--top", "top",
                           "--output", str(tmp_path / "out.spice")],
                          capture_output=True, text=True)


def test_a_missing_input_fails(tmp_path):
    result = run_script(tmp_path, None)
    assert result.returncode != 0
    assert not (tmp_path / "out.spice").exists()


def test_a_garbled_input_fails(tmp_path):
    result = run_script(tmp_path, '{"modules": {"top": ')
    assert result.returncode != 0
    assert not (tmp_path / "out.spice").exists()


def test_a_whole_run_writes_the_header(tmp_path):
    cells = {"f": {"type": "$_DFF_PN0_", "connections": {"C": [2], "D": ["0"], "Q": [4], "R": [3]}}}
    result = run_script(tmp_path, json.dumps(netlist(cells)))
    assert result.returncode == 0, result.stderr
    text = (tmp_path / "out.spice").read_text().splitlines()
    assert text[0].startswith("* Generated from rtl/top.sv by make sequencer")
    assert "azero d_zero pulldown" in text
