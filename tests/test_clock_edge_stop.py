"""The reduced clock-edge case stops with the kit's PSP103 and runs through with the limited build."""

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
CASE = ROOT / "tests" / "cases" / "clock_edge_stop.sp"
LIMITED = ROOT / "build" / "psp103"


def run_case(folder, init):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(init)
    title, body = CASE.read_text().split("\n", 1)
    models = (f".lib {KIT}/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt\n"
              f".include {KIT}/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice\n")
    (folder / "case.sp").write_text(f"{title}\n{models}{body}")
    done = subprocess.run(["ngspice", "-b", "case.sp"], cwd=folder, stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, text=True,
                          env={**os.environ, "SPICE_USERINIT_DIR": str(folder)})
    return done.returncode, done.stdout


def test_kit_model_stops(tmp_path):
    init = "".join(f"osdi '{KIT}/libs.tech/ngspice/osdi/{name}.osdi'\n"
                   for name in ("psp103", "psp103_nqs", "r3_cmc", "mosvar"))
    _, log = run_case(tmp_path, "set num_threads=1\n" + init)
    stop = re.search(r"Timestep too small; time = ([^,]+),", log)
    assert stop, "the case no longer reproduces the stop, so it shows nothing about the limited build"
    assert float(stop.group(1)) < 1e-6


def test_limited_build_runs_through(tmp_path):
    assert (LIMITED / ".spiceinit").is_file(), "run make psp103 first"
    status, log = run_case(tmp_path, (LIMITED / ".spiceinit").read_text())
    assert status == 0 and "too small" not in log, log[-2000:]
    end = re.search(r"^q6_end\s*=\s*(\S+)", log, re.MULTILINE)
    assert end, log[-2000:]
    assert float(end.group(1)) > 1.1
