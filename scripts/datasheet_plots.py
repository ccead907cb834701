#!/usr/bin/env python3
"""The datasheet's curves: model response and THD from doc/records, the wake-up waveform of the
wakeup deck at tt, and the noise terms of the noise bench at each corner."""

import argparse
import csv
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss_cold", "ff_hot")
NOISE_TERMS = ("ktc", "int1_white", "int1_flicker", "int2_white", "int2_flicker", "int3_white",
               "int3_flicker", "hold3_white", "hold3_flicker")
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$")


class PlotError(RuntimeError):
    pass


def read_record(path):
    """Rows of a record CSV, without its comment lines."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path} is missing; run make records")
    lines = [line for line in path.read_text().splitlines() if line and not line.startswith("#")]
    rows = list(csv.DictReader(lines))
    if not rows:
        raise PlotError(f"{path} has no rows")
    return rows


def read_figures(path):
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    figures = {}
    for line in path.read_text().splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def read_columns(path):
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    with path.open() as handle:
        names = handle.readline().split()
        data = np.loadtxt(handle)
    return {name: data[:, index] for index, name in enumerate(names)}


def response_plot(records, output):
    rows = read_record(records / "model_response.csv")
    frequency = np.array([float(row["frequency_hz"]) for row in rows])
    gain = np.array([float(row["gain_db"]) for row in rows])
    ideal = np.array([float(row["ideal_db"]) for row in rows])
    figure, (whole, band) = plt.subplots(1, 2, figsize=(8, 3.2))
    whole.plot(frequency / 1e3, gain, label="model, tt")
    whole.plot(frequency / 1e3, ideal, "--", label="analog prototype")
    whole.set_ylim(-80, 5)
    whole.set_xlabel("frequency (kHz)")
    whole.set_ylabel("gain (dB)")
    whole.legend(fontsize=8)
    inside = frequency <= 20e3
    band.semilogx(frequency[inside], gain[inside], label="model, tt")
    band.semilogx(frequency[inside], ideal[inside], "--", label="analog prototype")
    band.set_ylim(-0.6, 0.6)
    band.axhspan(-0.5, 0.5, color="0.92")
    band.set_xlabel("frequency (Hz)")
    band.set_title("passband", fontsize=9)
    for axis in (whole, band):
        axis.grid(True, which="both", lw=0.3)
    figure.tight_layout()
    figure.savefig(output / "response.png", dpi=90)
    plt.close(figure)


def thd_plot(records, output):
    rows = read_record(records / "model_thd.csv")
    level = [float(row["level_vpp"]) for row in rows]
    thd = [float(row["thd_db"]) for row in rows]
    figure, axis = plt.subplots(figsize=(4.5, 3.2))
    axis.plot(level, thd, "o-", ms=3)
    axis.axvline(0.6, color="0.5", lw=0.8)
    axis.axhline(-60, color="0.5", lw=0.8, ls="--")
    axis.set_xlabel("input level (Vpp differential)")
    axis.set_ylabel("THD at 10 kHz (dB)")
    axis.set_title("model, tt", fontsize=9)
    axis.grid(True, lw=0.3)
    figure.tight_layout()
    figure.savefig(output / "thd.png", dpi=90)
    plt.close(figure)


def wakeup_plot(run, output):
    data = read_columns(Path(run) / "wakeup.dat")
    for name in ("time", "v(en)", "v(ready)", "v(xdut.int_rst)", "v(xdut.vicm)", "v(outp)", "v(outn)"):
        if name not in data:
            raise PlotError(f"{run}/wakeup.dat has no column {name}")
    time = data["time"] * 1e6
    figure, (logic, analog) = plt.subplots(2, 1, figsize=(6, 4), sharex=True, height_ratios=(1, 2))
    logic.plot(time, data["v(en)"], label="en")
    logic.plot(time, data["v(xdut.int_rst)"] + 0.05, label="int_rst")
    logic.plot(time, data["v(ready)"] - 0.05, label="ready")
    logic.legend(fontsize=7, ncol=3, loc="center right")
    logic.set_ylabel("V")
    analog.plot(time, data["v(outp)"], label="outp")
    analog.plot(time, data["v(outn)"], label="outn")
    analog.plot(time, data["v(xdut.vicm)"], label="vicm")
    analog.set_xlabel("time (us)")
    analog.set_ylabel("V")
    analog.legend(fontsize=7, ncol=3)
    for axis in (logic, analog):
        axis.grid(True, lw=0.3)
    logic.set_title("wakeup deck at tt: burst, sleep and second wake-up", fontsize=9)
    figure.tight_layout()
    figure.savefig(output / "wakeup.png", dpi=90)
    plt.close(figure)


def noise_plot(run, output):
    values = {}
    for corner in CORNERS:
        figures = read_figures(Path(run) / corner / "command.log")
        missing = [term for term in NOISE_TERMS + ("noise",) if f"{term}_uv" not in figures]
        if missing:
            raise PlotError(f"{run}/{corner}: no figure {', '.join(missing)}")
        values[corner] = figures
    figure, axis = plt.subplots(figsize=(7, 3.2))
    width = 0.27
    positions = np.arange(len(NOISE_TERMS) + 1)
    for offset, corner in enumerate(CORNERS):
        heights = [values[corner][f"{term}_uv"] for term in NOISE_TERMS + ("noise",)]
        axis.bar(positions + (offset - 1) * width, heights, width, label=corner)
    axis.axhline(106, color="0.4", lw=0.8, ls="--")
    axis.set_xticks(positions, [term.replace("_", " ") for term in NOISE_TERMS] + ["total"], rotation=40,
                    fontsize=7, ha="right")
    axis.set_ylabel("in-band output noise (uV rms)")
    axis.set_title("noise estimate, kT/C and OTA .noise", fontsize=9)
    axis.legend(fontsize=7)
    axis.grid(True, axis="y", lw=0.3)
    figure.tight_layout()
    figure.savefig(output / "noise.png", dpi=90)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--records", type=Path, default=ROOT / "doc" / "records")
    parser.add_argument("--wakeup", type=Path, required=True, help="run folder of the wakeup deck at tt")
    parser.add_argument("--noise", type=Path, required=True, help="folder of the noise bench's corner runs")
    parser.add_argument("--output", type=Path, default=ROOT / "doc" / "plots")
    args = parser.parse_args(argv)
    args.output.mkdir(parents=True, exist_ok=True)
    try:
        response_plot(args.records, args.output)
        thd_plot(args.records, args.output)
        wakeup_plot(args.wakeup, args.output)
        noise_plot(args.noise, args.output)
    except (PlotError, ValueError, KeyError) as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
