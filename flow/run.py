import os
import re
import shutil
import signal
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
DESIGN = "sequencer"
PLATFORM = "ihp-sg13g2"
LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
MAKE_MINUTES = 15
STA_MINUTES = 2


class FlowError(RuntimeError):
    pass


# REPORT PARSING

def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"missing {path}")
    return path.read_text(errors="replace")


def last_count(text, pattern, what):
    counts = re.findall(pattern, text, re.MULTILINE)
    if not counts:
        raise FlowError(f"no {what} count found")
    return int(counts[-1])


def route_violations(drc_report, route_log):
    """Detailed-router DRC violations, from its report, which must agree with its log."""
    entries = len(re.findall(r"^violation type:", read_text(drc_report), re.MULTILINE))
    logged = last_count(read_text(route_log), r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.",
                        "detailed-router violation")
    if entries != logged:
        raise FlowError(f"{drc_report} lists {entries} violations and the route log {logged}")
    return entries


def antenna_violations(route_log):
    """Pins that break the antenna rule at the final check after detailed routing."""
    return last_count(read_text(route_log), r"^\[INFO ANT-0001\] Found (\d+) pin violations\.",
                      "antenna pin violation")


def read_slacks(sta_report):
    """Setup and hold slack (ns) from one corner's report of sta.tcl."""
    text = read_text(sta_report)
    slacks = {}
    for name in ("setup_slack_ns", "hold_slack_ns"):
        found = re.findall(rf"^{name} (\S+)$", text, re.MULTILINE)
        if len(found) != 1:
            raise FlowError(f"{sta_report}: expected one {name} line, found {len(found)}")
        try:
            value = float(found[0])
        except ValueError:
            raise FlowError(f"{sta_report}: {name} is '{found[0]}', not a number") from None
        if value != value or abs(value) > 1e6:
            raise FlowError(f"{sta_report}: {name} is {found[0]}, so a path is unconstrained")
        slacks[name] = value
    return slacks


def worst_slacks(reports):
    """The smallest setup and hold slack over the corners' reports."""
    if not reports:
        raise FlowError("no corner report")
    per_corner = [read_slacks(report) for report in reports]
    return {name: min(slacks[name] for slacks in per_corner)
            for name in ("setup_slack_ns", "hold_slack_ns")}


# FLOW

def flow_environment(work):
    environment = dict(os.environ)
    environment.setdefault("PDK_ROOT", "/opt/pdk")
    environment.setdefault("FLOW_HOME", "/opt/orfs/flow")
    environment["NUM_CORES"] = "1"
    environment["WORK_HOME"] = str(work)
    # Yosys's abc hangs with a long TMPDIR.
    environment["TMPDIR"] = "/tmp"
    return environment


def run(command, log, work, environment, minutes, what):
    with open(log, "w") as handle:
        try:
            process = subprocess.Popen(command, cwd=work, env=environment, stdout=handle,
                                       stderr=subprocess.STDOUT, start_new_session=True)
        except OSError as error:
            raise FlowError(f"{what} did not start: {error}") from None
        try:
            code = process.wait(timeout=60 * minutes)
        except subprocess.TimeoutExpired:
            # Stop the tools that make started as well, not make alone.
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            raise FlowError(f"{what} ran over {minutes} minutes, see {log}") from None
    if code != 0:
        raise FlowError(f"{what} exited with {code}, see {log}")


def run_flow(work, environment):
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / folder, ignore_errors=True)
    command = ["make", "-f", f"{environment['FLOW_HOME']}/Makefile",
               f"DESIGN_CONFIG={FLOW / 'config.mk'}"]
    run(command, work / "flow.log", work, environment, MAKE_MINUTES, "the ORFS flow")


def run_sta(work, environment, results):
    library = Path(environment["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib"
    reports = []
    for corner, liberty in LIBERTY.items():
        report = work / f"sta_{corner}.rpt"
        report.unlink(missing_ok=True)
        corner_environment = dict(environment,
                                  STA_CORNER=corner,
                                  STA_LIBERTY=str(library / liberty),
                                  STA_ODB=str(results / "6_final.odb"),
                                  STA_SPEF=str(results / "6_final.spef"),
                                  STA_SDC=str(FLOW / "constraint.sdc"),
                                  STA_REPORT=str(report))
        command = ["openroad", "-exit", "-no_init", "-threads", "1", str(FLOW / "sta.tcl")]
        run(command, work / f"sta_{corner}.log", work, corner_environment, STA_MINUTES,
            f"STA at the {corner} corner")
        reports.append(report)
    return reports


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    work.mkdir(parents=True, exist_ok=True)
    environment = flow_environment(work)
    run_flow(work, environment)

    base = Path(PLATFORM) / DESIGN / "base"
    results = work / "results" / base
    for name in ("6_final.odb", "6_final.gds", "6_final.spef"):
        if not (results / name).is_file():
            raise FlowError(f"the flow left no {results / name}")
    reports = run_sta(work, environment, results)

    route_log = work / "logs" / base / "5_2_route.log"
    violations = (route_violations(work / "reports" / base / "5_route_drc.rpt", route_log)
                  + antenna_violations(route_log))
    slacks = worst_slacks(reports)
    print(f"violations = {violations}")
    print(f"setup_slack_ns = {slacks['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {slacks['hold_slack_ns']:.4f}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
