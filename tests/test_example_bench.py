import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"


def test_example_bench_runs(tmp_path):
    program = tmp_path / "example.vvp"
    subprocess.run(["iverilog", "-g2012", "-gspecify", "-o", str(program), "model/example_bench.sv",
                    "model/cullalias_model.sv", "rtl/sequencer.sv", str(CELLS / "sg13g2_stdcell.v"),
                    str(CELLS / "sg13g2_udp.v")], cwd=ROOT, check=True, capture_output=True)
    log = subprocess.run(["vvp", "-n", str(program)], cwd=tmp_path, check=True, capture_output=True,
                         text=True).stdout
    ready = re.search(r"ready ([\d.]+) us after enable", log)
    assert ready and 12.0 <= float(ready.group(1)) <= 20.0
    assert re.search(r"(\d+) conversions", log).group(1) == "999"
    assert "asleep: ready 0, outputs 0.000 V and 0.000 V" in log
