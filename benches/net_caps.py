"""Wiring capacitance of the OTA's matched nets, from the extracted netlist that signoff gives.

Each net's figure is the sum of every extracted capacitor on it, to any other net. The mismatch
of a pair is its difference over its mean.
"""

import os
import sys
from collections import defaultdict

PAIRS = (("outp", "outn", "out"), ("inp", "inn", "in"))


def read_caps(path, cell="ota"):
    totals, inside, seen = defaultdict(float), False, False
    with open(path) as netlist:
        lines = [line.rstrip("\n") for line in netlist]
    for line in lines:
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt":
            inside = words[1] == cell
            seen = seen or inside
        elif head == ".ends":
            inside = False
        elif inside and head.startswith("c"):
            if len(words) < 4:
                sys.exit(f"{path}: capacitor line with no value: {line}")
            value = float(words[3])
            totals[words[1]] += value
            totals[words[2]] += value
    if not seen:
        sys.exit(f"{path}: no subcircuit {cell}")
    return totals


def main():
    path = sys.argv[1] if len(sys.argv) > 1 else os.environ["SIGNOFF_NETLIST"]
    totals = read_caps(path)
    for positive, negative, name in PAIRS:
        if totals[positive] <= 0 or totals[negative] <= 0:
            sys.exit(f"{path}: no extracted capacitance on {positive} or {negative}")
        a, b = totals[positive] * 1e15, totals[negative] * 1e15
        print(f"{positive}_ff = {a:.2f}")
        print(f"{negative}_ff = {b:.2f}")
        print(f"{name}_mismatch_pct = {100 * abs(a - b) / ((a + b) / 2):.2f}")


if __name__ == "__main__":
    main()
