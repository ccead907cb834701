#!/usr/bin/env python3
import argparse
import math
import sys
from pathlib import Path

import numpy as np
from scipy import signal

# SPECIFICATION
ORDER = 3
RIPPLE_DB = 0.1
STOPBAND_DB = 40.0
F_PASS = 20e3
F_SAMPLE = 500e3
C_MIN = 1.5e-12            # smallest switched branch, a side (kT/C)
CHECK_DB = 0.15            # allowed z-domain miss at 10 and 20 kHz

# MIM CAPACITOR
MIM_AREA = 1.5e-15         # F/um^2
MIM_FRINGE = 40e-18        # F/um of perimeter
GRID_UM = 0.005

BOLTZMANN = 1.380649e-23
ROOT = Path(__file__).resolve().parent.parent
CAPS_FILE = ROOT / "spice" / "ladder_caps.spice"

# Integrators and the phase each one integrates on. V1 and V3 take charge on
# p1 and hold on p2, so the output is valid at the end of p2.
INTEGRATORS = ("v1", "i2", "v3")
PHASE = {"v1": 1, "i2": 2, "v3": 1}


# ANALOG PROTOTYPE

def prototype():
    """Normalised elliptic prototype (1 rad/s edge) and its LC ladder values."""
    b, a = signal.ellip(ORDER, RIPPLE_DB, STOPBAND_DB, 1.0, analog=True)
    b = b / b[-1]
    a = a / a[-1]
    zero_sq = b[-1] / b[0]
    a3, a2, a1 = a[0], a[1], a[2]

    # Match 2*H of the ladder, 1 + s^2 L2 C2 over
    # 2 + s(L2 + C1 + C3) + s^2 L2 (2 C2 + C1 + C3) + s^3 L2 (C1 C2 + C1 C3 + C2 C3),
    # with C1 = C3 for equal terminations.
    c1 = 2 * a3 / (a2 + 1 / zero_sq)
    l2 = (a2 - 1 / zero_sq) / c1
    c2 = 1 / (zero_sq * l2)
    residual = (l2 + 2 * c1) / 2 - a1
    if abs(residual) > 1e-9:
        raise RuntimeError(f"ladder does not match the prototype (residual {residual:.2e})")

    w = np.logspace(0, 1.5, 20001)
    _, h = signal.freqs(b, a, w)
    w_stop = w[np.nonzero(20 * np.log10(np.abs(h)) <= -STOPBAND_DB)[0][0]]
    return {"b": b, "a": a, "c1": c1, "l2": l2, "c2": c2, "c3": c1,
            "w_zero": math.sqrt(zero_sq), "w_stop": w_stop}


def prototype_response(freq, proto=None):
    """Complex response of the doubly terminated ladder, 0 dB at DC, at freq in Hz."""
    proto = proto or prototype()
    w = 2 * np.pi * np.atleast_1d(np.asarray(freq, dtype=float)) / (2 * np.pi * F_PASS)
    _, h = signal.freqs(proto["b"], proto["a"], w)
    return h


# SWITCHED-CAPACITOR LADDER

def ldi_scale():
    """Omega0 * T for the LDI mapping, pre-warped so that 20 kHz lands on the edge."""
    return 2 * math.sin(math.pi * F_PASS / F_SAMPLE)


def unscaled_ladder(proto, early="c11"):
    """Capacitor ratios before node scaling, in units of the termination branch.

    The damping branch named by early samples its own output in the integrating
    phase (z^+1/2 after the LDI shift), the other one samples in the hold phase
    (z^-1/2). Each adds half its value to the integrating capacitor as a
    reactive error, which is taken back out of CA1 and CA3 here.
    """
    k = ldi_scale()
    early_v1 = early == "c11"
    caps = {
        "ca1": (proto["c1"] + proto["c2"]) / k - (0.5 if early_v1 else -0.5),
        "ca2": proto["l2"] / k,
        "ca3": (proto["c3"] + proto["c2"]) / k + (0.5 if early_v1 else -0.5),
        "cin": 2.0, "c11": 1.0, "c21": 1.0, "c12": 1.0, "c32": 1.0, "c23": 1.0, "c33": 1.0,
        "cb13": proto["c2"] / k, "cb31": proto["c2"] / k,
    }
    return caps, branches(early)


def branches(early="c11"):
    """Branch list: name, source, destination, timing and sign of the charge."""
    late = "c33" if early == "c11" else "c11"
    timing = {early: "undelayed", late: "delayed"}
    return [
        ("cin", "vin", "v1", "delayed", +1),
        ("c11", "v1", "v1", timing["c11"], -1),
        ("c21", "i2", "v1", "undelayed", -1),
        ("cb31", "v3", "v1", "unswitched", +1),
        ("c12", "v1", "i2", "undelayed", +1),
        ("c32", "v3", "i2", "undelayed", -1),
        ("c23", "i2", "v3", "undelayed", +1),
        ("c33", "v3", "v3", timing["c33"], -1),
        ("cb13", "v1", "v3", "unswitched", +1),
    ]


def phases(branch):
    """Sampling and transfer phase of one branch."""
    _, _, destination, timing, _ = branch
    transfer = PHASE[destination]
    if timing == "unswitched":
        return None, None
    if timing == "delayed":
        return 3 - transfer, transfer
    return transfer, transfer


def _sample_factor(source, phase, z, omega):
    """Value at the end of phase in cycle n, relative to the source's own X[n]."""
    if source == "vin":
        return np.exp(1j * omega * (0.5 if phase == 1 else 1.0) / F_SAMPLE)
    if PHASE[source] == 2 and phase == 1:
        return 1 / z
    return 1.0


def z_states(freq, caps, branch_list, inject=None):
    """Solve the charge equations at each frequency.

    Returns the complex states (rows v1, i2, v3) for a unit input tone, or for
    a unit charge into the integrator named by inject with no input.
    """
    freq = np.atleast_1d(np.asarray(freq, dtype=float))
    index = {name: i for i, name in enumerate(INTEGRATORS)}
    states = np.zeros((3, freq.size), dtype=complex)
    for column, f in enumerate(freq):
        omega = 2 * np.pi * f
        z = np.exp(1j * omega / F_SAMPLE)
        matrix = np.zeros((3, 3), dtype=complex)
        drive = np.zeros(3, dtype=complex)
        for name in INTEGRATORS:
            matrix[index[name], index[name]] += caps["ca" + name[1]] * (1 - 1 / z)
        for branch in branch_list:
            label, source, destination, timing, sign = branch
            row = index[destination]
            transfer = PHASE[destination]
            if timing == "unswitched":
                factor = _sample_factor(source, transfer, z, omega) * (1 - 1 / z)
            elif timing == "delayed" and transfer == 1:
                factor = _sample_factor(source, 2, z, omega) / z
            elif timing == "delayed":
                factor = _sample_factor(source, 1, z, omega)
            else:
                factor = _sample_factor(source, transfer, z, omega)
            term = sign * caps[label] * factor
            if source == "vin":
                drive[row] += 0.0 if inject else term
            else:
                matrix[row, index[source]] -= term
        if inject:
            drive[index[inject]] = 1.0
        states[:, column] = np.linalg.solve(matrix, drive)
    return states


def z_response(freq, caps=None, branch_list=None, hold=True):
    """Output response of the charge equations, with the output's sample-and-hold."""
    if caps is None:
        result = design()
        caps, branch_list = result["caps"], result["branches"]
    freq = np.atleast_1d(np.asarray(freq, dtype=float))
    response = z_states(freq, caps, branch_list)[2]
    if hold:
        response = response * np.sinc(freq / F_SAMPLE)
    return response


def scale_nodes(caps, branch_list, grid):
    """Scale V1 and I2 to the output's peak, then size each integrator's group."""
    caps = dict(caps)
    for _ in range(3):
        peaks = np.max(np.abs(z_states(grid, caps, branch_list)), axis=1)
        for name, peak in zip(INTEGRATORS, peaks):
            gain = peaks[2] / peak
            if abs(gain - 1) < 1e-12:
                continue
            caps["ca" + name[1]] /= gain
            for label, source, *_ in branch_list:
                if source == name:
                    caps[label] /= gain

    for name in INTEGRATORS:
        group = [label for label, _, destination, timing, _ in branch_list if destination == name]
        switched = [caps[label] for label, _, destination, timing, _ in branch_list
                    if destination == name and timing != "unswitched"]
        factor = C_MIN / min(switched)
        for label in group + ["ca" + name[1]]:
            caps[label] *= factor
    return caps, peaks


def design(early="c11"):
    proto = prototype()
    ratios, branch_list = unscaled_ladder(proto, early)
    grid = np.linspace(100.0, F_SAMPLE / 2, 4000)
    raw_peaks = np.max(np.abs(z_states(grid, ratios, branch_list)), axis=1)
    caps, _ = scale_nodes(ratios, branch_list, grid)
    peaks = np.max(np.abs(z_states(grid, caps, branch_list)), axis=1)
    return {"proto": proto, "ratios": ratios, "caps": caps, "branches": branch_list,
            "raw_peaks": raw_peaks, "peaks": peaks}


# LAYOUT SIZE

def mim_side(value):
    """Side of a square cap_cmim with the given value, on the grid, in um."""
    fringe = 4 * MIM_FRINGE
    side = (-fringe + math.sqrt(fringe ** 2 + 4 * MIM_AREA * value)) / (2 * MIM_AREA)
    return round(side / GRID_UM) * GRID_UM


def mim_value(side):
    return MIM_AREA * side * side + MIM_FRINGE * 4 * side


def capacitor_table(result=None):
    """Rows of name, source, destination, sampling phase, transfer phase, value, side."""
    result = result or design()
    caps = result["caps"]
    rows = []
    for name in INTEGRATORS:
        label = "ca" + name[1]
        side = mim_side(caps[label])
        rows.append({"name": label, "source": name, "destination": name, "sample": None,
                     "transfer": PHASE[name], "kind": "integrating", "value": caps[label],
                     "side_um": side, "drawn": mim_value(side)})
    for branch in result["branches"]:
        label, source, destination, timing, sign = branch
        sample, transfer = phases(branch)
        side = mim_side(caps[label])
        rows.append({"name": label, "source": source, "destination": destination,
                     "sample": sample, "transfer": transfer, "kind": timing, "sign": sign,
                     "value": caps[label], "side_um": side, "drawn": mim_value(side)})
    return rows


# NOISE ESTIMATE

def ktc_noise(result, temp=358.15, cap_factor=0.9):
    """In-band output noise of the switched branches, 4kT/C a differential branch."""
    band = np.linspace(20.0, F_PASS, 400)
    total = 0.0
    shares = {}
    for label, source, destination, timing, _ in result["branches"]:
        if timing == "unswitched":
            continue
        value = result["caps"][label] * cap_factor
        scaled = {key: c * cap_factor for key, c in result["caps"].items()}
        gain = np.abs(z_states(band, scaled, result["branches"], inject=destination)[2]) * value
        power = 4 * BOLTZMANN * temp / value * np.mean(gain ** 2) * F_PASS / (F_SAMPLE / 2)
        shares[label] = math.sqrt(power)
        total += power
    return math.sqrt(total), shares


# OUTPUT

def write_caps(rows, path=CAPS_FILE):
    lines = ["* Generated by scripts/design_ladder.py; do not edit, rerun the script.",
             "* value in F a side, square cap_cmim side in m"]
    for row in rows:
        lines.append(f".param {row['name']}_c = {row['drawn']:.4e}")
        lines.append(f".param {row['name']}_w = {row['side_um']:.3f}u")
    path.write_text("\n".join(lines) + "\n")


def db(x):
    return 20 * np.log10(np.abs(x))


def report(result):
    proto = result["proto"]
    print("PROTOTYPE (normalised to 1 rad/s, 1 ohm)")
    print(f"  C1 = C3 = {proto['c1']:.6f}")
    print(f"  L2      = {proto['l2']:.6f}")
    print(f"  C2      = {proto['c2']:.6f}")
    print(f"  transmission zero {proto['w_zero'] * F_PASS / 1e3:.2f} kHz, "
          f"stopband from {proto['w_stop'] * F_PASS / 1e3:.2f} kHz")
    print(f"  LDI scale Omega0*T = {ldi_scale():.6f}")
    print()

    print("PEAK GAINS, V1 I2 V3")
    print("  before scaling  " + "  ".join(f"{p:.3f}" for p in result["raw_peaks"]))
    print("  after scaling   " + "  ".join(f"{p:.3f}" for p in result["peaks"]))
    print()

    rows = capacitor_table(result)
    print("CAPACITORS (a side)")
    print(f"  {'name':6s}{'from':>6s}{'to':>5s}{'sample':>8s}{'transfer':>10s}  {'kind':12s}"
          f"{'ratio':>8s}{'value pF':>10s}{'w=l um':>9s}{'drawn pF':>10s}")
    unit = result["caps"]["c11"]
    for row in rows:
        sample = f"p{row['sample']}" if row["sample"] else "-"
        transfer = f"p{row['transfer']}" if row["kind"] != "unswitched" else "-"
        print(f"  {row['name']:6s}{row['source']:>6s}{row['destination']:>5s}{sample:>8s}"
              f"{transfer:>10s}  {row['kind']:12s}{row['value'] / unit:8.4f}"
              f"{row['value'] * 1e12:10.4f}{row['side_um']:9.3f}{row['drawn'] * 1e12:10.4f}")
    total = sum(row["drawn"] for row in rows) * 2
    print(f"  total, both sides {total * 1e12:.1f} pF")
    print()

    print("RESPONSE (dB)")
    freqs = np.array([10e3, 20e3, 100e3])
    analog = db(prototype_response(freqs, proto))
    held = db(z_response(freqs, result["caps"], result["branches"], hold=True))
    sampled = db(z_response(freqs, result["caps"], result["branches"], hold=False))
    print(f"  {'f kHz':>7s}{'prototype':>11s}{'z held':>9s}{'z sampled':>11s}{'held error':>12s}")
    for f, a, h, s in zip(freqs, analog, held, sampled):
        print(f"  {f / 1e3:7.0f}{a:11.4f}{h:9.4f}{s:11.4f}{h - a:12.4f}")
    band = np.linspace(20.0, F_PASS, 2000)
    deviation = db(z_response(band, result["caps"], result["branches"], hold=True))
    print(f"  passband 20 Hz to 20 kHz, held: {deviation.min():.4f} to {deviation.max():.4f} dB")
    print()

    noise, shares = ktc_noise(result)
    print("KT/C NOISE AT FF_HOT (85 C, capacitors 10% low)")
    print("  " + "  ".join(f"{k} {v * 1e6:.1f}" for k, v in shares.items()) + " uV")
    print(f"  total {noise * 1e6:.1f} uV in band")
    return rows, held - analog


def check(result):
    freqs = np.array([10e3, 20e3])
    error = db(z_response(freqs, result["caps"], result["branches"])) - db(prototype_response(freqs))
    return bool(np.all(np.abs(error) <= CHECK_DB)), error


def main():
    parser = argparse.ArgumentParser(
        description="Derive the switched-capacitor ladder and write spice/ladder_caps.spice.")
    parser.add_argument("--check", action="store_true",
                        help="exit non-zero if the z-domain response misses the prototype "
                             f"by more than {CHECK_DB} dB at 10 or 20 kHz")
    parser.add_argument("--no-write", action="store_true", help="print only")
    parser.add_argument("--output", type=Path, default=CAPS_FILE, help="capacitor file to write")
    args = parser.parse_args()

    result = design()
    rows, _ = report(result)
    if not args.no_write:
        write_caps(rows, args.output)
        print(f"\nwrote {args.output}")
    if args.check:
        passed, error = check(result)
        print("check " + ("passed" if passed else "FAILED") + ": "
              + ", ".join(f"{e:+.4f} dB" for e in error))
        return 0 if passed else 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
