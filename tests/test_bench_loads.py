import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def integrator_load():
    text = (ROOT / "spice" / "integrator.spice").read_text()
    sides = re.findall(r"^xload_[pn] out[pn] vss cap_cmim w=(\S+) l=(\S+)", text, re.MULTILINE)
    assert len(sides) == 2, "integrator.spice: expected two output load capacitors"
    assert all(width == length for width, length in sides) and sides[0] == sides[1]
    return sides[0][0]


def bench_load(path):
    match = re.search(r"^\.param .*\bcload_w=(\S+)", (ROOT / path).read_text(), re.MULTILINE)
    assert match, f"{path}: no cload_w parameter"
    return match.group(1)


def test_benches_load_the_ota_like_the_integrator():
    load = integrator_load()
    assert bench_load("benches/stability.sp") == load
    assert bench_load("benches/include/noise_stages.sp") == load
