import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import net_caps  # noqa: E402

CASE = ROOT / "tests" / "cases" / "net_caps.sp"


def test_each_net_sums_its_capacitors_in_the_cell_only():
    totals = net_caps.read_caps(CASE)
    assert totals["outp"] == pytest.approx(104e-15)
    assert totals["outn"] == pytest.approx(100e-15)
    assert "a" not in totals


def test_printed_mismatch():
    printed = subprocess.run([sys.executable, str(ROOT / "benches" / "net_caps.py"), str(CASE)],
                             capture_output=True, text=True, check=True).stdout
    assert "out_mismatch_pct = 3.92" in printed
    assert "in_mismatch_pct = 18.18" in printed


def test_a_netlist_without_the_cell_fails(tmp_path):
    path = tmp_path / "empty.sp"
    path.write_text(".subckt other a b\n.ends other\n")
    with pytest.raises(SystemExit):
        net_caps.read_caps(path)
