#!/usr/bin/env python3
"""The real-number model at one corner, against the ladder's design and the transistors.

Capacitor values are read from the filter's netlist, and the OTA's gain, transconductance and
peak current from its block benches at the corner. A short 10 kHz run of the whole filter gives
the transistors' gain, and the model runs the same stimulus in Icarus beside a sweep of the
passband.
"""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "benches"))
import design_ladder as ladder  # noqa: E402
import limited_run  # noqa: E402
import tone_post  # noqa: E402

KIT_VERILOG = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"
MODEL_FILES = [ROOT / "model" / "cullalias_model.sv", ROOT / "rtl" / "sequencer.sv",
               KIT_VERILOG / "sg13g2_stdcell.v", KIT_VERILOG / "sg13g2_udp.v"]

CLOCK_PERIOD = 2e-6
VALID = 0.98e-6            # valid instant in each clock period, where p2 ends
EN_RISE = 6e-6
FULL_SCALE = 0.3           # differential peak, V
PROBE_SIDE_UM = 25.8

# The short transistor run and the same stimulus in the model
CIRCUIT_DECK = ROOT / "benches" / "model_tone.sp"
CIRCUIT_FREQUENCY = 10e3
CIRCUIT_START = 130e-6

# Passband sweep: every tone settles SETTLE after the release and is captured over a whole
# number of its periods.
SETTLE = 400e-6
PASSBAND = [20.0, 50.0, 100.0, 200.0] + [500.0 * m for m in range(1, 41)]

# Branch capacitors of the ladder as the netlist names them, a side
BRANCHES = ("cin", "c11", "c21", "cb31", "c12", "c32", "c23", "c33", "cb13")
INTEGRATING = {"ca1": "xint1", "ca2": "xint2", "ca3": "xint3"}
GROUND_WIRING = ("xw_g1p", "xw_t1p")


class ModelError(RuntimeError):
    pass


# NETLIST CAPACITORS

def read_params(path):
    """.param lines of a SPICE file, as strings."""
    params = {}
    for line in Path(path).read_text().splitlines():
        match = re.match(r"^\.param\s+(\w+)\s*=\s*(\S+)\s*$", line.strip(), re.IGNORECASE)
        if match:
            params[match.group(1).lower()] = match.group(2)
    return params


def spice_number(text):
    units = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumk])?", text.strip().lower())
    if not match:
        raise ModelError(f"{text!r} is not a number")
    return float(match.group(1)) * units.get(match.group(2) or "", 1.0)


def resolve(value, params):
    """A value, {name} or name of the netlist, in SI units."""
    name = value.strip().strip("{}'").lower()
    if name in params:
        return spice_number(params[name])
    return spice_number(name)


def instance_lines(path):
    """Instance name to its fields, for every x line of a SPICE file."""
    lines = {}
    for line in Path(path).read_text().splitlines():
        fields = line.split("$")[0].split()
        if fields and fields[0].lower().startswith("x"):
            lines[fields[0].lower()] = fields
    return lines


def keyword(fields, key):
    for field in fields:
        if field.lower().startswith(key + "="):
            return field.split("=", 1)[1]
    raise ModelError(f"{fields[0]} has no {key}=")


def mim_side(fields, params, key="w"):
    if "cap_cmim" not in [field.lower() for field in fields]:
        raise ModelError(f"{fields[0]} is not a cap_cmim")
    width = resolve(keyword(fields, "w"), params) * 1e6
    length = resolve(keyword(fields, "l"), params) * 1e6
    return width, length


def mim_value(width_um, length_um):
    return ladder.MIM_AREA * width_um * length_um + ladder.MIM_FRINGE * 2 * (width_um + length_um)


def netlist_caps(top, integrator, caps_file, cap_factor=1.0):
    """Capacitors of the model, F a side, from the filter's netlist at the corner's capacitance.

    A branch is the mean of its two sides, xNAME_p and xNAME_n.
    """
    params = read_params(caps_file)
    instances = instance_lines(top)
    inner = instance_lines(integrator)
    caps = {}
    for name in BRANCHES:
        sides = []
        for side in ("p", "n"):
            fields = instances.get(f"x{name}_{side}")
            if fields is None:
                raise ModelError(f"{top}: no instance x{name}_{side}")
            sides.append(mim_value(*mim_side(fields, params)))
        caps[name] = sum(sides) / 2
    for name, instance in INTEGRATING.items():
        fields = instances.get(instance)
        if fields is None:
            raise ModelError(f"{top}: no instance {instance}")
        side = resolve(keyword(fields, "w"), params) * 1e6
        caps[name] = mim_value(side, side)
    fields = inner.get("xload_p")
    if fields is None:
        raise ModelError(f"{integrator}: no instance xload_p")
    caps["c_load"] = mim_value(*mim_side(fields, params))
    caps = {name: value * cap_factor for name, value in caps.items()}
    wiring = 0.0
    for name in GROUND_WIRING:
        fields = instances.get(name)
        if fields is None:
            raise ModelError(f"{top}: no instance {name}")
        wiring += resolve(keyword(fields, "c"), params)
    caps["c_ground"] = wiring
    return caps


# OTA FROM ITS BLOCK BENCHES

def ota_ac_network(deck):
    """Load and integrating capacitors of the ota_ac bench, whose sum sets its unity-gain frequency."""
    instances = instance_lines(deck)
    total = 0.0
    for name in ("xcl_p", "xcint_p"):
        fields = instances.get(name)
        if fields is None:
            raise ModelError(f"{deck}: no instance {name}")
        total += mim_value(*mim_side(fields, {}))
    return total


def ota_parameters(ac, op, cap_factor, network):
    """Model parameters from the figures of ota_ac and ota_op."""
    for name, value in list(ac.items()) + list(op.items()):
        if not math.isfinite(value):
            raise ModelError(f"the OTA bench gave {name} = {value}")
    if not ac["ugf_mhz"] > 0 or not ac["large_ipeak_ua"] > 0:
        raise ModelError("the OTA bench gave no bandwidth or no peak current")
    return {
        "gain_db": ac["gain_db"],
        "gain_fs_db": min(op["gain_min_db"], ac["gain_db"]),
        "gm": 2 * math.pi * ac["ugf_mhz"] * 1e6 * network * cap_factor,
        "peak_current": ac["large_ipeak_ua"] * 1e-6,
    }


def compose_block(deck, header, netlist):
    """A block deck with the corner's header and cells after its title line."""
    lines = Path(deck).read_text().splitlines()
    if not lines:
        raise ModelError(f"{deck} is empty")
    return limited_run.with_corner(lines, header, netlist)


def run_ngspice(deck_text, name, work, names):
    path = work / f"{name}.sp"
    path.write_text(deck_text)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=work, stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, text=True, timeout=1200)
    (work / f"{name}.log").write_text(done.stdout)
    try:
        found = dict(limited_run.figures(done.stdout))
    except limited_run.RunError as error:
        raise ModelError(f"{name}: {error}") from None
    if done.returncode != 0:
        raise ModelError(f"{name}: ngspice exited with {done.returncode}")
    missing = [key for key in names if key not in found]
    if missing:
        raise ModelError(f"{name}: no figure {', '.join(missing)}")
    return {key: float(found[key]) for key in names}


def probe_deck(header):
    return "\n".join([
        "Cullalias MIM capacitance at this corner",
        f".include {header}",
        "vprobe probe 0 dc 0 ac 1",
        f"xprobe probe 0 cap_cmim w={PROBE_SIDE_UM}u l={PROBE_SIDE_UM}u",
        ".control",
        "set num_threads=1",
        "ac lin 1 1e6 1e6",
        "let probe_c = abs(i(vprobe))/(2*pi*frequency)",
        "echo \"probe_c = $&probe_c\"",
        ".endc",
        ".end", ""])


# MODEL IN ICARUS

def sv_real(value):
    return f"{value:.6e}"


def model_overrides(caps, ota):
    pairs = [("CA1", caps["ca1"]), ("CA2", caps["ca2"]), ("CA3", caps["ca3"]),
             ("CIN", caps["cin"]), ("C11", caps["c11"]), ("C21", caps["c21"]), ("CB31", caps["cb31"]),
             ("C12", caps["c12"]), ("C32", caps["c32"]), ("C23", caps["c23"]), ("C33", caps["c33"]),
             ("CB13", caps["cb13"]), ("C_GROUND", caps["c_ground"]), ("C_LOAD", caps["c_load"]),
             ("GAIN_DB", ota["gain_db"]), ("GAIN_FS_DB", ota["gain_fs_db"]), ("GM", ota["gm"]),
             ("PEAK_CURRENT", ota["peak_current"])]
    return ", ".join(f".{name}({sv_real(value)})" for name, value in pairs)


def window(frequency):
    """Samples of a coherent capture of the tone: a whole number of periods in at least 500
    samples (1 ms)."""
    cycles = frequency * CLOCK_PERIOD
    for count in range(500, 50001):
        if abs(count * cycles - round(count * cycles)) < 1e-6:
            return count
    raise ModelError(f"{frequency} Hz has no coherent capture within 100 ms")


def testbench(overrides, tones, vdd, circuit=True):
    """A testbench of one model a tone, each capturing its own window into tone_N.dat.

    tones: (frequency, differential peak) pairs. With circuit, instance 0 repeats the transistor
    run's stimulus and capture.
    """
    lines = ["`timescale 1ns / 1ps", "", "module model_bench;", "",
             "  logic clk = 1'b0;", "  logic en;", f"  real vdd = {vdd};", "  real vss = 0.0;", "",
             "  // chip clock: 5 ns edges, first rise at 1 us",
             "  initial begin",
             "    #1000;",
             "    forever begin #5 clk = 1'b1; #995; #5 clk = 1'b0; #995; end",
             "  end", "",
             "  initial begin",
             "    #1 en = 1'b0;",
             f"    #{EN_RISE * 1e9 - 1:.0f} en = 1'b1;",
             "  end", ""]
    stop = 0.0
    for index, (frequency, amplitude) in enumerate(tones):
        count = window(frequency)
        if circuit and index == 0:
            start = CIRCUIT_START
            count = int(round(1.0 / (frequency * CLOCK_PERIOD)))
        else:
            start = EN_RISE + SETTLE
        first = math.ceil((start - VALID) / CLOCK_PERIOD - 1e-9)
        first_ns = (VALID + first * CLOCK_PERIOD) * 1e9
        stop = max(stop, first_ns + count * CLOCK_PERIOD * 1e9)
        lines += [
            f"  // TONE {index}: {frequency:g} Hz, {amplitude:g} V",
            f"  real inp_{index}, inn_{index}, outp_{index}, outn_{index};",
            f"  logic ready_{index}, clk_{index};",
            f"  integer file_{index}, taken_{index} = 0;",
            f"  assign clk_{index} = clk && taken_{index} < {count};",
            f"  cullalias_model #({overrides}) model_{index} (.inp(inp_{index}), .inn(inn_{index}),",
            f"    .outp(outp_{index}), .outn(outn_{index}), .clk(clk_{index}), .en, .ready(ready_{index}), .vdd, .vss);",
            "  initial begin",
            f"    file_{index} = $fopen(\"tone_{index}.dat\", \"w\");",
            f"    inp_{index} = vdd / 2.0;",
            f"    inn_{index} = vdd / 2.0;",
            f"    #({first_ns % (CLOCK_PERIOD * 1e9):.0f});",
            f"    while (taken_{index} < {count}) begin",
            f"      inp_{index} = vdd / 2.0 + {amplitude / 2:.9g} * $sin(6.283185307179586 * {frequency:.9g} * $realtime * 1e-9);",
            f"      inn_{index} = vdd / 2.0 - {amplitude / 2:.9g} * $sin(6.283185307179586 * {frequency:.9g} * $realtime * 1e-9);",
            f"      if ($realtime >= {first_ns:.0f}) begin",
            f"        $fdisplay(file_{index}, \"%.6e %.12e %d\", $realtime * 1e-9, outp_{index} - outn_{index}, ready_{index});",
            f"        taken_{index} = taken_{index} + 1;",
            "      end",
            f"      #{CLOCK_PERIOD * 1e9:.0f};",
            "    end",
            f"    $fclose(file_{index});",
            "  end", ""]
    lines += ["  initial begin",
              f"    #{stop + CLOCK_PERIOD * 1e9:.0f};",
              "    $display(\"model_done = 1\");",
              "    $finish;",
              "  end", "", "endmodule", ""]
    return "\n".join(lines)


def run_model(work, text):
    work.mkdir(parents=True, exist_ok=True)
    (work / "model_bench.sv").write_text(text)
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise ModelError(f"{tool} is not installed")
    compiled = subprocess.run(["iverilog", "-g2012", "-gspecify", "-o", "model_bench.vvp", "model_bench.sv",
                               *map(str, MODEL_FILES)], cwd=work, stdout=subprocess.PIPE,
                              stderr=subprocess.STDOUT, text=True)
    (work / "compile.log").write_text(compiled.stdout)
    if compiled.returncode != 0:
        raise ModelError(f"iverilog failed: {compiled.stdout.strip()[-300:]}")
    done = subprocess.run(["vvp", "-n", "model_bench.vvp"], cwd=work, stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, text=True, timeout=1200)
    (work / "model.log").write_text(done.stdout)
    if done.returncode != 0 or "model_done = 1" not in done.stdout:
        raise ModelError(f"the model run did not finish: {done.stdout.strip()[-300:]}")


def read_capture(path, count=None):
    """Differential output samples of one tone, with ready high at every one of them."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path} is missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if len(fields) != 3:
            raise ModelError(f"{path}:{number}: expected time, output and ready")
        try:
            rows.append((float(fields[0]), float(fields[1]), fields[2]))
        except ValueError:
            raise ModelError(f"{path}:{number}: not a number in {line.strip()!r}") from None
    if count is not None and len(rows) != count:
        raise ModelError(f"{path}: {len(rows)} samples, not {count}")
    if any(ready != "1" for _, _, ready in rows):
        raise ModelError(f"{path}: ready is not high over the whole capture")
    values = np.array([value for _, value, _ in rows])
    if not np.all(np.isfinite(values)):
        raise ModelError(f"{path}: an output that is not a number")
    return values


def tone_gain_db(samples, periods, amplitude):
    spectrum = np.fft.rfft(samples) / len(samples)
    fundamental = 2 * abs(spectrum[periods])
    if not fundamental > 0:
        raise ModelError("no fundamental in the capture")
    return 20 * math.log10(fundamental / amplitude)


def periods_in(frequency, count):
    return int(round(count * frequency * CLOCK_PERIOD))


# FIGURES

def passband_deviation(gains):
    """Largest distance from 0 dB, and the frequency where it lies."""
    if not gains:
        raise ModelError("no passband tone")
    frequency, worst = max(gains.items(), key=lambda item: abs(item[1]))
    return abs(worst), frequency


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.parse_args(argv)
    try:
        header, netlist, work = limited_run.signoff_paths()
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as missing:
        print(f"model: {missing} is not set", file=sys.stderr)
        return 2
    try:
        work.mkdir(parents=True, exist_ok=True)
        cap_factor = run_ngspice(probe_deck(header), "probe", work, ("probe_c",))["probe_c"]
        cap_factor /= mim_value(PROBE_SIDE_UM, PROBE_SIDE_UM)
        caps = netlist_caps(ROOT / "spice" / "cullalias.spice", ROOT / "spice" / "integrator.spice",
                            ROOT / "spice" / "ladder_caps.spice", cap_factor)

        ota_ac = ROOT / "benches" / "ota_ac.sp"
        ac = run_ngspice(compose_block(ota_ac, header, netlist), "ota_ac", work,
                         ("gain_db", "ugf_mhz", "settle_ns", "large_ipeak_ua"))
        op = run_ngspice(compose_block(ROOT / "benches" / "ota_op.sp", header, netlist), "ota_op", work,
                         ("gain_min_db",))
        ota = ota_parameters(ac, op, cap_factor, ota_ac_network(ota_ac))

        post = (f"python3 benches/tone_post.py --frequency {CIRCUIT_FREQUENCY:g} --periods 1 "
                f"--start {CIRCUIT_START:g}")
        printed = limited_run.run(CIRCUIT_DECK, post, work / "circuit", header, netlist)
        circuit = dict(limited_run.FIGURE.match(line).groups() for line in printed)
        if "gain_db" not in circuit:
            raise ModelError("the transistor run printed no gain_db")
        circuit_gain = float(circuit["gain_db"])

        tones = [(CIRCUIT_FREQUENCY, FULL_SCALE)] + [(frequency, FULL_SCALE) for frequency in PASSBAND]
        run_model(work / "model", testbench(model_overrides(caps, ota), tones, vdd))
        count = int(round(1.0 / (CIRCUIT_FREQUENCY * CLOCK_PERIOD)))
        model_gain = tone_gain_db(read_capture(work / "model" / "tone_0.dat", count), 1, FULL_SCALE)
        gains = {}
        for index, (frequency, amplitude) in enumerate(tones[1:], 1):
            samples = read_capture(work / "model" / f"tone_{index}.dat", window(frequency))
            gains[frequency] = tone_gain_db(samples, periods_in(frequency, len(samples)), amplitude)
        deviation, worst_frequency = passband_deviation(gains)
    except (ModelError, limited_run.RunError, OSError, subprocess.TimeoutExpired) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    ideal = 20 * math.log10(abs(ladder.prototype_response(CIRCUIT_FREQUENCY)[0]))
    print(f"cap_factor = {cap_factor:.4f}")
    for name in ("ca1", "ca2", "ca3"):
        print(f"{name}_over_c11 = {caps[name] / caps['c11']:.4f}")
    for name in BRANCHES:
        if name != "c11":
            print(f"{name}_over_c11 = {caps[name] / caps['c11']:.4f}")
    print(f"ota_gain_db = {ota['gain_db']:.2f}")
    print(f"ota_gain_fs_db = {ota['gain_fs_db']:.2f}")
    print(f"ota_ugf_mhz = {ac['ugf_mhz']:.3f}")
    print(f"ota_settle_ns = {ac['settle_ns']:.1f}")
    print(f"ota_gm_us = {ota['gm'] * 1e6:.2f}")
    print(f"ota_peak_ua = {ota['peak_current'] * 1e6:.1f}")
    print(f"circuit_gain_db = {circuit_gain:.5f}")
    print(f"model_gain_db = {model_gain:.5f}")
    print(f"ideal_gain_db = {ideal:.4f}")
    print(f"gain_error_db = {abs(model_gain - circuit_gain):.5f}")
    print(f"passband_worst_khz = {worst_frequency / 1e3:.3f}")
    print(f"passband_dev_db = {deviation:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
