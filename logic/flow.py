#!/usr/bin/env python3
"""dsm decimator flow"""
import json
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


def corner_slacks(work, corner):
    """Worst setup and hold slack in ns with this corner's library alone loaded."""
    results = work / "results" / "ihp-sg13g2" / "dsm_decimator" / "base"
    environment = dict(os.environ, CORNER_LIB=str(CORNERS[corner]), RESULTS_DIR=str(results))
    done = subprocess.run(["openroad", "-no_init", "-exit", str(LOGIC / "report.tcl")],
                          cwd=work, env=environment, capture_output=True, text=True)
    (work / f"timing_{corner}.log").write_text(done.stdout + done.stderr)
    slacks = dict(re.findall(r"^worst slack (max|min) (\S+)$", done.stdout, re.M))
    if done.returncode != 0 or set(slacks) != {"max", "min"}:
        fail(f"no slack at the {corner} corner, see {work / f'timing_{corner}.log'}")
    if "VIOLATED" in done.stdout:
        print(f"flow: {corner} corner has slew, capacitance or fanout violations, "
              f"see timing_{corner}.log")
    return float(slacks["max"]), float(slacks["min"])


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    work.mkdir(parents=True, exist_ok=True)
    run_flow(work)

    # read the routed figures
    violations = route_violations(work)
    setup, hold = [], []
    for corner in CORNERS:
        corner_setup, corner_hold = corner_slacks(work, corner)
        print(f"flow: {corner} corner, setup slack {corner_setup:.3f} ns, "
              f"hold slack {corner_hold:.3f} ns")
        setup.append(corner_setup)
        hold.append(corner_hold)

    print(f"setup_slack_ns = {min(setup):.4f}")
    print(f"hold_slack_ns = {min(hold):.4f}")
    print(f"route_violations = {violations}")


if __name__ == "__main__":
    main()
