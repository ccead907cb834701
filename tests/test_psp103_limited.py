"""The limited PSP103 build gives the kit model's operating point at every bias."""

import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
LIMITED = ROOT / "build" / "psp103"
FIGURES = ("ids", "gm", "gds", "gmb", "cgg", "cgd", "cdd", "cjd")

# name, corner section, temperature
CORNERS = [("tt", "mos_tt", 27), ("ss_cold", "mos_ss", -20)]

# gate, drain and bulk voltage, source at 0, as magnitudes for both types
BIAS = [
    (0.2, 0.05, 0.0),
    (0.5, 0.6, 0.0),
    (0.8, 0.1, 0.0),
    (0.8, 1.2, 0.0),
    (1.2, 0.6, -0.3),
    (0.4, 1.0, -0.3),
]
DEVICES = [("nmos", 1, "w=1u l=0.13u"), ("pmos", -1, "w=2u l=0.5u")]


def deck(section, temp):
    lines = [
        "PSP103 operating points",
        f".lib {KIT}/libs.tech/ngspice/models/cornerMOSlv.lib {section}",
        f".temp {temp}",
    ]
    names = []
    for kind, sign, size in DEVICES:
        for index, (vg, vd, vb) in enumerate(BIAS):
            name = f"{kind}{index}"
            names.append(f"n.x{name}.nsg13_lv_{kind}")
            lines += [
                f"vg_{name} g_{name} 0 {sign * vg}",
                f"vd_{name} d_{name} 0 {sign * vd}",
                f"vb_{name} b_{name} 0 {sign * vb}",
                f"x{name} d_{name} g_{name} 0 b_{name} sg13_lv_{kind} {size} "
                "as=0.34p ad=0.34p ps=2.68u pd=2.68u",
            ]
    lines += [".control", "set numdgt=12", "op"]
    lines += [f"print @{name}[{figure}]" for name in names for figure in FIGURES]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def operating_points(folder, init, section, temp):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(init)
    (folder / "op.sp").write_text(deck(section, temp))
    done = subprocess.run(["ngspice", "-b", "op.sp"], cwd=folder, capture_output=True, text=True,
                          env={**os.environ, "SPICE_USERINIT_DIR": str(folder)})
    assert done.returncode == 0, done.stdout[-2000:]
    found = dict(re.findall(r"^@(\S+) = (\S+)$", done.stdout, re.MULTILINE))
    expected = len(DEVICES) * len(BIAS) * len(FIGURES)
    assert len(found) == expected, f"{len(found)} of {expected} figures printed in {folder}"
    return {name: float(value) for name, value in found.items()}


@pytest.mark.parametrize("corner, section, temp", CORNERS)
def test_limited_build_matches_kit(tmp_path, corner, section, temp):
    assert (LIMITED / "psp103.osdi").is_file(), "run make psp103 first"
    kit_init = "\n".join(f"osdi '{KIT}/libs.tech/ngspice/osdi/{name}.osdi'"
                         for name in ("psp103", "psp103_nqs", "r3_cmc", "mosvar")) + "\n"
    kit = operating_points(tmp_path / "kit", kit_init, section, temp)
    limited = operating_points(tmp_path / "limited", (LIMITED / ".spiceinit").read_text(), section, temp)

    # The bias points must span weak to strong inversion, or equal figures would prove little.
    currents = sorted(abs(value) for name, value in kit.items() if name.endswith("[ids]"))
    assert currents[0] < 1e-8 and currents[-1] > 1e-4
    for name, value in kit.items():
        assert limited[name] == pytest.approx(value, rel=1e-6, abs=1e-22), f"{corner} {name}"
