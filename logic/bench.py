#!/usr/bin/env python3
"""dsm decimator bench"""
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import FS_HZ, R, demodulate, simulate, sinc2_decimate  # noqa: E402

SEED = 20251
RESET_CYCLES = 3
SOURCES = ["logic/dsm_decimator.sv", "logic/tb_dsm_decimator.sv"]


def expected_outputs(out_bits, chop_bits):
    """valid and data the decimator must show after each sample of a run from reset."""
    n_samples = len(out_bits)
    valid = np.zeros(n_samples, dtype=np.int64)
    data = np.zeros(n_samples, dtype=np.int64)
    if n_samples >= 2 * R - 1:
        sums = sinc2_decimate(demodulate(out_bits, chop_bits)) * (R * R)
        last = np.arange(len(sums)) * R + 2 * R - 2
        valid[last] = 1
        data[last] = np.rint(sums).astype(np.int64)
    return valid, data


def segment_rows(out_bits, chop_bits):
    """Vector rows of one run: reset cycles, then one row a sample."""
    rows = [(0, 0, 0, 0, 0)] * RESET_CYCLES
    valid, data = expected_outputs(out_bits, chop_bits)
    rows += [(1, int(o), int(c), int(v), int(d))
             for o, c, v, d in zip(out_bits, chop_bits, valid, data)]
    return rows


def full_scale_bits(signs):
    """OUT and CHOP that demodulate to the given signs, with CHOP as the chip runs it."""
    signs = np.asarray(signs)
    chop = (np.arange(signs.size) % 2).astype(np.int8)
    out = ((signs * (1 - 2 * chop)) > 0).astype(np.int8)
    return out, chop


def make_vectors():
    """Rows of every run, each started by a reset."""
    rng = np.random.default_rng(SEED)
    runs = []

    # seeded tone and noise, reset in the middle of an output window
    n = np.arange(3000)
    tone = 0.6 * np.sin(2 * np.pi * 5e3 * n / FS_HZ) + 0.02 * rng.standard_normal(n.size)
    loop = simulate(tone)
    cut = 2 * R - 1 + 12 * R + 57
    runs.append(("tone, reset mid-window", loop.out[:cut], loop.chop[:cut]))

    # seeded DC steps, run to the end
    steps = np.repeat(rng.uniform(-0.7, 0.7, size=4), 600)
    loop = simulate(steps)
    runs.append(("DC steps", loop.out, loop.chop))

    # full scale both ways, the ends of the output range
    out, chop = full_scale_bits(np.repeat([1, -1], 2 * R + 100))
    runs.append(("full scale", out, chop))

    rows = []
    for name, out, chop in runs:
        rows += segment_rows(out, chop)
        print(f"logic: run '{name}', {len(out)} samples, "
              f"{int(expected_outputs(out, chop)[0].sum())} outputs")
    return rows


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    work.mkdir(parents=True, exist_ok=True)

    # write the vectors
    rows = make_vectors()
    vectors = work / "vectors.txt"
    vectors.write_text("".join(" ".join(map(str, row)) + "\n" for row in rows))
    n_outputs = sum(row[3] for row in rows)
    print(f"logic: {len(rows)} cycles and {n_outputs} outputs written to {vectors}")

    # compile and run in Icarus
    binary = work / "tb_dsm_decimator.vvp"
    steps = [
        ["iverilog", "-g2012", "-Wall", "-o", str(binary), "-s", "tb_dsm_decimator",
         *[str(ROOT / s) for s in SOURCES]],
        ["vvp", "-n", str(binary), f"+vectors={vectors}"],
    ]
    for command in steps:
        print(f"logic: running {command[0]}", flush=True)
        try:
            done = subprocess.run(command, cwd=work, capture_output=True, text=True,
                                  timeout=600)
        except (OSError, subprocess.TimeoutExpired) as error:
            sys.exit(f"logic: {command[0]} did not run: {error}")
        (work / f"{command[0]}.log").write_text(done.stdout + done.stderr)
        sys.stdout.write(done.stdout)
        sys.stderr.write(done.stderr)
        if done.returncode != 0:
            sys.exit(f"logic: {command[0]} failed with exit code {done.returncode}")

    # read the counts back, and make sure every cycle was checked
    found = re.search(r"^result cycles=(\d+) outputs=(\d+) mismatches=(\d+) unknowns=(\d+)$",
                      done.stdout, re.M)
    if not found:
        sys.exit("logic: the testbench printed no result line")
    cycles, outputs, mismatches, unknowns = map(int, found.groups())
    if cycles != len(rows):
        sys.exit(f"logic: the testbench checked {cycles} of {len(rows)} cycles")
    print(f"logic: {outputs} of {n_outputs} outputs seen, {mismatches} mismatches, "
          f"{unknowns} unknown outputs")
    print(f"failures = {mismatches + unknowns}")


if __name__ == "__main__":
    main()
