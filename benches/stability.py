#!/usr/bin/env python3
"""Loop stability of the three OTAs in the ladder, with the common-mode loop opened in the cell.

The OTA of the configuration's netlist is copied as ota_cm_open, whose CMFB devices take their
gates from a port of their own (cm_gate) beside the error node (cm_error), so that the deck can
put a probe between the two. The deck, benches/stability.sp, runs with the corner's header and
cells, and the blocks that are not cells of the configuration come from their schematics.

Newton alone does not find the operating point of the bias and the six OTAs, and ngspice then
ramps the supplies in a transient to reach it, which takes about as long as the rest of the
bench. So a first run finds that point once, and its node voltages are the nodesets of the
deck, whose every analysis then starts from them and solves it again. In that first run only,
1 uA drawn from each bias's pbias keeps the ramp from leaving the core in its zero-current
state, and the virtual grounds' level shifters drive through 100 kohm in place of 10 Mohm, so
that they settle within the ramp.
"""

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import limited_run  # noqa: E402

DECK = ROOT / "benches" / "stability.sp"
BLOCKS = ("ota", "bias", "tgate", "nswitch")
CMFB_DEVICES = ("xcmfb_p", "xcmfb_n")
ERROR_NET = "cm_error"
GATE_PORT = "cm_gate"
OPERATING_POINT = "\n".join([".control", "set num_threads=1", "set filetype=ascii", "alterparam rdc=1e5",
                             "reset", "op", "write op.raw", ".endc"])
START_AID = ["iaid_a xna.xbias.pbias 0 1u", "iaid_b xnb.xbias.pbias 0 1u"]


class SplitError(ValueError):
    pass


def logical_lines(text):
    """Lines with '+' continuations folded in."""
    lines = []
    for raw in text.splitlines():
        if raw.lstrip().startswith("+") and lines:
            lines[-1] += " " + raw.lstrip()[1:]
        else:
            lines.append(raw)
    return lines


def defined_subcircuits(text):
    return {line.split()[1].lower() for line in logical_lines(text)
            if len(line.split()) > 1 and line.split()[0].lower() == ".subckt"}


def open_cmfb(text, name="ota", new_name="ota_cm_open"):
    """The subcircuit NAME of a netlist, renamed, with the gates of its CMFB devices moved from the
    error net to a new port. Its other lines are kept as they are."""
    lines = logical_lines(text)
    starts = [i for i, line in enumerate(lines)
              if [word.lower() for word in line.split()[:2]] == [".subckt", name]]
    if len(starts) != 1:
        raise SplitError(f"the netlist defines .subckt {name} {len(starts)} times")
    start = starts[0]
    end = next((i for i in range(start + 1, len(lines))
                if lines[i].split()[:1] and lines[i].split()[0].lower() in (".ends", ".subckt")), None)
    if end is None or lines[end].split()[0].lower() != ".ends" or lines[end].split()[1:2] not in ([], [name]):
        raise SplitError(f".subckt {name} has no .ends of its own")

    header = lines[start].split()
    ports = [word for word in header[2:] if "=" not in word]
    settings = [word for word in header[2:] if "=" in word]
    if ERROR_NET in ports:
        raise SplitError(f"{ERROR_NET} is already a port of {name}")
    body = []
    moved = []
    for line in lines[start + 1:end]:
        fields = line.split()
        if fields and fields[0].lower() in CMFB_DEVICES:
            if len(fields) < 6 or fields[2] != ERROR_NET:
                raise SplitError(f"{fields[0]} has no gate on {ERROR_NET}: {line.strip()}")
            fields[2] = GATE_PORT
            moved.append(fields[0].lower())
            line = " ".join(fields)
        body.append(line)
    if sorted(moved) != sorted(CMFB_DEVICES):
        raise SplitError(f".subckt {name} has {', '.join(moved) or 'none'} of {', '.join(CMFB_DEVICES)}")
    return "\n".join([" ".join([".subckt", new_name, *ports, ERROR_NET, GATE_PORT, *settings]), *body,
                      f".ends {new_name}", ""])


def compose(deck_text, header, netlist_path):
    """The deck with the corner's header, the configuration's cells, the schematics of the blocks
    that the netlist leaves out and the opened OTA, after its title line."""
    netlist = Path(netlist_path).read_text()
    defined = defined_subcircuits(netlist)
    schematics = [f".include {ROOT / 'spice' / (block + '.spice')}" for block in BLOCKS if block not in defined]
    lines = deck_text.splitlines()
    if not lines or not lines[0].strip() or lines[0].startswith("."):
        raise SplitError("the deck has no title line")
    body = [line for line in lines[1:] if line.strip().lower() != ".end"]
    return "\n".join([lines[0], f".include {header}", f".include {netlist_path}", *schematics,
                      open_cmfb(netlist), *body, ".end"]) + "\n"


def with_control(deck, control):
    """The deck with its one control block replaced."""
    lines = deck.splitlines()
    starts = [i for i, line in enumerate(lines) if line.strip().lower() == ".control"]
    ends = [i for i, line in enumerate(lines) if line.strip().lower() == ".endc"]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise SplitError("the deck needs exactly one control block")
    return "\n".join([*lines[:starts[0]], control, *lines[ends[0] + 1:]]) + "\n"


def last_point(path):
    """{node: voltage} at the last point of an ASCII raw file, internal device nodes left out."""
    lines = Path(path).read_text().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        first = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError):
        raise SplitError(f"{path} is no ASCII raw file") from None
    variables = [line.split() for line in lines[first:first + count]]
    # Each point is its index and then one value a variable.
    tokens = " ".join(lines[values_at:]).split()
    if len(variables) != count or any(len(fields) != 3 for fields in variables) \
            or not tokens or len(tokens) % (count + 1):
        raise SplitError(f"{path} has a short table")
    levels = {}
    for (index, name, kind), token in zip(variables, tokens[-count:]):
        if kind == "voltage" and "#" not in name:
            levels[name[2:-1] if name.startswith("v(") else name] = float(token)
    if not levels:
        raise SplitError(f"{path} holds no node voltage")
    return levels


def ahead_of_control(deck, added):
    """The deck with ADDED lines just ahead of its control block."""
    lines = deck.splitlines()
    at = next((i for i, line in enumerate(lines) if line.strip().lower() == ".control"), None)
    if at is None:
        raise SplitError("the deck has no control block")
    return "\n".join([*lines[:at], *added, *lines[at:]]) + "\n"


def with_nodesets(deck, levels):
    """The deck with a nodeset of every node at its level."""
    return ahead_of_control(deck, [f".nodeset v({node})={value:.9g}" for node, value in sorted(levels.items())])


def run_ngspice(deck, name, work, needed=True):
    (work / f"{name}.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=work, stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, text=True, timeout=1800)
    (work / f"{name}.log").write_text(done.stdout)
    found = limited_run.figures(done.stdout, needed=needed)
    if done.returncode != 0:
        raise limited_run.RunError(f"{name}: ngspice exited with {done.returncode}")
    return found


def main():
    try:
        header, netlist, work = limited_run.signoff_paths()
    except KeyError as missing:
        print(f"stability: {missing} is not set", file=sys.stderr)
        return 2
    try:
        work.mkdir(parents=True, exist_ok=True)
        deck = compose(DECK.read_text(), header, netlist)
        run_ngspice(ahead_of_control(with_control(deck, OPERATING_POINT), START_AID), "op", work, needed=False)
        found = run_ngspice(with_nodesets(deck, last_point(work / "op.raw")), "run", work)
    except (SplitError, limited_run.RunError, OSError, subprocess.TimeoutExpired) as error:
        print(f"stability: {error}", file=sys.stderr)
        return 1
    print("\n".join(f"{name} = {value}" for name, value in found))
    return 0


if __name__ == "__main__":
    sys.exit(main())
