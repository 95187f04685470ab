"""Ideal loop of dsm"""
from collections import namedtuple

import numpy as np

A1 = 0.5    # Cs1 / Ci1
A2 = 0.25   # Cs2 / Ci2

LoopRun = namedtuple("LoopRun", "out chop y1 y2")
LoopRun.__doc__ = """One run of the ideal loop: OUT and CHOP bits as the chip gives them
(int8, 0/1) and the integrator outputs y1, y2 (float, units of FS), one value per sample."""


def simulate(x, n0_state=(0.0, 0.0), a1=A1, a2=A2):
    """Run the ideal loop on the input x[n] (units of FS, one value a sample).

    In the y domain with s[n] = (-1)^n and u = s x: y1[n] = -y1[n-1] - a1 (u[n-1] - v[n-1]),
    y2[n] = -y2[n-1] - a2 y1[n-1], q[n] = u[n] + 4 y1[n] + 8 y2[n], v[n] = sign(q[n]) with
    v = +1 at q = 0. Reset clears the integrating capacitors, so the default state is (0, 0).

    n0_state = (y1[0], y2[0]). Returns LoopRun(out, chop, y1, y2)."""
    x = np.asarray(x, dtype=float)
    if x.ndim != 1 or x.size == 0:
        raise ValueError("x must be a non-empty 1-D sequence of input samples")
    n_samples = x.size
    s = [1.0 if n % 2 == 0 else -1.0 for n in range(n_samples)]    # s[n] = (-1)^n
    u = [s[n] * x[n] for n in range(n_samples)]
    y1 = [0.0] * n_samples
    y2 = [0.0] * n_samples
    v = [0.0] * n_samples

    y1[0], y2[0] = float(n0_state[0]), float(n0_state[1])
    q = u[0] + 4 * y1[0] + 8 * y2[0]
    v[0] = 1.0 if q >= 0 else -1.0
    for n in range(1, n_samples):
        y1[n] = -y1[n - 1] - a1 * (u[n - 1] - v[n - 1])
        y2[n] = -y2[n - 1] - a2 * y1[n - 1]
        q = u[n] + 4 * y1[n] + 8 * y2[n]
        v[n] = 1.0 if q >= 0 else -1.0

    out = (np.array(v) > 0).astype(np.int8)      # OUT = 1 means v = +1
    chop = (np.array(s) < 0).astype(np.int8)     # CHOP = 1 means s = -1
    return LoopRun(out, chop, np.array(y1), np.array(y2))
