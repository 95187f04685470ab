#!/usr/bin/env python3
"""Post script of dsm_tt: demodulates OUT by CHOP and reads each DC input from the single full
255-tap sinc2 output after reset (DR-6). Prints per input the measured mean (in FS) and, as
dc_error_pct_fs, the LARGER ABSOLUTE error of the two inputs (review case 2 of the second
review: a gain error must not cancel between +x and -x)."""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from model.dsp import demodulate, sinc2_last, worst_dc_error_pct_fs  # noqa: E402

T = 195.3125e-9
RESET_CYCLES = 64
APPLIED = {"pos": 0.5, "neg": -0.5}


def read_bits(path, vddd):
    """wrdata of the linearized run: columns t, v(out), t, v(chop); one row a cycle, mid-P2."""
    a = np.loadtxt(path)
    t, out, chop = a[:, 0], a[:, 1], a[:, 3]
    for name, v in (("OUT", out), ("CHOP", chop)):
        mid = np.abs(v - vddd / 2) < 0.3 * vddd
        if np.any(mid):
            raise SystemExit(f"{path}: {name} is not at a logic level at t = {t[mid][0]:.4g} s")
    keep = t > RESET_CYCLES * T  # cycles after reset
    return (out[keep] > vddd / 2).astype(int), (chop[keep] > vddd / 2).astype(int)


def main():
    run = os.environ.get("SIGNOFF_DIR", ".")
    vddd = float(os.environ.get("SIGNOFF_VDDD", "1.2"))
    measured, applied = [], []
    for tag, x in APPLIED.items():
        out, chop = read_bits(os.path.join(run, f"bits_{tag}.txt"), vddd)
        if len(out) < 255:
            raise SystemExit(f"bits_{tag}.txt: {len(out)} cycles after reset, 255 needed")
        d = demodulate(out[:255], chop[:255])
        m = float(sinc2_last(d))
        print(f"dc_{tag}_fs = {m:.5f}")
        measured.append(m)
        applied.append(x)
    print(f"dc_error_pct_fs = {worst_dc_error_pct_fs(measured, applied):.4f}")


if __name__ == "__main__":
    main()
