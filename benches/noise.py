"""In-band output noise of the filter, an estimate from kT/C and OTA .noise.

ngspice has no periodic noise analysis, so the switched branches are taken as 4kT/C each and
the OTAs from .noise of each OTA in its own phase, both weighted by the noise gains of the
charge equations. The printed figures are estimates.
"""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import design_ladder as ladder  # noqa: E402

FULL_SCALE_RMS = 0.6 / (2 * math.sqrt(2))
PROBE_SIDE_UM = 25.8
PROBE_FREQ = 1e6
VICM = 0.28

# STAGES
# name, integrator, output of .noise, switched capacitors whose charge the virtual ground moves
STAGES = [
    ("int1", "v1", "v(g1p,g1n)", ("cin", "c11", "c21")),
    ("int2", "i2", "v(g2p,g2n)", ("c12", "c32")),
    ("int3", "v3", "v(g3p,g3n)", ("c23", "c33")),
]
HOLD = ("hold3", "v(ohp,ohn)")


class NoiseError(RuntimeError):
    pass


# SPECTRA

def read_spectrum(path):
    """Frequency and density (V/sqrt(Hz)) from an ngspice wrdata file of one vector."""
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"{path}: no noise spectrum was written")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise NoiseError(f"{path}:{number}: not a number in {line.strip()!r}") from None
        if len(values) != 2:
            raise NoiseError(f"{path}:{number}: expected frequency and density, got {line.strip()!r}")
        rows.append(values)
    if len(rows) < 10:
        raise NoiseError(f"{path}: only {len(rows)} points in the spectrum")
    data = np.array(rows)
    freq, density = data[:, 0], data[:, 1]
    if np.any(np.diff(freq) <= 0) or np.any(~np.isfinite(density)) or np.any(density < 0):
        raise NoiseError(f"{path}: frequencies not rising, or a density that is not finite and positive")
    return freq, density


def band_power(freq, density, gain, low, high):
    """Integral of density^2 * gain^2 from low to high, on a log-spaced grid."""
    if freq[0] > low or freq[-1] < high:
        raise NoiseError(f"spectrum covers {freq[0]:g} to {freq[-1]:g} Hz, not {low:g} to {high:g} Hz")
    grid = np.geomspace(low, high, 2000)
    power = np.exp(np.interp(np.log(grid), np.log(freq), np.log(np.maximum(density, 1e-30) ** 2)))
    integrand = power * gain(grid) ** 2
    return float(np.sum((integrand[1:] + integrand[:-1]) / 2 * np.diff(grid)))


def ota_power(freq, density, gain, f_pass=ladder.F_PASS, f_sample=ladder.F_SAMPLE):
    """In-band output power of one OTA's input noise seen through its noise gain.

    Below the band edge the noise reaches the output as it is. Above it, the virtual ground is
    sampled once a period, so that part folds evenly over 0 to f_sample/2 and the band takes
    its share at the band's mean gain.
    """
    direct = band_power(freq, density, gain, 20.0, f_pass)
    wide = band_power(freq, density, lambda f: np.ones_like(f), f_pass, freq[-1])
    band = np.linspace(20.0, f_pass, 400)
    folded = wide * float(np.mean(gain(band) ** 2)) * f_pass / (f_sample / 2)
    return direct + folded


def noise_gain(result, integrator, switched, cap_factor):
    """Output volts per volt of error on this integrator's virtual ground, from the charge equations."""
    caps = {key: value * cap_factor for key, value in result["caps"].items()}
    charge = sum(caps[name] for name in switched)

    def gain(freq):
        states = ladder.z_states(np.asarray(freq, dtype=float), caps, result["branches"], inject=integrator)
        return np.abs(states[2]) * charge
    return gain


def dynamic_range_db(noise):
    if not noise > 0:
        raise NoiseError(f"noise {noise!r} V is not positive")
    return 20 * math.log10(FULL_SCALE_RMS / noise)


# SIMULATION

def write_deck(path, header, netlist, vdd):
    lines = [
        "Cullalias OTA noise in each phase",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT / 'spice' / 'ladder_caps.spice'}",
        f".param vdd={vdd} vicm={VICM}",
        f".include {ROOT / 'benches' / 'include' / 'noise_stages.sp'}",
        ".control",
        "set num_threads=1",
        f"ac lin 1 {PROBE_FREQ:g} {PROBE_FREQ:g}",
        "let probe_c = abs(i(vprobe))/(2*pi*frequency)",
        "echo \"probe_c = $&probe_c\"",
    ]
    outputs = [(name, node) for name, _, node, _ in STAGES] + [HOLD]
    for index, (name, node) in enumerate(outputs):
        lines += [
            f"noise {node} vstim dec 20 1 1g",
            f"setplot noise{2 * index + 1}",
            f"wrdata {name}.dat onoise_spectrum",
        ]
    lines += [".endc", ".end"]
    path.write_text("\n".join(lines) + "\n")


def run_ngspice(deck, work):
    log = work / "noise.log"
    with log.open("w") as handle:
        status = subprocess.run(["ngspice", "-b", deck.name], cwd=work, stdout=handle,
                                stderr=subprocess.STDOUT, timeout=900).returncode
    text = log.read_text()
    if status != 0 or re.search(r"^\s*error", text, re.IGNORECASE | re.MULTILINE):
        raise NoiseError(f"ngspice failed (exit {status}), see {log}")
    for line in text.splitlines():
        if line.startswith("probe_c = "):
            return float(line.split("=")[1])
    raise NoiseError(f"{log}: no probe_c line")


def estimate(work, temp_c, probe_c):
    result = ladder.design()
    cap_factor = probe_c / ladder.mim_value(PROBE_SIDE_UM)
    ktc, _ = ladder.ktc_noise(result, temp=temp_c + 273.15, cap_factor=cap_factor)
    terms = {"ktc": ktc ** 2}
    for name, integrator, _, switched in STAGES:
        freq, density = read_spectrum(work / f"{name}.dat")
        terms[name] = ota_power(freq, density, noise_gain(result, integrator, switched, cap_factor))
    freq, density = read_spectrum(work / f"{HOLD[0]}.dat")
    terms[HOLD[0]] = ota_power(freq, density, lambda f: np.ones_like(f))
    total = math.sqrt(sum(terms.values()))
    return total, terms, cap_factor


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.parse_args(argv)
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        work = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        temp_c = float(os.environ["SIGNOFF_TEMP"])
    except KeyError as missing:
        print(f"noise: {missing} is not set", file=sys.stderr)
        return 2
    try:
        deck = work / "noise.sp"
        write_deck(deck, header, netlist, vdd)
        probe_c = run_ngspice(deck, work)
        total, terms, cap_factor = estimate(work, temp_c, probe_c)
    except (NoiseError, subprocess.TimeoutExpired) as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    print(f"cap_factor = {cap_factor:.4f}")
    for name, power in terms.items():
        print(f"{name}_uv = {math.sqrt(power) * 1e6:.2f}")
    print(f"noise_uv = {total * 1e6:.2f}")
    print(f"dr_db = {dynamic_range_db(total):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
