#!/usr/bin/env python3
"""Run a whole-circuit deck through ngspice with the Newton-limited PSP103 build.

The deck, its models and its cells are the ones that signoff would simulate ($SIGNOFF_HEADER and
$SIGNOFF_NETLIST); only the start-up file differs, so that the limited build of the kit's own
PSP103 is loaded in place of the kit's psp103.osdi. The deck's figures, and a post script's, are
printed as the deck prints them.
"""

import argparse
import os
import re
import shlex
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITED_INIT = ROOT / "build" / "psp103" / ".spiceinit"
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
STOPS = re.compile(r"Timestep too small|simulation\(s\) aborted|^\s*Error|^\s*error:|"
                   r"Unable to open|no such command|Undefined parameter", re.IGNORECASE | re.MULTILINE)


class RunError(RuntimeError):
    pass


def with_corner(lines, header, netlist):
    """Deck lines with the corner's header and cells after the first, the title line."""
    body = [line for line in lines[1:] if line.strip().lower() != ".end"]
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", *body, ".end"]) + "\n"


def compose(deck_text, header, netlist):
    """A whole-circuit deck, whose title line is a comment, with the corner's header and cells."""
    lines = deck_text.splitlines()
    if not lines or not lines[0].startswith("*"):
        raise RunError("the deck has no title line")
    return with_corner(lines, header, netlist)


def start_up(init):
    """The limited build's start-up file, with the settings that signoff's runs use."""
    if not init.is_file():
        raise RunError(f"{init} is missing; run make psp103")
    return init.read_text() + "\n".join([
        "set ng_nomodcheck", "set norefvalue", "set numdgt=10",
        f"setcs sourcepath = ( $sourcepath '{ROOT}' )", ""])


def figures(log, needed=True):
    """name = number lines, and the reason a run is void. A deck that leaves its figures to a
    post script need print none."""
    stop = STOPS.search(log)
    if stop:
        line = log[stop.start():].splitlines()[0]
        raise RunError(f"ngspice failed: {line.strip()[:160]}")
    found = [match.groups() for match in map(FIGURE.match, log.splitlines()) if match]
    if needed and not found:
        raise RunError("the deck printed no figure")
    return found


def run(deck, post, work, header, netlist, init=LIMITED_INIT):
    work.mkdir(parents=True, exist_ok=True)
    config = work / "limited"
    config.mkdir(exist_ok=True)
    (config / ".spiceinit").write_text(start_up(init))
    (work / "run.sp").write_text(compose(Path(deck).read_text(), header, netlist))
    environment = {**os.environ, "SPICE_USERINIT_DIR": str(config)}
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=work, env=environment,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (work / "run.log").write_text(done.stdout)
    found = figures(done.stdout, needed=not post)
    if done.returncode != 0:
        raise RunError(f"ngspice exited with {done.returncode}")
    lines = [f"{name} = {value}" for name, value in found]
    if post:
        after = subprocess.run(shlex.split(post), cwd=ROOT, env={**os.environ, "SIGNOFF_DIR": str(work)},
                               stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        if after.returncode != 0:
            raise RunError(f"post script failed: {after.stdout.strip()[-300:]}")
        printed = [line for line in after.stdout.splitlines() if FIGURE.match(line)]
        if not printed:
            raise RunError("the post script printed no figure")
        lines += printed
    return lines


def signoff_paths():
    """The corner's header, the configuration's netlist and the run folder that signoff gives a
    command bench; a KeyError names the variable that is not set."""
    return os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], Path(os.environ["SIGNOFF_DIR"])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("deck")
    parser.add_argument("--post", help="script run in the project's root after the deck")
    args = parser.parse_args(argv)
    try:
        header, netlist, work = signoff_paths()
    except KeyError as missing:
        print(f"limited_run: {missing} is not set", file=sys.stderr)
        return 2
    try:
        lines = run(args.deck, args.post, work, header, netlist)
    except (RunError, OSError) as error:
        print(f"limited_run: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
