import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import limited_run  # noqa: E402


def test_compose_puts_models_and_cells_after_the_title():
    text = limited_run.compose("* deck title\nvdd vdd 0 1\n.end\n", "/h/header.spice", "/n/cells.spice")
    lines = text.splitlines()
    assert lines[:3] == ["* deck title", ".include /h/header.spice", ".include /n/cells.spice"]
    assert lines[3] == "vdd vdd 0 1"
    assert lines.count(".end") == 1 and lines[-1] == ".end"


def test_compose_needs_a_title():
    with pytest.raises(limited_run.RunError):
        limited_run.compose("vdd vdd 0 1\n.end\n", "h", "n")


def test_figures_are_read_in_order():
    log = "Circuit: x\nt_en = 5.002e-06\n  start_us = 0.002663\nDoing analysis at TEMP = 27.0\n"
    assert limited_run.figures(log) == [("t_en", "5.002e-06"), ("start_us", "0.002663")]


@pytest.mark.parametrize("log", [
    "start_us = 1\ndoAnalyses: TRAN:  Timestep too small; time = 1.28e-07\n",
    "Error: unknown subckt: xdut\n",
    "start_us = 1\nsimulation(s) aborted\n",
    "Circuit: nothing printed\n",
])
def test_a_void_run_fails(log):
    with pytest.raises(limited_run.RunError):
        limited_run.figures(log)


def test_missing_limited_build_fails(tmp_path):
    with pytest.raises(limited_run.RunError):
        limited_run.start_up(tmp_path / "absent" / ".spiceinit")


def test_missing_environment_fails(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert limited_run.main(["benches/startup.sp"]) == 2


def test_a_deck_with_a_post_script_may_print_nothing():
    assert limited_run.figures("Circuit: x\nNo. of Data Rows : 20806\n", needed=False) == []


def test_a_stop_fails_even_with_a_post_script():
    with pytest.raises(limited_run.RunError):
        limited_run.figures("doAnalyses: TRAN:  Timestep too small; time = 7.9e-05\n", needed=False)
