"""SNDR against OTA gain, with only the gain finite"""
import argparse
import sys
from pathlib import Path

import numpy as np

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
    __package__ = "model"

from .dsp import FS_HZ, demodulate, sndr_db  # noqa: E402
from .loop import LoopParams, simulate  # noqa: E402

# Jabbour, section 3.3.2: a -3 dBFS sine at 0.0013 fs, OSR 64
AMPLITUDE_DBFS = -3.0
TONE_PER_FS = 0.0013
TARGET_DB = 70.0
N_SAMPLES = 2 ** 16
TONES = 4
SEED = 1


def sweep(a0_db, osrs=(64, 128), n=N_SAMPLES, tones=TONES):
    """SNDR (dB) at each A0 (dB, both OTAs, flat over the swing) for each OSR.

    Each gain runs `tones` coherent tones on neighbouring odd bins from 0.0013 fs up, and the
    SNDR takes their mean noise power: near 70 dB the loop's idle patterns move a single
    tone's SNDR by a dB, more than the gain does. Returns {osr: array of SNDR}."""
    first = int(round(TONE_PER_FS * n)) | 1
    records = []
    for k in range(first, first + 2 * tones, 2):
        x = 10 ** (AMPLITUDE_DBFS / 20) * np.sin(2 * np.pi * k / n * np.arange(n))
        records.append((k * FS_HZ / n, x))
    result = {osr: [] for osr in osrs}
    for gain in a0_db:
        params = LoopParams(a0_1_db=(gain,) * 3, a0_2_db=(gain,) * 3)
        noise = {osr: [] for osr in osrs}
        for f, x in records:
            run = simulate(x, params, SEED)
            d = demodulate(run.out, run.chop)
            for osr in osrs:
                noise[osr].append(10 ** (-sndr_db(d, FS_HZ, FS_HZ / 2 / osr, f_sig=f).db / 10))
        for osr in osrs:
            result[osr].append(-10 * np.log10(np.mean(noise[osr])))
    return {osr: np.array(v) for osr, v in result.items()}


def crossing(a0_db, sndr, target=TARGET_DB):
    """The lowest A0 at which SNDR reaches target, interpolated; None if it never does."""
    a0_db, sndr = np.asarray(a0_db, float), np.asarray(sndr, float)
    if a0_db.size != sndr.size or a0_db.size < 2 or np.any(np.diff(a0_db) <= 0):
        raise ValueError("need rising gains and one SNDR a gain")
    above = np.flatnonzero(sndr >= target)
    if above.size == 0:
        return None
    i = int(above[0])
    if i == 0:
        return float(a0_db[0])
    g0, g1, s0, s1 = a0_db[i - 1], a0_db[i], sndr[i - 1], sndr[i]
    return float(g0 + (target - s0) * (g1 - g0) / (s1 - s0))


def plot(a0_db, result, path):
    """A small PNG of SNDR against A0, one line an OSR."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, ax = plt.subplots(figsize=(5, 3.4), dpi=110)
    for osr, sndr in result.items():
        ax.plot(a0_db, sndr, marker="o", markersize=3, label=f"OSR {osr}")
    ax.axhline(TARGET_DB, color="grey", linestyle=":", linewidth=1)
    ax.set_xlabel("OTA DC gain A0 (dB)")
    ax.set_ylabel("SNDR (dB)")
    ax.set_title(f"Model, only A0 finite, {AMPLITUDE_DBFS:g} dBFS at {TONE_PER_FS:g} fs",
                 fontsize=9)
    ax.grid(True, linewidth=0.3)
    ax.legend(fontsize=8)
    fig.text(0.01, 0.01, "made by model/finite_gain.py", fontsize=6, color="grey")
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--plot", type=Path, help="write the PNG here")
    parser.add_argument("--step", type=float, default=2.5, help="gain step in dB")
    args = parser.parse_args()

    a0_db = np.arange(15.0, 60.0 + args.step / 2, args.step)
    result = {64: [], 128: []}
    for gain in a0_db:
        one = sweep([gain])
        for osr in result:
            result[osr].append(one[osr][0])
        print(f"A0 {gain:5.1f} dB: SNDR {one[64][0]:6.2f} dB at OSR 64, "
              f"{one[128][0]:6.2f} dB at OSR 128", flush=True)
    result = {osr: np.array(v) for osr, v in result.items()}
    for osr, sndr in result.items():
        found = crossing(a0_db, sndr)
        text = "not reached" if found is None else f"{found:.1f} dB"
        print(f"OSR {osr}: SNDR reaches {TARGET_DB:g} dB at A0 = {text}")
    if args.plot:
        plot(a0_db, result, args.plot)
        print(f"wrote {args.plot}")


if __name__ == "__main__":
    main()
