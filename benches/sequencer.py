#!/usr/bin/env python3
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CELLS = Path("ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog")
TIMEOUT = 300  # s, for each compile and run

# Icarus needs -gspecify, or the clock gate's delayed_CLK and delayed_GATE stay undriven and the
# gated clock is x.
COMPILE = ["iverilog", "-g2012", "-gspecify"]

RUNS = [
    # name, top module, sources, figure
    ("bench", "sequencer_bench", ["benches/sequencer_bench.sv", "model/cullalias_model.sv", "rtl/sequencer.sv"], "failures"),
    ("reset", "sequencer_reset", ["benches/sequencer_reset.sv", "rtl/sequencer.sv"], "unknowns"),
]


class BenchError(RuntimeError):
    pass


def count(log, name):
    """The one count printed as 'name = N' in a simulation log."""
    lines = [line.strip() for line in log.splitlines() if re.match(rf"\s*{name}\b", line)]
    if not lines:
        raise BenchError(f"no '{name} =' line in the log")
    if len(lines) > 1:
        raise BenchError(f"{len(lines)} '{name} =' lines in the log")
    match = re.fullmatch(rf"{name}\s*=\s*(\d+)", lines[0])
    if not match:
        raise BenchError(f"garbled figure line: {lines[0][:80]}")
    return int(match.group(1))


def kit_cells():
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    files = [pdk / CELLS / "sg13g2_stdcell.v", pdk / CELLS / "sg13g2_udp.v"]
    for path in files:
        if not path.is_file():
            raise BenchError(f"{path} is missing")
    return [str(path) for path in files]


def simulate(name, top, sources, work, cells):
    program = work / f"{name}.vvp"
    program.unlink(missing_ok=True)
    compiled = subprocess.run(COMPILE + ["-s", top, "-o", str(program)] + sources + cells, cwd=ROOT,
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, timeout=TIMEOUT)
    (work / f"{name}_compile.log").write_text(compiled.stdout)
    if compiled.returncode != 0 or not program.is_file():
        errors = [line for line in compiled.stdout.splitlines() if "error" in line.lower()]
        raise BenchError(f"{top} does not compile: {(errors or ['no output'])[0][:160]}")

    ran = subprocess.run(["vvp", "-n", str(program)], cwd=ROOT, stdout=subprocess.PIPE,
                         stderr=subprocess.STDOUT, text=True, timeout=TIMEOUT)
    (work / f"{name}.log").write_text(ran.stdout)
    if ran.returncode != 0:
        raise BenchError(f"{top} stopped with exit code {ran.returncode}")
    return ran.stdout


def checked(log, figure):
    """The figure of a run, which must also show that it checked something."""
    value = count(log, figure)
    done = count(log, "checks" if figure == "failures" else "samples")
    if done == 0:
        raise BenchError(f"the {figure} run checked nothing")
    return value


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "sequencer_bench")
    try:
        for tool in ("iverilog", "vvp"):
            if shutil.which(tool) is None:
                raise BenchError(f"{tool} is not on the PATH")
        cells = kit_cells()
        work.mkdir(parents=True, exist_ok=True)
        figures = [(figure, checked(simulate(name, top, sources, work.resolve(), cells), figure))
                   for name, top, sources, figure in RUNS]
    except subprocess.TimeoutExpired as error:
        print(f"sequencer: {error.cmd[0]} ran over {TIMEOUT} s", file=sys.stderr)
        return 1
    except (BenchError, OSError) as error:
        print(f"sequencer: {error}", file=sys.stderr)
        return 1
    for figure, value in figures:
        print(f"{figure} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
