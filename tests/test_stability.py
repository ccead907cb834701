import sys
from pathlib import Path

import pytest

CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import stability  # noqa: E402


def ota_text():
    return (CASES / "stability_ota.sp").read_text()


def lines_of(text, name):
    return [line for line in text.splitlines() if line.split()[:1] == [name]]


def test_cmfb_gates_move_to_their_own_port():
    text = stability.open_cmfb(ota_text())
    header = text.splitlines()[0].split()
    assert header == [".subckt", "ota_cm_open", "inp", "inn", "outp", "outn", "vocm", "ibias", "en",
                      "vdd", "vss", "cm_error", "cm_gate"]
    for name in ("Xcmfb_p", "Xcmfb_n"):
        (line,) = lines_of(text, name)
        assert line.split()[1:5] == ["vdd_on", "cm_gate", line.split()[3], "vdd"]
    assert "pre_layout=0" in lines_of(text, "Xcmfb_p")[0]
    assert "w=4u" in lines_of(text, "Xcmfb_p")[0]
    (mirror,) = lines_of(text, "Xcm_copy")
    assert mirror.split()[1:3] == ["cm_error", "cm_error"]
    assert lines_of(text, "Cw0") == ["Cw0 cm_error vss 2.1e-16"]
    assert text.splitlines()[-1] == ".ends ota_cm_open"


@pytest.mark.parametrize("change", [
    ("Xcmfb_n vdd_on cm_error", "Xother vdd_on cm_error"),
    ("Xcmfb_n vdd_on cm_error", "Xcmfb_n vdd_on cm_comp"),
    ("inp inn outp outn vocm ibias en vdd vss\n", "inp inn outp outn vocm ibias en vdd vss cm_error\n"),
    (".subckt ota ", ".subckt amp "),
    (".ends ota\n", ""),
])
def test_a_netlist_that_cannot_be_split_fails(change):
    text = ota_text().replace(*change, 1)
    with pytest.raises(stability.SplitError):
        stability.open_cmfb(text)


def test_a_second_cmfb_device_of_one_name_fails():
    text = ota_text().replace("Xcm_copy cm_error", "Xcmfb_p vdd_on cm_error src_p vdd sg13_lv_pmos\nXcm_copy cm_error")
    with pytest.raises(stability.SplitError):
        stability.open_cmfb(text)


def test_compose_adds_only_the_blocks_that_the_netlist_lacks(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(ota_text())
    text = stability.compose("deck title\nxs a b stage\n.end\n", "/h/header.spice", netlist)
    lines = text.splitlines()
    assert lines[:3] == ["deck title", ".include /h/header.spice", f".include {netlist}"]
    included = [line.split("/")[-1] for line in lines if line.startswith(".include") and "spice/" in line]
    assert included == ["tgate.spice", "nswitch.spice"]
    assert ".subckt ota_cm_open" in text and lines.count(".end") == 1 and lines[-1] == ".end"


def test_compose_needs_a_title(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(ota_text())
    with pytest.raises(stability.SplitError):
        stability.compose(".include x\n.end\n", "h", netlist)


def test_the_last_point_gives_every_node_but_internal_ones():
    levels = stability.last_point(CASES / "stability_op_raw.txt")
    assert levels == {"xna.vocm": 0.57, "xnb.xs1.cm_gate": 0.62}


@pytest.mark.parametrize("change", [
    ("No. Variables: 5", "No. Variables: 6"),
    ("Values:\n", ""),
    ("\t0.62\n\t0.02\n\t2e-09\n", "\t0.62\n"),
])
def test_a_garbled_raw_file_fails(tmp_path, change):
    path = tmp_path / "op.raw"
    path.write_text((CASES / "stability_op_raw.txt").read_text().replace(*change))
    with pytest.raises(stability.SplitError):
        stability.last_point(path)


def test_nodesets_go_ahead_of_the_control_block():
    deck = "title\nr1 a 0 1\n.control\nop\n.endc\n.end\n"
    text = stability.with_nodesets(deck, {"xna.vocm": 0.57, "a": 0.1})
    lines = text.splitlines()
    assert lines[2:4] == [".nodeset v(a)=0.1", ".nodeset v(xna.vocm)=0.57"]
    assert lines[4] == ".control"


def test_the_control_block_is_replaced_once():
    deck = "title\nr1 a 0 1\n.control\nac dec 1 1 10\n.endc\n.end\n"
    text = stability.with_control(deck, ".control\nop\n.endc")
    assert text.splitlines() == ["title", "r1 a 0 1", ".control", "op", ".endc", ".end"]
    with pytest.raises(stability.SplitError):
        stability.with_control("title\n.end\n", ".control\nop\n.endc")
    with pytest.raises(stability.SplitError):
        stability.with_nodesets("title\n.end\n", {"a": 1.0})
