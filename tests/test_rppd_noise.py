import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

BOLTZMANN = 1.380649e-23
CASE = Path(__file__).parent / "cases" / "rppd_noise.sp"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"


def run_case(tmp_path, corner, temp):
    assert shutil.which("ngspice"), "ngspice is not installed"
    osdi = KIT / "libs.tech" / "ngspice" / "osdi" / "r3_cmc.osdi"
    assert osdi.is_file(), f"{osdi} is missing"
    (tmp_path / ".spiceinit").write_text(f"set num_threads=1\nosdi {osdi}\n")
    deck = tmp_path / "rppd_noise.sp"
    deck.write_text(CASE.read_text().format(kit=KIT, corner=corner, temp=temp))
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True,
                         text=True, timeout=120)
    assert run.returncode == 0 and "rror" not in run.stdout + run.stderr, run.stdout[-2000:]
    figures = dict(re.findall(r"^(resistance|density) = (\S+)$", run.stdout, re.MULTILINE))
    assert set(figures) == {"resistance", "density"}, run.stdout[-2000:]
    return float(figures["resistance"]), float(figures["density"])


@pytest.mark.parametrize("corner, temp", [("res_typ", 27), ("res_bcs", 85), ("res_wcs", -20)])
def test_rppd_makes_thermal_noise(tmp_path, corner, temp):
    resistance, density = run_case(tmp_path, corner, temp)
    assert 150e3 < resistance < 400e3
    expected = (4 * BOLTZMANN * (temp + 273.15) * resistance) ** 0.5
    assert density == pytest.approx(expected, rel=0.03)
