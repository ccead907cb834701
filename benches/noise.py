"""In-band output noise of the filter, an estimate from kT/C and OTA .noise.

ngspice has no periodic noise analysis, so the switched branches are taken as 4kT/C each and
the OTAs from .noise of each OTA in its own phase, both weighted by the noise gains of the
charge equations. Each OTA's term is printed as a white and a flicker part. The OTAs run on the
bias block's current at the corner, from a start-up run of the bias cell. The printed figures
are estimates.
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
BIAS_RUN_US = 8

# Bands of the white and flicker fit. Flicker dominates the first by more than 10 dB at every
# corner, and the second lies above the band edge but far below every loop bandwidth. Below
# the first band the stages' 1 Gohm DC paths shape the spectrum, which the switched circuit
# does not have, so the fit stands in for the spectrum there.
FLICKER_BAND = (200.0, 2000.0)
WHITE_BAND = (20e3, 200e3)
FIT_ROUNDS = 5

# STAGES
# name, integrator, output of .noise, switched capacitors whose charge the virtual ground moves
STAGES = [
    ("int1", "v1", "v(g1p,g1n)", ("cin", "c11", "c21")),
    ("int2", "i2", "v(g2p,g2n)", ("c12", "c32")),
    ("int3", "v3", "v(g3p,g3n)", ("c23", "c33")),
]
# The hold stage is read at its virtual ground too, and carried to the output by the measured
# ratio of the two spectra in WHITE_BAND. At its floating output, .noise integrates the input
# pair's gate-current shot noise into a 1/f^2 rise that a 1 us hold phase does not have; that
# charge is about 1 % of the kT/C charge of the smallest branch at ff_hot.
HOLD = ("hold3", "v(ghp,ghn)", "v(ohp,ohn)")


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


def split_flicker(freq, density):
    """Flicker and white parts of a closed-loop spectrum, as two densities.

    The OTA's input noise is fitted as K/f + W, with K from FLICKER_BAND and W from WHITE_BAND.
    Both parts pass the same loop, so each frequency's power is shared out in the ratio of the
    fit. Below FLICKER_BAND the fit itself is returned.
    """
    freq = np.asarray(freq, dtype=float)
    power = np.asarray(density, dtype=float) ** 2
    low = (freq >= FLICKER_BAND[0]) & (freq <= FLICKER_BAND[1])
    mid = (freq >= WHITE_BAND[0]) & (freq <= WHITE_BAND[1])
    if low.sum() < 3 or mid.sum() < 3:
        raise NoiseError(f"spectrum covers {freq[0]:g} to {freq[-1]:g} Hz, too little for the flicker and white fit")
    white = float(np.median(power[mid]))
    coefficient = 0.0
    for _ in range(FIT_ROUNDS):
        coefficient = float(np.median(freq[low] * (power[low] - white)))
        white = float(np.median(power[mid] - coefficient / freq[mid]))
    if not (coefficient > 0 and white > 0):
        raise NoiseError(f"flicker fit {coefficient:.3g} V^2 and white fit {white:.3g} V^2/Hz are not both positive")
    share = (coefficient / freq) / (coefficient / freq + white)
    below = freq < FLICKER_BAND[0]
    flicker = np.where(below, coefficient / freq, power * share)
    rest = np.where(below, white, power * (1 - share))
    return np.sqrt(flicker), np.sqrt(rest)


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


def hold_gain(ground, output):
    """Flat noise gain from the hold stage's virtual ground to its output, in WHITE_BAND."""
    freq, density = ground
    freq_out, density_out = output
    if len(freq) != len(freq_out) or np.any(freq != freq_out):
        raise NoiseError("the hold stage's two spectra have different frequencies")
    band = (freq >= WHITE_BAND[0]) & (freq <= WHITE_BAND[1])
    if band.sum() < 3:
        raise NoiseError(f"spectrum covers {freq[0]:g} to {freq[-1]:g} Hz, not the white band")
    ratio = float(np.median(density_out[band] / np.maximum(density[band], 1e-30)))
    if not 0.5 < ratio < 5:
        raise NoiseError(f"hold stage output over virtual ground is {ratio:.3g}, not a feedback factor")
    return lambda f: ratio * np.ones_like(f)


def dynamic_range_db(noise):
    if not noise > 0:
        raise NoiseError(f"noise {noise!r} V is not positive")
    return 20 * math.log10(FULL_SCALE_RMS / noise)


# SIMULATION

def write_bias_deck(path, header, vdd):
    """Start-up of the bias block, which gives the OTAs' current and the common modes."""
    lines = [
        "Cullalias bias at this corner",
        f".include {header}",
        f".include {ROOT / 'spice' / 'bias.spice'}",
        f".param vdd={vdd}",
        "vdd vdd 0 {vdd}",
        "vbias_en bias_en 0 pulse(0 {vdd} 1u 5n 5n 1 2)",
        "vrst rst 0 0",
        "xbias bias_en rst ib1 ib2 ib3 vocm vicm vdd 0 bias",
        "vsense vdd load1 0",
    ]
    for index in (1, 2, 3):
        source = "load1" if index == 1 else "vdd"
        lines.append(f"xload{index} ib{index} ib{index} {source} vdd sg13_lv_pmos w=19.2u l=8u ng=6 "
                     "as=4.608p ad=3.648p ps=28.48u pd=21.48u")
    lines += [
        ".control",
        "set num_threads=1",
        f"tran 20n {BIAS_RUN_US}u",
        "let last = length(time) - 1",
        "let ibias = vsense#branch[last]",
        "let vocm_level = v(vocm)[last]",
        "let vicm_level = v(vicm)[last]",
        "echo \"ibias = $&ibias\"",
        "echo \"vocm = $&vocm_level\"",
        "echo \"vicm = $&vicm_level\"",
        ".endc",
        ".end",
    ]
    path.write_text("\n".join(lines) + "\n")


def write_deck(path, header, netlist, vdd, bias):
    lines = [
        "Cullalias OTA noise in each phase",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT / 'spice' / 'ladder_caps.spice'}",
        f".param vdd={vdd} ibias={bias['ibias']:.6g} vocm={bias['vocm']:.6g} vicm={bias['vicm']:.6g}",
        f".include {ROOT / 'benches' / 'include' / 'noise_stages.sp'}",
        ".control",
        "set num_threads=1",
        f"ac lin 1 {PROBE_FREQ:g} {PROBE_FREQ:g}",
        "let probe_c = abs(i(vprobe))/(2*pi*frequency)",
        "echo \"probe_c = $&probe_c\"",
    ]
    outputs = [(name, node) for name, _, node, _ in STAGES]
    outputs += [(HOLD[0], HOLD[1]), (f"{HOLD[0]}_out", HOLD[2])]
    for index, (name, node) in enumerate(outputs):
        lines += [
            f"noise {node} vstim dec 20 1 1g",
            f"setplot noise{2 * index + 1}",
            f"wrdata {name}.dat onoise_spectrum",
        ]
    lines += [".endc", ".end"]
    path.write_text("\n".join(lines) + "\n")


def run_ngspice(deck, work, names):
    """Run one deck and return the figures that it echoes under names."""
    log = deck.with_suffix(".log")
    with log.open("w") as handle:
        status = subprocess.run(["ngspice", "-b", deck.name], cwd=work, stdout=handle,
                                stderr=subprocess.STDOUT, timeout=900).returncode
    text = log.read_text()
    if status != 0 or re.search(r"^\s*error", text, re.IGNORECASE | re.MULTILINE):
        raise NoiseError(f"ngspice failed (exit {status}), see {log}")
    return parse_figures(text, names, log)


def parse_figures(text, names, source):
    figures = {}
    for line in text.splitlines():
        match = re.match(r"^(\w+) = (\S+)\s*$", line)
        if match and match.group(1) in names:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise NoiseError(f"{source}: {line.strip()!r} is not a number") from None
    missing = [name for name in names if name not in figures]
    if missing:
        raise NoiseError(f"{source}: no line for {', '.join(missing)}")
    return figures


def estimate(work, temp_c, probe_c):
    result = ladder.design()
    cap_factor = probe_c / ladder.mim_value(PROBE_SIDE_UM)
    ktc, _ = ladder.ktc_noise(result, temp=temp_c + 273.15, cap_factor=cap_factor)
    terms = {"ktc": ktc ** 2}
    gains = {name: noise_gain(result, integrator, switched, cap_factor)
             for name, integrator, _, switched in STAGES}
    gains[HOLD[0]] = hold_gain(read_spectrum(work / f"{HOLD[0]}.dat"),
                               read_spectrum(work / f"{HOLD[0]}_out.dat"))
    for name, gain in gains.items():
        freq, density = read_spectrum(work / f"{name}.dat")
        flicker, white = split_flicker(freq, density)
        terms[f"{name}_white"] = ota_power(freq, white, gain)
        terms[f"{name}_flicker"] = ota_power(freq, flicker, gain)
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
        bias_deck = work / "bias.sp"
        write_bias_deck(bias_deck, header, vdd)
        bias = run_ngspice(bias_deck, work, ("ibias", "vocm", "vicm"))
        if not 0.5e-6 < bias["ibias"] < 50e-6:
            raise NoiseError(f"bias current {bias['ibias']:.3g} A: the bias block did not start")
        deck = work / "noise.sp"
        write_deck(deck, header, netlist, vdd, bias)
        probe_c = run_ngspice(deck, work, ("probe_c",))["probe_c"]
        total, terms, cap_factor = estimate(work, temp_c, probe_c)
    except (NoiseError, subprocess.TimeoutExpired) as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    print(f"ibias_ua = {bias['ibias'] * 1e6:.3f}")
    print(f"cap_factor = {cap_factor:.4f}")
    for name, power in terms.items():
        print(f"{name}_uv = {math.sqrt(power) * 1e6:.2f}")
    print(f"noise_uv = {total * 1e6:.2f}")
    print(f"dr_db = {dynamic_range_db(total):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
