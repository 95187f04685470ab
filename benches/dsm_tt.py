#!/usr/bin/env python3
"""dsm_tt (command bench): runs benches/dsm_tt.sp on the signed-off netlist for the two DC
inputs x = +0.5 FS and x = -0.5 FS side by side (one ngspice thread and one folder each),
then demodulates each bitstream by CHOP and reads the single full 255-tap sinc2 output after
reset (DR-6).

Prints per input the measured mean (dc_pos_fs, dc_neg_fs, in FS) and, as dc_error_pct_fs, the
LARGER ABSOLUTE error of the two (second review, case 2: a gain error must not cancel between
+x and -x); analog_power_mw as the mean of the two runs; power by block, output CMs at the
window start and the y peaks from the x = +0.5 FS run. Exits non-zero when a run fails.
"""
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model.dsp import demodulate, sinc2_last, worst_dc_error_pct_fs  # noqa: E402

T = 195.3125e-9
RESET_CYCLES = 64
INPUTS = {"pos": 0.5, "neg": -0.5}
PER_RUN = ["analog_power_mw", "p_ota1_mw", "p_ota2_mw", "p_comp_mw", "p_bias_mw", "ibias_ua",
           "y1_cm_start_v", "y2_cm_start_v", "y1_peak_fs", "y2_peak_fs"]
VALUE = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*([-+0-9.eE]+)")
ERROR = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted", re.I)


def deck(xfs):
    """The deck for one input: the signed-off header and netlist, then the bench body."""
    text = (ROOT / "benches" / "dsm_tt.sp").read_text().replace("$ROOT", str(ROOT))
    title, body = text.split("\n", 1)
    body = body.replace(".param tclk=195.3125n xfs=0.5", f".param tclk=195.3125n xfs={xfs}")
    if f"xfs={xfs}" not in body:
        raise SystemExit("dsm_tt.sp: the line '.param tclk=195.3125n xfs=0.5' was not found")
    return "\n".join([title, f".include {os.environ['SIGNOFF_HEADER']}",
                      f".include {os.environ['SIGNOFF_NETLIST']}", body])


def read_bits(path, vddd):
    """wrdata of the linearized run: columns t, v(out), t, v(chop); one row a cycle, mid-P2."""
    a = np.loadtxt(path)
    t, out, chop = a[:, 0], a[:, 1], a[:, 3]
    for name, v in (("OUT", out), ("CHOP", chop)):
        mid = np.abs(v - vddd / 2) < 0.3 * vddd
        if np.any(mid):
            raise SystemExit(f"{path}: {name} is not at a logic level at t = {t[mid][0]:.4g} s")
    keep = t > RESET_CYCLES * T
    return (out[keep] > vddd / 2).astype(int), (chop[keep] > vddd / 2).astype(int)


def figures(log):
    found = {}
    for line in log.read_text(errors="replace").splitlines():
        if ERROR.search(line):
            raise SystemExit(f"{log}: {line.strip()}")
        m = VALUE.match(line)
        if m:
            found[m.group(1)] = float(m.group(2))
    return found


def main():
    run_dir = Path(os.environ["SIGNOFF_DIR"])
    vddd = float(os.environ["SIGNOFF_VDDD"])
    procs = {}
    for tag, xfs in INPUTS.items():
        folder = run_dir / tag
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "run.sp").write_text(deck(xfs))
        log = open(folder / "run.log", "w")
        procs[tag] = (subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                                       stderr=subprocess.STDOUT), log)
    for tag, (proc, log) in procs.items():
        proc.wait()
        log.close()
        if proc.returncode != 0:
            raise SystemExit(f"dsm_tt {tag}: ngspice exited with {proc.returncode}")

    measured, applied, runs = [], [], {}
    for tag, xfs in INPUTS.items():
        runs[tag] = figures(run_dir / tag / "run.log")
        missing = [name for name in PER_RUN if name not in runs[tag]]
        if missing:
            raise SystemExit(f"dsm_tt {tag}: no value for {', '.join(missing)}")
        out, chop = read_bits(run_dir / tag / "bits.txt", vddd)
        if len(out) < 255:
            raise SystemExit(f"dsm_tt {tag}: {len(out)} cycles after reset, 255 needed")
        m = float(sinc2_last(demodulate(out[:255], chop[:255])))
        print(f"dc_{tag}_fs = {m:.5f}")
        measured.append(m)
        applied.append(xfs)
    print(f"dc_error_pct_fs = {worst_dc_error_pct_fs(measured, applied):.4f}")
    power = np.mean([runs[tag]["analog_power_mw"] for tag in INPUTS])
    print(f"analog_power_mw = {power:.4f}")
    for name in PER_RUN[1:]:
        print(f"{name} = {runs['pos'][name]:.5g}")


if __name__ == "__main__":
    main()
