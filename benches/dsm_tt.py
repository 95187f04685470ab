#!/usr/bin/env python3
"""dsm_tt (command bench): runs benches/dsm_tt.sp on the signed-off netlist for the two DC
inputs x = +0.5 FS and x = -0.5 FS side by side (one ngspice thread and one folder a run, three
numerical settings an input, see ATTEMPTS), then demodulates each bitstream by CHOP and reads
the single full 255-tap sinc2 output after reset (DR-6). run_pos and run_neg print which
setting (1 to 3) each input's figures come from.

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
# ngspice's time step collapses ('timestep too small') at random cycles of this long run
# (doc/design-notes.md). Each input is therefore run in three numerical settings side by side;
# the first of them in this order that completes is used. All three simulate the same circuit.
ATTEMPTS = [
    ("gear_1n", "", "1n"),
    ("gear_0p7n", "", "0.7n"),
    ("trap_1n", "method=trap", "1n"),
]
PER_RUN = ["analog_power_mw", "p_ota1_mw", "p_ota2_mw", "p_comp_mw", "p_bias_mw", "ibias_ua",
           "y1_cm_start_v", "y2_cm_start_v", "y1_peak_fs", "y2_peak_fs"]
VALUE = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*([-+0-9.eE]+)")
ERROR = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted", re.I)


def deck(xfs, options, tmax):
    """The deck for one input and one numerical setting: the signed-off header and netlist,
    then the bench body."""
    text = (ROOT / "benches" / "dsm_tt.sp").read_text().replace("$ROOT", str(ROOT))
    title, body = text.split("\n", 1)
    for old, new in ((".param tclk=195.3125n xfs=0.5", f".param tclk=195.3125n xfs={xfs}"),
                     (".options reltol=1e-3", f".options reltol=1e-3 {options}".rstrip()),
                     ("tran 195.3125n 63.1u 0.146484375u 1n uic",
                      f"tran 195.3125n 63.1u 0.146484375u {tmax} uic")):
        if old not in body:
            raise SystemExit(f"dsm_tt.sp: the line '{old}' was not found")
        body = body.replace(old, new)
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
    """The figures of one run's log, or the first error line as a string."""
    found = {}
    for line in log.read_text(errors="replace").splitlines():
        if ERROR.search(line):
            return line.strip()
        m = VALUE.match(line)
        if m:
            found[m.group(1)] = float(m.group(2))
    return found


def main():
    run_dir = Path(os.environ["SIGNOFF_DIR"])
    vddd = float(os.environ["SIGNOFF_VDDD"])
    procs = []
    for tag, xfs in INPUTS.items():
        for name, options, tmax in ATTEMPTS:
            folder = run_dir / tag / name
            folder.mkdir(parents=True, exist_ok=True)
            (folder / "run.sp").write_text(deck(xfs, options, tmax))
            log = open(folder / "run.log", "w")
            procs.append((subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                                           stderr=subprocess.STDOUT), log))
    for proc, log in procs:
        proc.wait()
        log.close()

    measured, applied, runs = [], [], {}
    for tag, xfs in INPUTS.items():
        used, why = None, []
        for name, _, _ in ATTEMPTS:
            folder = run_dir / tag / name
            found = figures(folder / "run.log")
            if isinstance(found, str):
                why.append(f"{name}: {found}")
                continue
            missing = [f for f in PER_RUN if f not in found]
            if missing or not (folder / "bits.txt").exists():
                why.append(f"{name}: no value for {', '.join(missing) or 'bits.txt'}")
                continue
            used = (name, found)
            break
        if used is None:
            raise SystemExit(f"dsm_tt {tag}: no run completed; " + "; ".join(why))
        name, runs[tag] = used
        print(f"run_{tag} = {[a[0] for a in ATTEMPTS].index(name) + 1}")
        out, chop = read_bits(run_dir / tag / name / "bits.txt", vddd)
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
