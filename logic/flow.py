#!/usr/bin/env python3
"""dsm decimator flow"""
import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LOGIC = ROOT / "logic"
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
LIBRARIES = FLOW_HOME / "platforms" / "ihp-sg13g2" / "lib"
CORNERS = {
    "slow": LIBRARIES / "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": LIBRARIES / "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
STEP = re.compile(r"^Running \S+, stage (\S+)$")
SLACK = re.compile(r"^worst slack (max|min) (\S+)$", re.M)
HOLD = re.compile(r"^worst hold (start|end|slack) (.+)$", re.M)
ELECTRICAL = re.compile(r"^violations (max_slew|max_capacitance|max_fanout) (\S+)$", re.M)
KINDS = {"max_slew": "max slew", "max_capacitance": "max capacitance", "max_fanout": "max fanout"}


def fail(message):
    sys.exit(f"flow: {message}")


def run_flow(work):
    """Run the stock flow through finish; its own output goes to work/flow.log."""
    for folder in ("results", "logs", "reports", "objects"):
        shutil.rmtree(work / folder, ignore_errors=True)
    # A whole run took 5 to 8 min of wall time on two cores, depending on the machine's load,
    # most of it in detailed routing. The flow's make lvs fails as installed, so it is not run.
    command = ["make", "-f", str(FLOW_HOME / "Makefile"),
               f"DESIGN_CONFIG={LOGIC / 'config.mk'}", f"WORK_HOME={work}",
               "NUM_CORES=2", "finish"]
    print("flow: " + " ".join(command), flush=True)
    with open(work / "flow.log", "w") as log:
        process = subprocess.Popen(command, cwd=work, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True)
        for line in process.stdout:
            log.write(line)
            found = STEP.match(line)
            if found:
                print(f"flow: step {found.group(1)}", flush=True)
        if process.wait() != 0:
            print("".join(open(work / "flow.log").readlines()[-30:]), file=sys.stderr)
            fail(f"make failed with exit code {process.returncode}, see {work / 'flow.log'}")


def route_violations(work):
    metrics = work / "logs" / "ihp-sg13g2" / "dsm_decimator" / "base" / "5_2_route.json"
    try:
        return int(json.loads(metrics.read_text())["detailedroute__route__drc_errors"])
    except (OSError, KeyError, ValueError) as error:
        fail(f"no DRC count in {metrics}: {error}")


def finite(text, what):
    try:
        value = float(text)
    except ValueError:
        fail(f"{what} '{text}' is not a number")
    if not math.isfinite(value):
        fail(f"{what} is {text}: no constrained path was timed")
    return value


def read_timing(text, corner):
    """Slacks, worst hold path and electrical violations from report.tcl's output."""
    slacks = dict(SLACK.findall(text))
    hold = dict(HOLD.findall(text))
    counts = dict(ELECTRICAL.findall(text))
    if set(slacks) != {"max", "min"}:
        fail(f"no worst setup and hold slack in the {corner} corner's report")
    setup = finite(slacks["max"], f"the {corner} corner's setup slack")
    worst = finite(slacks["min"], f"the {corner} corner's hold slack")
    if set(hold) != {"start", "end", "slack"}:
        fail(f"no worst hold path in the {corner} corner's report")
    path_slack = finite(hold["slack"], f"the {corner} corner's worst hold path slack")

    # report_worst_slack rounds to 0.1 ps
    if abs(path_slack - worst) > 1e-4:
        fail(f"the {corner} corner's worst hold path has {path_slack} ns of slack, "
             f"the worst hold slack is {worst} ns")

    if set(counts) != set(KINDS) or not all(c.isdigit() for c in counts.values()):
        fail(f"no count of each electrical violation in the {corner} corner's report")
    electrical = {kind: int(counts[kind]) for kind in KINDS}
    if "VIOLATED" in text and not sum(electrical.values()):
        fail(f"the {corner} corner's report_check_types lists violations that its counts miss")
    return {"setup": setup, "hold": worst, "start": hold["start"].strip(),
            "end": hold["end"].strip(), "path_slack": path_slack, "electrical": electrical}


def corner_timing(work, corner):
    """Routed timing with this corner's library alone loaded."""
    results = work / "results" / "ihp-sg13g2" / "dsm_decimator" / "base"
    environment = dict(os.environ, CORNER_LIB=str(CORNERS[corner]), RESULTS_DIR=str(results))
    done = subprocess.run(["openroad", "-no_init", "-exit", str(LOGIC / "report.tcl")],
                          cwd=work, env=environment, capture_output=True, text=True)
    (work / f"timing_{corner}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        fail(f"openroad failed at the {corner} corner with exit code {done.returncode}, "
             f"see {work / f'timing_{corner}.log'}")
    return read_timing(done.stdout, corner)


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    work.mkdir(parents=True, exist_ok=True)
    run_flow(work)

    # read the routed figures
    violations = route_violations(work)
    setup, hold, electrical = [], [], 0
    for corner in CORNERS:
        timing = corner_timing(work, corner)
        print(f"flow: {corner} corner, setup slack {timing['setup']:.4f} ns, "
              f"hold slack {timing['hold']:.4f} ns")
        print(f"flow: {corner} corner, worst hold path from {timing['start']} to {timing['end']}, "
              f"slack {timing['path_slack']:.4f} ns")
        print(f"flow: {corner} corner, " + ", ".join(
            f"{count} {KINDS[kind]}" for kind, count in timing["electrical"].items())
            + " violations")
        setup.append(timing["setup"])
        hold.append(timing["hold"])
        electrical += sum(timing["electrical"].values())

    print(f"setup_slack_ns = {min(setup):.4f}")
    print(f"hold_slack_ns = {min(hold):.4f}")
    print(f"route_violations = {violations}")
    print(f"electrical_violations = {electrical}")


if __name__ == "__main__":
    main()
