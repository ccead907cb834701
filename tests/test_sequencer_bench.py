import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import sequencer  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def test_known_answers():
    assert sequencer.checked((CASES / "sequencer_bench.log").read_text(), "failures") == 3
    assert sequencer.checked((CASES / "sequencer_reset.log").read_text(), "unknowns") == 0


@pytest.mark.parametrize("log", [
    "checks = 120\n",
    "checks = 120\nfailures = x\n",
    "checks = 120\nfailures = 2.5\n",
    "checks = 120\nfailures = -1\n",
    "checks = 120\nfailures =\n",
    "checks = 120\nfailures = 0 0\n",
    "checks = 120\nfailures = 0\nfailures = 0\n",
    "checks = 0\nfailures = 0\n",
    "failures = 0\n",
])
def test_a_missing_or_garbled_figure_fails(log):
    with pytest.raises(sequencer.BenchError):
        sequencer.checked(log, "failures")


def test_a_missing_tool_fails(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "work"))
    assert sequencer.main() != 0
    assert capsys.readouterr().out == ""


def test_a_missing_kit_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "work"))
    assert sequencer.main() != 0


@pytest.mark.skipif(sequencer.shutil.which("iverilog") is None, reason="needs Icarus")
def test_a_stopped_run_fails(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(sequencer, "RUNS", [
        ("stop", "sequencer_stop", [str(CASES / "sequencer_stop.sv")], "failures")])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert sequencer.main() != 0
    printed = capsys.readouterr()
    assert printed.out == "" and len(printed.err.splitlines()) == 1


@pytest.mark.skipif(sequencer.shutil.which("iverilog") is None, reason="needs Icarus")
def test_a_compile_error_fails(monkeypatch, tmp_path):
    broken = tmp_path / "broken.sv"
    broken.write_text("module broken;\n  initial begin\nendmodule\n")
    monkeypatch.setattr(sequencer, "RUNS", [("broken", "broken", [str(broken)], "failures")])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert sequencer.main() != 0
